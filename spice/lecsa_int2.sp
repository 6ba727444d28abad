.subckt lecsa_int2 vin v1 v3 v2 vcm ib p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss
xota vcm g2 v2 ib vdd vss lecsa_ota
xnet vin v1 v3 v2 g2 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss lecsa_int2_net
.ends lecsa_int2

.subckt lecsa_int2_net vin v1 v3 v2 g2 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss

* FEEDBACK
xca2 v2 g2 vss lecsa_cap_ca2

* C2, SAMPLES VIN IN PHASE 1
* vin is read in phase 1 alone, so no sample-and-hold precedes the filter
xc2 l2 r2 vss lecsa_cap_c2
xs2in vin l2 p1d p1db vdd vss lecsa_tg
xs2cm vcm l2 p2dh p2db vdd vss lecsa_tgc

* C12, INVERTING FROM V1
xc12 l12 r2 vss lecsa_cap_c12
xs12in v1 l12 p2d p2db vdd vss lecsa_tg
xs12cm vcm l12 p1dh p1db vdd vss lecsa_tgc

* C32, SAMPLES V3 IN PHASE 1
xc32 l32 r2 vss lecsa_cap_c32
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
.ends lecsa_int2_net
