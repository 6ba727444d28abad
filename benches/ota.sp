* lecsa_ota open-loop gain, unity-gain frequency, phase margin, noise and slew

* SUPPLIES AND BIAS
* Each OTA takes its own output of the filter's bias block, so its current follows the corner.
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
xbias ib1 ib2 ib3 vdd 0 lecsa_bias
vib1 ib1 ib_b 0
vib2 ib2 ib_a 0
vib3 ib3 ib_c 0

* OTA 2 AND 3 CASE, LOOP BROKEN FOR AC
* The load is OTA 3 in phase 1, the smallest feedback factor over load of OTAs 2 and 3 and
* the largest load (8.73 pF). The inductor closes the loop at DC only, and vshift moves the
* output to vcm + shift.
vsig sig cm dc 0 ac 1
rsig sig inp_a 50 noisy=0
xa inp_a inn_a out_a ib_a vdd 0 lecsa_ota
vshift out_a fb_a dc 0
lfb fb_a inn_a 1g
cfb inn_a cm 1
xla1 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xla2 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xla3 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xla4 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89

* OTA 1 CASE
* OTA 1 in phase 2 runs in unity feedback into 4.84 pF (two 2.42 pF units here). Its phase 1 (0.71 into 3.71 pF)
* has 7% less loop bandwidth, which the model bench takes from its own loop deck.
vsigb sigb cm dc 0 ac 1
rsigb sigb inp_b 50 noisy=0
xb inp_b inn_b out_b ib_b vdd 0 lecsa_ota
lfbb out_b inn_b 1g
cfbb inn_b cm 1
xlb1 0 out_b sky130_fd_pr__cap_mim_m3_1 w=34.62 l=34.62
xlb2 0 out_b sky130_fd_pr__cap_mim_m3_1 w=34.62 l=34.62

* SLEW IN UNITY FEEDBACK, OTA 3 PHASE-1 LOAD
vstep step 0 pulse({vcm} {vcm + 0.35} 200n 2n 2n 1u 4u)
rstep step inp_c 50
xc inp_c out_c out_c ib_c vdd 0 lecsa_ota
xlc1 0 out_c sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xlc2 0 out_c sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xlc3 0 out_c sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xlc4 0 out_c sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89

.csparam vmid = {vcm}

.control
set num_threads=1

* GAIN OVER THE OUTPUT RANGE
* Each figure is echoed only when its own measures and operating point are good. A failed measure keeps its -1e30.
* Vectors that outlive one analysis must be made here, in the constant plot.
let gain_min = 1e30
let good_points = 0
let out_b_error = 1
let bias_ok = 1
let ib1_here = 0
let ib2_here = 0
let ib3_here = 0
foreach shift -0.35 0.35 0
  alter vshift dc = $shift
  op
  let ib1_here = i(vib1)
  let ib2_here = i(vib2)
  let ib3_here = i(vib3)
  if ib1_here < 2.5e-6 | ib2_here < 5e-6 | ib3_here < 7.5e-6
    echo "bias not running at vcm + $shift V"
    let bias_ok = 0
  end
  let out_error = abs(v(out_a) - vmid - $shift)
  if out_error < 0.01
    let good_points = good_points + 1
  else
    echo "output not at vcm + $shift V"
  end
  let out_b_error = abs(v(out_b) - vmid)
  ac dec 20 1 1g
  let gain_here = -1e30
  meas ac gain_here find vdb(out_a) at=1
  if gain_here > -1e29
    let gain_min = min(gain_min, gain_here)
  else
    let good_points = good_points - 10
  end
end
let ib1_ua = ib1_here * 1e6
let ib2_ua = ib2_here * 1e6
let ib3_ua = ib3_here * 1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
if good_points = 3 & bias_ok = 1
  echo "gain_db = $&gain_min"
end

* CROSSOVER AND PHASE MARGIN, FROM THE LAST RUN AT VCM
let phase_a = 180 / pi * cph(v(out_a))
let phase_b = 180 / pi * cph(v(out_b))
let ugf_a = -1e30
let phase_ugf_a = -1e30
let ugf_b = -1e30
let phase_ugf_b = -1e30
meas ac ugf_a when vdb(out_a)=0 fall=1
meas ac phase_ugf_a find phase_a when vdb(out_a)=0 fall=1
meas ac ugf_b when vdb(out_b)=0 fall=1
meas ac phase_ugf_b find phase_b when vdb(out_b)=0 fall=1
if ugf_a > 0 & phase_ugf_a > -1e29 & good_points = 3 & bias_ok = 1
  let ugf_mhz = ugf_a / 1e6
  let pm_deg = 180 + phase_ugf_a
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end
if ugf_b > 0 & phase_ugf_b > -1e29 & out_b_error < 0.01 & bias_ok = 1
  let ugf1_mhz = ugf_b / 1e6
  let pm1_deg = 180 + phase_ugf_b
  echo "ugf1_mhz = $&ugf1_mhz"
  echo "pm1_deg = $&pm1_deg"
end

* INPUT-REFERRED NOISE, 1 HZ TO 40 KHZ
noise v(out_a) vsig dec 50 1 40k
if inoise_total > 0 & good_points = 3 & bias_ok = 1
  let noise_uvrms = inoise_total * 1e6
  echo "noise_uvrms = $&noise_uvrms"
end

* SLEW BETWEEN 10 AND 60 PERCENT OF THE STEP
tran 0.5n 2.4u
let rise_low = vmid + 0.035
let rise_high = vmid + 0.21
let fall_high = vmid + 0.315
let fall_low = vmid + 0.14
let t_rise_low = -1e30
let t_rise_high = -1e30
let t_fall_high = -1e30
let t_fall_low = -1e30
let settled_high = -1e30
let settled_low = -1e30
meas tran t_rise_low when v(out_c)=rise_low rise=1
meas tran t_rise_high when v(out_c)=rise_high rise=1
meas tran t_fall_high when v(out_c)=fall_high fall=1
meas tran t_fall_low when v(out_c)=fall_low fall=1
meas tran settled_high find v(out_c) at=1.15u
meas tran settled_low find v(out_c) at=2.35u
let high_error = abs(settled_high - vmid - 0.35)
let low_error = abs(settled_low - vmid)
if t_rise_low > 0 & t_rise_high > t_rise_low & t_fall_high > 0 & t_fall_low > t_fall_high & high_error < 0.005 & low_error < 0.005 & bias_ok = 1
  let slew_rise = 0.175 / (t_rise_high - t_rise_low) / 1e6
  let slew_fall = 0.175 / (t_fall_low - t_fall_high) / 1e6
  let slew_vus = min(slew_rise, slew_fall)
  echo "slew_rise_vus = $&slew_rise"
  echo "slew_fall_vus = $&slew_fall"
  echo "slew_vus = $&slew_vus"
end
.endc
.end
