* lecsa_ota input offset in unity feedback, bias pin voltage and supply current

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
.include $ROOT/spice/lecsa_bias_currents.inc
xbias ib1 ib2 ib3 vdd 0 lecsa_bias
vib1 ib1 ib_b 0
vib2 ib2 ib_a 0
xdummy ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ OTA 3 bias pin

* OTA 2 AND 3 CASE, OWN SUPPLY FOR ITS CURRENT
vdda vdda vdd dc 0
rsig cm inp_a 50
xa inp_a out_a out_a ib_a vdda 0 lecsa_ota
xla1 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xla2 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xla3 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xla4 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89

* OTA 1 CASE
vddb vddb vdd dc 0
rsigb cm inp_b 50
xb inp_b out_b out_b ib_b vddb 0 lecsa_ota
xlb1 0 out_b sky130_fd_pr__cap_mim_m3_1 w=34.62 l=34.62
xlb2 0 out_b sky130_fd_pr__cap_mim_m3_1 w=34.62 l=34.62

.csparam vmid = {vcm}

.control
set num_threads=1
op

* An offset above 50 mV or a bias below half its design current means the operating point
* failed, so nothing is printed then. ss_cold gives 0.72 of the design currents.
let ib1_ua = i(vib1) * 1e6
let ib2_ua = i(vib2) * 1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
let offset_mv = (v(out_a) - vmid) * 1000
let offset1_mv = (v(out_b) - vmid) * 1000
if abs(offset_mv) < 50 & abs(offset1_mv) < 50 & ib1_ua > 0.5e6*ib1_design & ib2_ua > 0.5e6*ib2_design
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
