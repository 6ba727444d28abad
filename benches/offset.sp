LECSA OTA input offsets under mismatch
* Each OTA runs as a follower on its own bias output, so its output sits at vcm plus its
* input offset. The post refers the three offsets to vout through the network's DC gains.

vsup vdd 0 {vdd}
vref vcmsrc 0 {vcm}
rref vcmsrc vcm 20

xbias ib1 ib2 ib3 vdd 0 lecsa_bias
xota1 vcm o1 o1 ib1 vdd 0 lecsa_ota
xota2 vcm o2 o2 ib2 vdd 0 lecsa_ota
xota3 vcm o3 o3 ib3 vdd 0 lecsa_ota
cload1 o1 0 1p
cload2 o2 0 5p
cload3 o3 0 8p

* a transient, because an operating point can leave the bias at zero current
.tran 50n 30u
.control
run
let d1 = v(o1) - v(vcm)
let d2 = v(o2) - v(vcm)
let d3 = v(o3) - v(vcm)
meas tran vos1 avg d1 from=25u to=30u
meas tran vos2 avg d2 from=25u to=30u
meas tran vos3 avg d3 from=25u to=30u
let vos1_mv = 1000*vos1
let vos2_mv = 1000*vos2
let vos3_mv = 1000*vos3
echo "vos1_mv = $&vos1_mv"
echo "vos2_mv = $&vos2_mv"
echo "vos3_mv = $&vos3_mv"
.endc
.end
