.subckt lecsa_ota inp inn out ib vdd vss

* BIAS REFERENCE
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=10.2 l=1 ad=2.958 as=2.958 pd=21.78 ps=21.78 $ the tail carries 5.6 ib

* INPUT PAIR AND TAIL
* The tail is sized for 5 V/us into OTA 3's 8.7 pF phase-1 load at ss_cold, where the constant-gm
* ib3 is 0.72 times its typical value.
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=57 l=1 ad=16.53 as=16.53 pd=114.58 ps=114.58 $ 84 uA on ib3 at tt, 60 uA at ss_cold
xmin1 fold1 inp tail vss sky130_fd_pr__nfet_01v8 w=102 l=1.5 ad=29.58 as=29.58 pd=204.58 ps=204.58 $ near weak inversion, 153 um2 for flicker and offset
xmin2 fold2 inn tail vss sky130_fd_pr__nfet_01v8 w=102 l=1.5 ad=29.58 as=29.58 pd=204.58 ps=204.58

* FOLDING SOURCES
xmsrc1 fold1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 4 to 9% above the tail so that both slew edges reach tail/CL, gm/ID 9 to 14
xmsrc2 fold2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58

* CASCODES AND MIRROR
* The PMOS cascodes sit in their own n-wells tied to the source. Without body effect their gate bias stays above 0.2 V at ss_cold.
xmcp1 mir vbpc fold1 fold1 sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ gm/ID 13 to 19, 0.1 V saturation
xmcp2 out vbpc fold2 fold2 sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xmcn1 mir vbnc sn1 vss sky130_fd_pr__nfet_01v8 w=51 l=1 ad=14.79 as=14.79 pd=102.58 ps=102.58 $ gm/ID 15 to 22
xmcn2 out vbnc sn2 vss sky130_fd_pr__nfet_01v8 w=51 l=1 ad=14.79 as=14.79 pd=102.58 ps=102.58
xmmr1 sn1 mir vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gm/ID 11 to 16, 60 um2
xmmr2 sn2 mir vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* CASCODE BIAS LEGS
* Ratioed devices are all at least 7 um wide. Narrower ones fall in another model bin, where a 3 um device carries 25% more current per um than a 36 um one.
xmlg1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.5 ib
xmdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 1/8.9 of a folding source
xmlg2 vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.9 uA, weak inversion so that 0.15 V holds it in saturation at ss_cold
xmdpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vsg above a cascode's by the folding source's saturation plus 0.06 to 0.13 V

* The NMOS cascode gate comes from a self-cascode. xmdnc copies a cascode at its own current
* density over a triode device of the mirror's length, which holds sn_replica and the mirror's
* drains at 0.21 to 0.27 V at the three corners and at 125 C and 1.62 V.
* The PMOS cascode keeps its diode, because a self-cascode there drifted as much with
* temperature and left OTA 1's folding sources 10 mV lower at ss_cold, which cost 3% of its
* crossover.
xmlg3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.16 ib
xmdnc vbnc vbnc sn_replica vss sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ a cascode's 0.5 to 0.8 uA/um, gm/ID 16 to 22
xmtnc sn_replica vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, 0.3 to 0.45 V above threshold

* This cell is drawn inside integrator 3, so it holds no plain capacitor. The schematic
* integrators and the split benches add its wire estimates by hierarchical name.

.ends lecsa_ota
