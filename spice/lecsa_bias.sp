.subckt lecsa_bias ib1 ib2 ib3 vdd vss

* PMOS MIRROR
* Sizes from a gm/ID sweep at tt, 27 C. The core runs 2.5 uA a branch, ib1 takes two mirror
* units and ib2, ib3 one each. Unit 16/4 at 0.63 uA a square, gm/ID near 12, vsg 1.16 V at tt.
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

* FLAT SHARE
* The loop holds the gate-source voltage of xma, about 0.52 V, across xrc (430 kohm). The share
* moves by +4% and -9% at ss_cold and ff_hot where the core moves by -29% and +46%, so with one
* core unit each, ib2 and ib3 stay within 1.5% of typical. The resistor is fed by xpr from above,
* because a regular PMOS diode above an NMOS follower leaves the follower no drain-source voltage
* at ss, -40 C, 1.62 V. xmg closes the loop, and xmh copies its current for the outputs.
xpa ya vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; 0.094 uA, gm/ID 10.5
xma ya vx vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58       ; weak inversion, gm/ID 22.5
xrc1 vx rc1 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrc4 rc3 vss vss sky130_fd_pr__res_high_po w=0.35 l=107

* LOOP
* xmg is long (gm/ID 9) to hold down the loop gain, and xpc drives only the four xpr units, so
* the poles at zc and vx stay well above the crossover. xcy (about 4 pF) sets the crossover at 0.3
* to 0.4 MHz with 74 to 76 degrees of margin at the three corners (loop broken at the gate of xmg).
xmg zc ya vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; 0.3 uA, vds 0.39 V at ss_cold
xpc zc zc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; gm/ID 12, vsg 1.23 V at ss_cold
xpra vx zc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprb vx zc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprc vx zc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprd vx zc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcy ya vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* FLAT-SHARE START-UP
* With only xpa to charge xcy, the share took 30 us or more to follow the core. xk lifts ya while
* vx is low, and xnk (about four times xma) turns it off 30 to 50 mV below the running vx. xk is weak on
* purpose, because a strong lift drove the loop into a relaxation oscillation.
xps sk vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk sk vx vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk vdd sk ya vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT REPLICA
* The output gate line zd carries more than 15 pF, so it is kept out of the loop. Two xmh units
* carry 0.6 uA into xpd, and zd sits within 20 mV of zc, so xmh copies xmg at its own drain voltage.
xmha zd ya vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhb zd ya vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd zd zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; gm/ID 13, as the output units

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
* Repeated mirror units, because one 96/4 device gave 1.5% less current than six 16/4 units.
* ib2 and ib3 take one core unit and twenty flat-share units each (0.6 uA a unit at tt).
xo1a ib1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo1b ib1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2a ib2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xf2a ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2b ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2c ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2d ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2e ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2f ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2g ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2h ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2i ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2j ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2k ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2l ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2m ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2n ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2o ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2p ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2q ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2r ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2s ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2t ib2 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo3a ib3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xf3a ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3b ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3c ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3d ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3e ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3f ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3g ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3h ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3i ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3j ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3k ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3l ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3m ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3n ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3o ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3p ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3q ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3r ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3s ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3t ib3 zd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS, ESTIMATED
cwvp vp vss 30f    ; gate line along 7 mirror units
cwzd zd vss 60f    ; gate line along 41 output units
cwib1 ib1 vss 50f  ; route to OTA 1
cwib2 ib2 vss 50f  ; route to OTA 2
cwib3 ib3 vss 50f  ; route to OTA 3

.ends lecsa_bias
