.subckt lecsa_bias ib1 ib2 ib3 vdd vss

* PMOS MIRROR
* Sizes from a gm/ID sweep at tt, 27 C. The core runs 2.5 uA a branch, the same as one mirror
* unit. Unit 16/4 at 0.63 uA a square, gm/ID near 12, vsg 1.16 V at tt.
* L = 4 keeps the outputs within 0.4% over a 0.5 V pin swing. vsg is 1.24 V at ss, -40 C, which
* leaves 0.34 V on xn2.
xp1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* WEAK-INVERSION PAIR, K = 4
* xn1 at 0.25 uA a square and xn2 at 0.06, gm/ID 22 and 24, so the resistor drop is n Vt ln 4
* and the current is n Vt ln 4 / R. xn2 repeats the unit so that K is exact.
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2a vp vn nr vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2b vp vn nr vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2c vp vn nr vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2d vp vn nr vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Hand calculation: n near 1.4 gives 50 mV, so R = 20 kohm for 2.5 uA. 325 ohm a square over
* 40.25/0.69 plus the head is 19.4 kohm, trimmed in simulation to 5.0 uA on ib1.
xr nr vss vss sky130_fd_pr__res_high_po w=0.69 l=40

* START-UP
* Four minimum-width pull-ups in series hold the standing current of the sense node near 0.13 uA.
xpu1 sense vss pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 pull1 vss pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu3 pull2 vss pull3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu4 pull3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Same size as xn1, so the sense node falls once the core carries about 5% of its current.
xns sense vn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* The source goes to vss, not to vn. A device from vp to vn clamps vp near vn while the core is
* still weak, and held a false operating point near 0.3 uA at ss, -40 C.
xst vp sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUTS
* Every output is a number of core mirror units, so each follows absolute temperature over the
* resistor and every OTA input pair keeps its gm. Repeated units, because one 96/4 device gave
* 1.5% less current than six 16/4 units. ib1 takes two units, ib2 four and ib3 six (5, 10 and
* 15 uA at tt). OTA 2 settles into C23 at a feedback factor near one, so it needs less gm than OTA 3.
xo1a ib1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo1b ib1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2a ib2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2b ib2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2c ib2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2d ib2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3a ib3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3b ib3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3c ib3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3d ib3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3e ib3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3f ib3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* WIRE LOADS, ESTIMATED
cwvp vp vss 60f    ; gate line along 16 mirror units
cwib1 ib1 vss 50f  ; route to OTA 1
cwib2 ib2 vss 50f  ; route to OTA 2
cwib3 ib3 vss 50f  ; route to OTA 3

.ends lecsa_bias
