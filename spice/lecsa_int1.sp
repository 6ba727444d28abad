.subckt lecsa_int1 vin v2 v1 vcm ib p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss
xota vcm g1 v1 ib vdd vss lecsa_ota
xnet vin v2 v1 g1 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss lecsa_int1_net
.ends lecsa_int1

* Switches and arrays apart from the OTA, so that the stability bench can break the loop at its output.
.subckt lecsa_int1_net vin v2 v1 g1 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss

* FEEDBACK
* bottom plate on the OTA output, so its estimate loads the driven node
xca1 v1 g1 vss lecsa_cap_ca1

* OUTPUT LOAD
* OTA 1 drives under 2 pF of switched capacitance, so 2 pF more at its output keeps its
* crossover near 7 MHz, for phase margin, and halves its sampled wideband noise
xcl1 vss v1 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* C1, INVERTING FROM VIN
xc1 l1 r1 vss lecsa_cap_c1
xs1in vin l1 p1d p1db vdd vss lecsa_tg
xs1cm vcm l1 p2dh p2db vdd vss lecsa_tgc

* C21, SAMPLES V2 IN PHASE 2
xc21 l21 r1 vss lecsa_cap_c21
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
.ends lecsa_int1_net
