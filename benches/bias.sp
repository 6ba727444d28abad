LECSA bias currents into OTA bias diodes

* SUPPLIES
vsup vdd 0 pwl(0 0 20u {vdd})
vsweep vdds 0 pwl(0 0 20u {vdd})

* LOADED COPY
* Each output drives a diode-connected nfet_01v8 4/1, as at an OTA bias input.
xdut ib1 ib2 ib3 vdd 0 lecsa_bias
vm1 ib1 d1 0
vm2 ib2 d2 0
vm3 ib3 d3 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Die temperature as a node voltage, for the resistor drop over kT/q
btemp tk 0 v=temper+273.15

* SWEPT COPY
* The pins are held at 0.35 V and then at 0.85 V, the ends of the OTA bias-diode range.
xswp s1 s2 s3 vdds 0 lecsa_bias
vpin pin 0 pwl(0 0.35 60u 0.35 70u 0.85)
vs1 s1 pin 0
vs2 s2 pin 0
vs3 s3 pin 0

.control
set num_threads=1
save v(tk) v(xdut.nr) i(vsup) i(vm1) i(vm2) i(vm3) i(vs1) i(vs2) i(vs3) v(d1) v(d2) v(d3)
tran 50n 100u

meas tran im1 avg i(vm1) from=80u to=100u
meas tran im2 avg i(vm2) from=80u to=100u
meas tran im3 avg i(vm3) from=80u to=100u
meas tran isup avg i(vsup) from=80u to=100u
meas tran vd1 avg v(d1) from=80u to=100u
meas tran vd2 avg v(d2) from=80u to=100u
meas tran vres avg v(xdut.nr) from=80u to=100u
meas tran tkelvin avg v(tk) from=80u to=100u
meas tran low1 avg i(vs1) from=50u to=60u
meas tran low2 avg i(vs2) from=50u to=60u
meas tran low3 avg i(vs3) from=50u to=60u
meas tran high1 avg i(vs1) from=90u to=100u
meas tran high2 avg i(vs2) from=90u to=100u
meas tran high3 avg i(vs3) from=90u to=100u

let ib1_ua = im1*1e6
let ib2_ua = im2*1e6
let ib3_ua = im3*1e6
let supply_ua = -isup*1e6
let spread1 = 100*abs(high1-low1)/im1
let spread2 = 100*abs(high2-low2)/im2
let spread3 = 100*abs(high3-low3)/im3
let spread_pct = max(spread1, max(spread2, spread3))
let vr_over_vt = vres/(1.380649e-23*tkelvin/1.602177e-19)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "supply_ua = $&supply_ua"
echo "spread_pct = $&spread_pct"
echo "vr_over_vt = $&vr_over_vt"
echo "pin1_v = $&vd1"
echo "pin2_v = $&vd2"
.endc

.end
