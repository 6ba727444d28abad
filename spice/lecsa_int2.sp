.subckt lecsa_int2 vin v1 v3 v2 vcm ib p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss
xota vcm g2 v2 ib vdd vss lecsa_ota
xnet vin v1 v3 v2 g2 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss lecsa_int2_net

* ESTIMATES OF THE DRAWN CELLS
* lecsa_ota and lecsa_tg hold no plain capacitor, because integrator 3 is drawn from them.
* This schematic integrator carries their wire and bottom-plate estimates by hierarchical name.
cwout v2 vss 20f       $ output route to the integrator caps
cwfold1 xota.fold1 vss 10f
cwfold2 xota.fold2 vss 10f
cwmir xota.mir vss 10f
cwtail xota.tail vss 10f
cwgbp xota.gbp vss 5f      $ booster outputs beside their cascodes
cwgbn xota.gbn vss 5f
.ends lecsa_int2

.subckt lecsa_int2_net vin v1 v3 v2 g2 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss

* FEEDBACK
xca2 g2 v2 vss lecsa_cap_ca2

* OUTPUT LOAD
* In the gaps between the phases every switch of OTA 2 is open, and it runs at a feedback
* factor near one into about 0.8 pF, where it had 29 degrees of margin at tt. 3 pF here keeps
* it above 65 degrees at every corner.
xcl2 vss v2 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* C2, SAMPLES VIN IN PHASE 1
* vin is read in phase 1 alone, so no sample-and-hold precedes the filter
xc2 r2 l2 vss lecsa_cap_c2
xs2in vin l2 p1d p1db vdd vss lecsa_tg
xs2cm vcm l2 p2dh p2db vdd vss lecsa_tgc

* C12, INVERTING FROM V1
xc12 r2 l12 vss lecsa_cap_c12
xs12in v1 l12 p2d p2db vdd vss lecsa_tg
xs12cm vcm l12 p1dh p1db vdd vss lecsa_tgc

* C32, SAMPLES V3 IN PHASE 1
xc32 r2 l32 vss lecsa_cap_c32
xs32in v3 l32 p1d p1db vdd vss lecsa_tg
xs32cm vcm l32 p2dh p2db vdd vss lecsa_tgc

* SHARED TOP PLATES
xsr2g g2 r2 p2h p2b vdd vss lecsa_tgc
xsr2cm vcm r2 p1h p1b vdd vss lecsa_tgc

* WIRE LOAD ESTIMATES
cwg2 g2 vss 10f
cwr2 r2 vss 8f
cwl2 l2 vss 5f
cwl12 l12 vss 5f
cwl32 l32 vss 5f

* BOOTSTRAP ESTIMATES OF THE SWITCHES
cbot_xs2in xs2in.bot vss 6f     $ mim bottom plate (5% of 100 fF) and wire
ctop_xs2in xs2in.top vss 3f     $ n-well of xmc and xmt, and wire
cg_xs2in xs2in.g vss 1f
cbot_xs12in xs12in.bot vss 6f     $ mim bottom plate (5% of 100 fF) and wire
ctop_xs12in xs12in.top vss 3f     $ n-well of xmc and xmt, and wire
cg_xs12in xs12in.g vss 1f
cbot_xs32in xs32in.bot vss 6f     $ mim bottom plate (5% of 100 fF) and wire
ctop_xs32in xs32in.top vss 3f     $ n-well of xmc and xmt, and wire
cg_xs32in xs32in.g vss 1f
.ends lecsa_int2_net
