.subckt lecsa_int1 vin v2 v1 vcm ib p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss
xota vcm g1 v1 ib vdd vss lecsa_ota
xnet vin v2 v1 g1 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss lecsa_int1_net

* ESTIMATES OF THE DRAWN CELLS
* lecsa_ota and lecsa_tg hold no plain capacitor, because integrator 3 is drawn from them.
* This schematic integrator carries their wire and bottom-plate estimates by hierarchical name.
cwout v1 vss 20f       $ output route to the integrator caps
cwfold1 xota.fold1 vss 10f
cwfold2 xota.fold2 vss 10f
cwmir xota.mir vss 10f
cwtail xota.tail vss 10f
cwgbp xota.gbp vss 5f      $ booster outputs beside their cascodes
cwgbn xota.gbn vss 5f
.ends lecsa_int1

* Switches and arrays apart from the OTA, so that the stability bench can break the loop at its output.
.subckt lecsa_int1_net vin v2 v1 g1 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss

* FEEDBACK
* bottom plate on the OTA output, so its estimate loads the driven node
xca1 g1 v1 vss lecsa_cap_ca1

* OUTPUT LOAD
* OTA 1 drives under 2 pF of switched capacitance, so 3 pF more at its output holds 60 deg
* in the non-overlap gap at the cold, fast and low-resistance ends and halves its sampled
* wideband noise. Its constant-gm current keeps 6 MHz at ss_cold under this load.
xcl1 vss v1 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* C1, INVERTING FROM VIN
xc1 r1 l1 vss lecsa_cap_c1
xs1in vin l1 p1d p1db vdd vss lecsa_tg
xs1cm vcm l1 p2dh p2db vdd vss lecsa_tgc

* C21, SAMPLES V2 IN PHASE 2
xc21 r1 l21 vss lecsa_cap_c21
xs21in v2 l21 p2d p2db vdd vss lecsa_tg
xs21cm vcm l21 p1dh p1db vdd vss lecsa_tgc

* SHARED TOP PLATES
* C1 and C21 both reach g1 in phase 1 and vcm in phase 2
xsr1g g1 r1 p1h p1b vdd vss lecsa_tgc
xsr1cm vcm r1 p2h p2b vdd vss lecsa_tgc

* WIRE LOAD ESTIMATES
cwg1 g1 vss 10f
cwr1 r1 vss 5f
cwl1 l1 vss 5f
cwl21 l21 vss 5f

* BOOTSTRAP ESTIMATES OF THE SWITCHES
cbot_xs1in xs1in.bot vss 6f     $ mim bottom plate (5% of 100 fF) and wire
ctop_xs1in xs1in.top vss 3f     $ n-well of xmc and xmt, and wire
cg_xs1in xs1in.g vss 1f
cbot_xs21in xs21in.bot vss 6f     $ mim bottom plate (5% of 100 fF) and wire
ctop_xs21in xs21in.top vss 3f     $ n-well of xmc and xmt, and wire
cg_xs21in xs21in.g vss 1f
.ends lecsa_int1_net
