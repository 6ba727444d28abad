* lecsa_ota input offset in unity feedback, bias pin voltage and supply current

* SUPPLIES AND BIAS MIRRORS
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
iref15 pg15 0 15u
xpd15 pg15 pg15 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpa ib_a pg15 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
iref5 pg5 0 5u
xpd5 pg5 pg5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb ib_b pg5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OTA 2 AND 3 CASE, OWN SUPPLY FOR ITS CURRENT
vdda vdda vdd dc 0
rsig cm inp_a 50
xa inp_a out_a out_a ib_a vdda 0 lecsa_ota
xla1 out_a 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xla2 out_a 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xla3 out_a 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xla4 out_a 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* OTA 1 CASE
vddb vddb vdd dc 0
rsigb cm inp_b 50
xb inp_b out_b out_b ib_b vddb 0 lecsa_ota
xlb1 out_b 0 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xlb2 out_b 0 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

.csparam vmid = {vcm}

.control
set num_threads=1
op

* An offset above 50 mV means the operating point failed, so nothing is printed then.
let offset_mv = (v(out_a) - vmid) * 1000
let offset1_mv = (v(out_b) - vmid) * 1000
if abs(offset_mv) < 50 & abs(offset1_mv) < 50
  let ib_v = v(ib_a)
  let ib1_v = v(ib_b)
  let current_ua = -i(vdda) * 1e6
  let current1_ua = -i(vddb) * 1e6
  echo "offset_mv = $&offset_mv"
  echo "offset1_mv = $&offset1_mv"
  echo "ib_v = $&ib_v"
  echo "ib1_v = $&ib1_v"
  echo "current_ua = $&current_ua"
  echo "current1_ua = $&current1_ua"
end
.endc
.end
