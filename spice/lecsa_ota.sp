.subckt lecsa_ota inp inn out ib vdd vss

* BIAS REFERENCE
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=10.2 l=1 ad=2.958 as=2.958 pd=21.78 ps=21.78

* INPUT PAIR AND TAIL
* The tail is sized for 5 V/us into OTA 3's 8.7 pF phase-1 load at ss_cold, where the constant-gm
* ib3 is 0.72 times its typical value.
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=57 l=1 ad=16.53 as=16.53 pd=114.58 ps=114.58 $ 5.59 ib by width, 5.17 to 5.51 ib in the ota bench
xmin1 fold1 inp tail vss sky130_fd_pr__nfet_01v8 w=102 l=1.5 ad=29.58 as=29.58 pd=204.58 ps=204.58 $ near weak inversion, 153 um2 for flicker and offset
xmin2 fold2 inn tail vss sky130_fd_pr__nfet_01v8 w=102 l=1.5 ad=29.58 as=29.58 pd=204.58 ps=204.58

* FOLDING SOURCES
* 192 um keeps the saturation voltage near 0.21 V on ib3 at ff, 125 C, so that the top of the
* range leaves the source 80 mV of margin and its cascode 28 mV at 1.62 V.
xmsrc1 fold1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 8.89 times xmdp, 1.01 to 1.10 times the tail
xmsrc2 fold2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58

* CASCODES AND MIRROR
* The PMOS cascodes sit in their own n-wells tied to the source. Each cascode carries the folding
* current less half the tail, 2.7 to 3.2 ib. The cascodes are short, because their gate-source
* capacitance sets the folding nodes' pole, which the light phases cross near. At l=1 OTA 3 had
* 61.7 to 65.5 degrees in phase 2, at 0.4 the unboosted OTA has 71 or more. The boosters give
* back the output resistance that the short devices lose. xmcp2 and xmcn2 take their gates from
* the boosters, xmcp1 and xmcn1 from the replicas.
xmcp1 mir vbpc fold1 fold1 sky130_fd_pr__pfet_01v8 w=75 l=0.4 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ W/L 187, 0.15 V saturation voltage on ib3 at ff, 125 C
xmcp2 out gbp fold2 fold2 sky130_fd_pr__pfet_01v8 w=75 l=0.4 ad=21.75 as=21.75 pd=150.58 ps=150.58
xmcn1 mir vbnc sn1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ W/L 120, 6.9 times the replica unit xmrc
xmcn2 out gbn sn2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmmr1 sn1 mir vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 36 um for a 0.21 V saturation voltage on ib3 at ff, 125 C
xmmr2 sn2 mir vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* FOLDING SOURCE BIAS
* Every ratioed bias device is at least 7 um wide. Narrower ones fall in another model bin, where
* a 3 um device carries 25% more current per um than a 36 um one.
xmlg1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.69 ib by width, 0.65 to 0.71 ib in the ota bench
xmdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=2 ad=6.264 as=6.264 pd=43.78 ps=43.78

* CASCODE HEADROOM SPLIT
* Each cascode gate comes from a replica of its stack. The top unit copies the cascode at its own
* current density, and the bottom units run in triode at the length of the device that they stand
* for, so the replica's middle node follows that device's saturation voltage over process and
* temperature. The mirror-side drains sit at that node, and the boosters hold the output-side
* drains at it. The split gives the folding source and the mirror the larger share, because
* gain needs it at every output level, and leaves OTA 3's cascodes 30 to 43 mV at the edge of
* the range on ib3 at ff, 125 C and 1.62 V.

* NMOS cascode, mirror drains 28 to 119 mV above saturation over the corners
xmrs vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=2 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 2/3 of xmdp, 0.44 to 0.48 ib
xmrc vbnc vbnc rn1 vss sky130_fd_pr__nfet_01v8 w=7 l=0.4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ W/L 17.5 at 0.46 ib, as xmcn at 3.2 ib
xmrt1 rn1 vbnc rn2 vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ six in series, W/L 7/12
xmrt2 rn2 vbnc rn3 vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrt3 rn3 vbnc rn4 vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrt4 rn4 vbnc rn5 vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrt5 rn5 vbnc rn6 vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrt6 rn6 vbnc vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* PMOS cascode, folding sources 49 to 116 mV above saturation over the corners
xmps vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.69 ib by width, 0.64 to 0.71 ib in the ota bench
xmpc vbpc vbpc rp1 rp1 sky130_fd_pr__pfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ own n-well as xmcp, W/L 40 at 0.69 ib against xmcp's 187 at 3.2 ib
xmpt1 rp1 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=2 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ 14.5 um balances the source at ss, -40 C against the cascode at ff, 125 C

* GAIN BOOSTERS
* Each booster is a folded cascode that holds its cascode's source at the replica's middle node.
* The pair's gm over the compensation device and the cascode's gate sets the crossover, 15 to
* 24 MHz on ib3, above OTA 3's phase-1 loop crossover (9.3 to 15.7 MHz) and under half the
* light phases' folding-node pole. Its current is tied to that gm: 1.2 ib an OTA for both
* boosters. The loops keep 76 degrees or more at the standing current and 62 while the OTA
* slews, where the starved cascode's source pole comes down.
* The currents beside the booster devices are from an operating point of one OTA on an ideal
* 15 uA reference at tt, ss_cold, ff_hot and both ends of the supply and temperature range.
* A booster whose pair is fully steered can leave its folded branch without current at ss,
* -40 C; the error after each OTA's largest step (ota bench) shows that it recovers in the phase.
* The compensation devices are gate capacitors, so that the boosters add no MIM to the filter's
* budget. The PMOS one is tied to vdd, where the folding source's gate is referred.

* PMOS cascode booster on fold2
* Its pair is NMOS, because fold2 sits about 0.3 V under vdd. Its output must reach 0.15 V
* when cold and slewing, so it pulls down through one long NMOS and not a cascode.
xmbpt bpt ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.28 to 0.31 ib at the corners and both range ends
xmbpi1 bpf1 rp1 bpt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpi2 bpf2 fold2 bpt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID near 17, inverting
xmbps1 bpf1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=2 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ 0.31 to 0.34 ib, above the tail but at ss, -40 C (0.305 against 0.308 ib), where a fully steered pair starves its branch
xmbps2 bpf2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=2 ad=3.016 as=3.016 pd=21.38 ps=21.38
xmbpc1 bpd vbpc bpf1 bpf1 sky130_fd_pr__pfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near xmpc's density, so bpf sits near rp1
xmbpc2 gbp vbpc bpf2 bpf2 sky130_fd_pr__pfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpm1 bpd bpd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm over cgg puts the mirror pole near 300 MHz
xmbpm2 gbp bpd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpcc vdd gbp vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=4 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ about 0.33 pF in inversion over the gate's range
* NMOS cascode booster on sn2
* Its pair is PMOS, because sn2 sits about 0.3 V above vss, in its own n-well tied to its source.
xmbnt bnt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 0.18 to 0.19 ib
xmbni1 bnf1 rn1 bnt bnt sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbni2 bnf2 sn2 bnt bnt sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ inverting
xmbns1 bnf1 ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.27 to 0.30 ib, above the whole tail
xmbns2 bnf2 ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbnc1 bnd vbnc bnf1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the replica unit's density, so bnf sits above rn1
xmbnc2 gbn vbnc bnf2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbnm1 bnd bnd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4.5 um2 in moderate inversion for the booster's offset, low enough in vsg to keep xmbnc1 saturated
xmbnm2 gbn bnd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbncc vss gbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ about 0.1 pF

* This cell is drawn inside integrator 3, so it holds no plain capacitor. The schematic
* integrators and the split benches add its wire estimates by hierarchical name.

.ends lecsa_ota
