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
* current less half the tail, 2.7 to 3.2 ib.
xmcp1 mir vbpc fold1 fold1 sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xmcp2 out vbpc fold2 fold2 sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xmcn1 mir vbnc sn1 vss sky130_fd_pr__nfet_01v8 w=51 l=1 ad=14.79 as=14.79 pd=102.58 ps=102.58
xmcn2 out vbnc sn2 vss sky130_fd_pr__nfet_01v8 w=51 l=1 ad=14.79 as=14.79 pd=102.58 ps=102.58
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
* temperature. The main drains sit at that node. The split gives the folding source and the
* mirror the larger share, because gain needs it at every output level, and leaves the cascodes
* 20 to 30 mV at the edge of the range on ib3 at ff, 125 C and 1.62 V, and the NMOS cascode
* 11 mV at ss, 125 C and 1.62 V with the passives low, where the constant-gm ib3 is highest.

* NMOS cascode, mirror drains 40 to 105 mV above saturation over the corners and crossings
xmrs vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=2 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 2/3 of xmdp, 0.44 to 0.48 ib
xmrc vbnc vbnc rn1 vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.064 ib/um, as xmcn at 3.2 ib over 51 um
xmrt1 rn1 vbnc rn2 vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ six in series, W/L 7/12
xmrt2 rn2 vbnc rn3 vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrt3 rn3 vbnc rn4 vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrt4 rn4 vbnc rn5 vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrt5 rn5 vbnc rn6 vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrt6 rn6 vbnc vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* PMOS cascode, folding sources 55 to 90 mV above saturation over the corners and crossings
xmps vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.69 ib by width, 0.64 to 0.71 ib in the ota bench
xmpc vbpc vbpc rp1 rp1 sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ own n-well as xmcp, 0.021 ib/um as xmcp
xmpt1 rp1 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 8/2 against the cascode unit's 32/1

* This cell is drawn inside integrator 3, so it holds no plain capacitor. The schematic
* integrators and the split benches add its wire estimates by hierarchical name.

.ends lecsa_ota
