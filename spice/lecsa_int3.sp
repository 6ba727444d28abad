.subckt lecsa_int3 vin v2 v3 vcm ib p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss
xota vcm g3 v3 ib vdd vss lecsa_ota
xnet vin v2 v3 g3 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss lecsa_int3_net
.ends lecsa_int3

* This integrator is drawn, so neither cell here holds a plain capacitor. Extraction supplies
* its wires and strays; the split benches add its estimates by hierarchical name.
.subckt lecsa_int3_net vin v2 v3 g3 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss

* FEEDBACK
xca3 g3 v3 lecsa_cap_ca3

* OUTPUT LOAD
* in phase 2 OTA 3 runs at a feedback factor near one with only the next stage as load,
* so 1 pF more keeps its phase margin there
xcl3 vss v3 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* C0, FLOATING-NODE BRANCH
* The bottom plate floats through phase 2 and the top plate stays on g3, so the
* bottom-plate stray keeps its charge and never reaches the virtual ground.
xc0 g3 l0 lecsa_cap_c0
xs0in vin l0 p1d p1db vdd vss lecsa_tg

* C3, INVERTING FROM VIN
xc3 r3 l3 lecsa_cap_c3
xs3in vin l3 p1d p1db vdd vss lecsa_tg
xs3cm vcm l3 p2dh p2db vdd vss lecsa_tgc

* C23, INVERTING FROM V2
* OTA 2 drives this array into g3 while OTA 3 settles
xc23 r3 l23 lecsa_cap_c23
xs23in v2 l23 p1d p1db vdd vss lecsa_tg
xs23cm vcm l23 p2dh p2db vdd vss lecsa_tgc

* CA, DAMPING
xcda r3 lda lecsa_cap_cdamp
xsdain v3 lda p1d p1db vdd vss lecsa_tg
xsdacm vcm lda p2dh p2db vdd vss lecsa_tgc

* SHARED TOP PLATES
xsr3g g3 r3 p1h p1b vdd vss lecsa_tgc
xsr3cm vcm r3 p2h p2b vdd vss lecsa_tgc

.ends lecsa_int3_net
