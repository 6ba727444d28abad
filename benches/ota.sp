* lecsa_ota open-loop gain, unity-gain frequency, phase margin, noise, slew, saturation and large-step settling

* SUPPLIES AND BIAS
* Each OTA takes its own output of a copy of the filter's bias block, so its current follows the
* corner. One output feeds one OTA, and an unused output drives an OTA's bias diode so that it
* stays in saturation. Each copy is guarded on its own, because each can settle in its own
* operating point. A copy of the step cases that has not started leaves its OTAs off vcm or short
* of their steps, which ota_post.py refuses.
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
.include $ROOT/spice/lecsa_bias_currents.inc
xbias ib1 ib2 ib3 vdd 0 lecsa_bias
vib1 ib1 ib_b 0
vib2 ib2 ib_a 0
vib3 ib3 ib_c 0
xbias_gain idle bg2 bg3 vdd 0 lecsa_bias
xidle idle idle 0 0 sky130_fd_pr__nfet_01v8 w=10.2 l=1 ad=2.958 as=2.958 pd=21.78 ps=21.78
vibg2 bg2 ib_g2 0
vibg3 bg3 ib_g3 0
xbias_step ib_s1 ib_s2 ib_s3 vdd 0 lecsa_bias

* CASES
* Crossover falls with the current, while gain and saturation margin fall as the current rises.
* So each figure takes the case that is worst for it:
*   xa    ib2 into 8.73 pF    ugf, pm, noise: the lower current of OTAs 2 and 3 into the larger load
*   xb    ib1 into 4.84 pF    ugf1, pm1, and gain1 and saturation of OTA 1
*   xg2   ib2 into 8.35 pF    gain2 and saturation of OTA 2
*   xg3   ib3 into 8.73 pF    gain3 and saturation of OTA 3
*   xc    ib3 into 8.73 pF    slew in unity feedback, OTA 3 having the largest per-phase step
*   xs1   ib1                 settling of the largest step, OTA 1 phase 1
*   xs2   ib2                 the same, OTA 2 phase 2
*   xs3   ib3                 the same, OTA 3 phase 1
* Each gain and crossover case is broken for AC. Its inductor closes the loop at DC only, and
* vshift moves the output of a gain case to vcm + shift.

* OTA 2 AND 3 CROSSOVER, OTA 3 PHASE-1 LOAD
vsig sig cm dc 0 ac 1
rsig sig inp_a 50 noisy=0
xa inp_a inn_a out_a ib_a vdd 0 lecsa_ota
lfb out_a inn_a 1g
cfb inn_a cm 1
xla1 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xla2 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xla3 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xla4 0 out_a sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89

* OTA 1, PHASE-2 LOAD
* OTA 1 in phase 2 runs in unity feedback into 4.84 pF. Its phase 1 (0.71 into 3.71 pF) has 7%
* less loop bandwidth, which the model bench takes from its own loop deck.
vsigb sigb cm dc 0 ac 1
rsigb sigb inp_b 50 noisy=0
xb inp_b inn_b out_b ib_b vdd 0 lecsa_ota
vshiftb out_b fb_b dc 0
lfbb fb_b inn_b 1g
cfbb inn_b cm 1
xlb1 0 out_b sky130_fd_pr__cap_mim_m3_1 w=34.62 l=34.62
xlb2 0 out_b sky130_fd_pr__cap_mim_m3_1 w=34.62 l=34.62

* OTA 2, PHASE-1 LOAD
vsig2 sig2 cm dc 0 ac 1
rsig2 sig2 inp_g2 50 noisy=0
xg2 inp_g2 inn_g2 out_g2 ib_g2 vdd 0 lecsa_ota
vshift2 out_g2 fb_g2 dc 0
lfb2 fb_g2 inn_g2 1g
cfb2 inn_g2 cm 1
xlg2a 0 out_g2 sky130_fd_pr__cap_mim_m3_1 w=32.16 l=32.16
xlg2b 0 out_g2 sky130_fd_pr__cap_mim_m3_1 w=32.16 l=32.16
xlg2c 0 out_g2 sky130_fd_pr__cap_mim_m3_1 w=32.16 l=32.16
xlg2d 0 out_g2 sky130_fd_pr__cap_mim_m3_1 w=32.16 l=32.16

* OTA 3, PHASE-1 LOAD
vsig3 sig3 cm dc 0 ac 1
rsig3 sig3 inp_g3 50 noisy=0
xg3 inp_g3 inn_g3 out_g3 ib_g3 vdd 0 lecsa_ota
vshift3 out_g3 fb_g3 dc 0
lfb3 fb_g3 inn_g3 1g
cfb3 inn_g3 cm 1
xlg3a 0 out_g3 sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xlg3b 0 out_g3 sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xlg3c 0 out_g3 sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xlg3d 0 out_g3 sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89

* SLEW IN UNITY FEEDBACK, OTA 3 PHASE-1 LOAD
vstep step 0 pulse({vcm} {vcm + 0.35} 200n 5n 5n 1u 4u)
rstep step inp_c 50
xc inp_c out_c out_c ib_c vdd 0 lecsa_ota
xlc1 0 out_c sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xlc2 0 out_c sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xlc3 0 out_c sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89
xlc4 0 out_c sky130_fd_pr__cap_mim_m3_1 w=32.89 l=32.89

* LARGE STEPS IN THE CHARGING PHASE
* Each OTA integrates through Cf = feedback_factor x ground_pf, with the rest of its virtual
* ground's capacitance (Cg) driven by the step, and an output load that brings its phase load
* to the design file's. The source falls by step_v x Cf / Cg, so the output rises by step_v.
* The inductor sets the operating point. It carries under 1 fA by the end of the run, so it
* moves no measurable charge.
vdrive1 drive1 0 pulse({vcm} {vcm - 0.7331} 200n 2n 2n 10u 20u)
rdrive1 drive1 src1 50
xcg1 inn_s1 src1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xs1 cm inn_s1 out_s1 ib_s1 vdd 0 lecsa_ota
xcf1 inn_s1 out_s1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
lfs1 out_s1 inn_s1 1g
xls1a 0 out_s1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xls1b 0 out_s1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

vdrive2 drive2 0 pulse({vcm} {vcm - 0.7823} 200n 2n 2n 10u 20u)
rdrive2 drive2 src2 50
xcg2a inn_s2 src2 sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45
xcg2b inn_s2 src2 sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45
xs2 cm inn_s2 out_s2 ib_s2 vdd 0 lecsa_ota
xcf2a inn_s2 out_s2 sky130_fd_pr__cap_mim_m3_1 w=34.31 l=34.31
xcf2b inn_s2 out_s2 sky130_fd_pr__cap_mim_m3_1 w=34.31 l=34.31
xcf2c inn_s2 out_s2 sky130_fd_pr__cap_mim_m3_1 w=34.31 l=34.31
xcf2d inn_s2 out_s2 sky130_fd_pr__cap_mim_m3_1 w=34.31 l=34.31
lfs2 out_s2 inn_s2 1g
xls2a 0 out_s2 sky130_fd_pr__cap_mim_m3_1 w=29.54 l=29.54
xls2b 0 out_s2 sky130_fd_pr__cap_mim_m3_1 w=29.54 l=29.54

vdrive3 drive3 0 pulse({vcm} {vcm - 0.8740} 200n 2n 2n 10u 20u)
rdrive3 drive3 src3 50
xcg3a inn_s3 src3 sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcg3b inn_s3 src3 sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcg3c inn_s3 src3 sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xs3 cm inn_s3 out_s3 ib_s3 vdd 0 lecsa_ota
xcf3a inn_s3 out_s3 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcf3b inn_s3 out_s3 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcf3c inn_s3 out_s3 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcf3d inn_s3 out_s3 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcf3e inn_s3 out_s3 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcf3f inn_s3 out_s3 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
lfs3 out_s3 inn_s3 1g
xls3a 0 out_s3 sky130_fd_pr__cap_mim_m3_1 w=34.62 l=34.62
xls3b 0 out_s3 sky130_fd_pr__cap_mim_m3_1 w=34.62 l=34.62

.csparam vmid = {vcm}

.control
set num_threads=1

* GAIN AND SATURATION OVER THE OUTPUT RANGE
* Each figure is echoed only when its own measures and operating point are good. A failed measure keeps its -1e30.
* Vectors that outlive one analysis must be made here, in the constant plot.
* ngspice's BSIM4 gives vds and vdsat of a pfet as source minus drain, so both types read
* positive in saturation. ota_post.py takes the margins from saturation.txt.
let gain1_min = 1e30
let gain2_min = 1e30
let gain3_min = 1e30
let a_ok = 1
let b_ok = 1
let gain_points_ok = 1
let gains_ok = 1
let bias_ok = 1
let gain_bias_ok = 1
let ib1_here = 0
let ib2_here = 0
let ib3_here = 0
echo > saturation.txt
foreach shift -0.35 0.35 0
  alter vshiftb dc = $shift
  alter vshift2 dc = $shift
  alter vshift3 dc = $shift
  op
  let ib1_here = i(vib1)
  let ib2_here = i(vib2)
  let ib3_here = i(vib3)
  if ib1_here < 0.5*ib1_design | ib2_here < 0.5*ib2_design | ib3_here < 0.5*ib3_design
    echo "bias not running at vcm + $shift V"
    let bias_ok = 0
  end
  if i(vibg2) < 0.5*ib2_design | i(vibg3) < 0.5*ib3_design
    echo "bias of the gain cases not running at vcm + $shift V"
    let gain_bias_ok = 0
  end
  if abs(v(out_a) - vmid) > 0.01
    echo "xa output not at vcm"
    let a_ok = 0
  end
  if abs(v(out_b) - vmid - $shift) > 0.01
    echo "xb output not at vcm + $shift V"
    let b_ok = 0
  end
  if abs(v(out_g2) - vmid - $shift) > 0.01 | abs(v(out_g3) - vmid - $shift) > 0.01
    echo "gain case output not at vcm + $shift V"
    let gain_points_ok = 0
  end

  echo "output $shift" >> saturation.txt
  print v(cm) v(out_b) v(out_g2) v(out_g3) >> saturation.txt
  foreach ota xb xg2 xg3
    foreach device xmtail xmin1 xmin2 xmcn1 xmcn2 xmmr1 xmmr2
      print @m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vdsat] @m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[id] >> saturation.txt
    end
    foreach device xmsrc1 xmsrc2 xmcp1 xmcp2 xmrs
      print @m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vdsat] @m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[id] >> saturation.txt
    end
    foreach device xmref xmlg1 xmps
      print @m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vdsat] @m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[id] >> saturation.txt
    end
    foreach device xmbpt xmbpi1 xmbpi2 xmbpm1 xmbpm2 xmbns1 xmbns2 xmbnc1 xmbnc2 xmbncc
      print @m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vdsat] @m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[id] >> saturation.txt
    end
    foreach device xmbps1 xmbps2 xmbpc1 xmbpc2 xmbpcc xmbnt xmbni1 xmbni2 xmbnm1 xmbnm2
      print @m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vdsat] @m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[id] >> saturation.txt
    end
  end

  ac dec 20 1 1g
  let gain1_here = -1e30
  let gain2_here = -1e30
  let gain3_here = -1e30
  meas ac gain1_here find vdb(out_b) at=1
  meas ac gain2_here find vdb(out_g2) at=1
  meas ac gain3_here find vdb(out_g3) at=1
  if gain1_here > -1e29 & gain2_here > -1e29 & gain3_here > -1e29
    let gain1_min = min(gain1_min, gain1_here)
    let gain2_min = min(gain2_min, gain2_here)
    let gain3_min = min(gain3_min, gain3_here)
  else
    let gains_ok = 0
  end
end
let ib1_ua = ib1_here * 1e6
let ib2_ua = ib2_here * 1e6
let ib3_ua = ib3_here * 1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
if b_ok = 1 & gain_points_ok = 1 & gains_ok = 1 & bias_ok = 1 & gain_bias_ok = 1
  let gain_min = min(gain1_min, min(gain2_min, gain3_min))
  echo "gain1_db = $&gain1_min"
  echo "gain2_db = $&gain2_min"
  echo "gain3_db = $&gain3_min"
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
if ugf_a > 0 & phase_ugf_a > -1e29 & a_ok = 1 & bias_ok = 1
  let ugf_mhz = ugf_a / 1e6
  let pm_deg = 180 + phase_ugf_a
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end
if ugf_b > 0 & phase_ugf_b > -1e29 & b_ok = 1 & bias_ok = 1
  let ugf1_mhz = ugf_b / 1e6
  let pm1_deg = 180 + phase_ugf_b
  echo "ugf1_mhz = $&ugf1_mhz"
  echo "pm1_deg = $&pm1_deg"
end

* INPUT-REFERRED NOISE, 1 HZ TO 40 KHZ
noise v(out_a) vsig dec 50 1 40k
if inoise_total > 0 & a_ok = 1 & bias_ok = 1
  let noise_uvrms = inoise_total * 1e6
  echo "noise_uvrms = $&noise_uvrms"
end

* SLEW AND LARGE STEPS
* Gear integration, because the trapezoidal rule stopped this transient (timestep too small) at
* single corners, on the 1 GH and 1 F parts of the loop-broken cases. It moves no step error by
* more than 1e-5 % against the trapezoidal rule at reltol 1e-5 with a 0.1 ns step.
* The boosted OTAs of the loop-broken cases are closed into plain followers for the transient,
* and the slew step has 5 ns edges. With 1 GH loops and 2 ns edges ngspice stopped (timestep
* too small) at 200 ns or on the falling edge at single corners and crossings, under Gear and
* the trapezoidal rule, at reltol 1e-3 and 1e-4. The slew rates moved by at most 1.1%.
alter lfb = 1e-9
alter lfbb = 1e-9
alter lfb2 = 1e-9
alter lfb3 = 1e-9
alter cfb = 1e-15
alter cfbb = 1e-15
alter cfb2 = 1e-15
alter cfb3 = 1e-15
option method=gear

* booster output devices of the step cases, for their margins to the rails
save all
foreach ota xs1 xs2 xs3
  save @m.{$ota}.xmbpm2.msky130_fd_pr__nfet_01v8[vds] @m.{$ota}.xmbpm2.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.{$ota}.xmbnm2.msky130_fd_pr__pfet_01v8[vds] @m.{$ota}.xmbnm2.msky130_fd_pr__pfet_01v8[vdsat]
end
tran 0.5n 2.4u
set wr_singlescale
wrdata steps.dat v(cm) v(drive1) v(out_s1) v(drive2) v(out_s2) v(drive3) v(out_s3)
wrdata booster_steps.dat @m.xs1.xmbpm2.msky130_fd_pr__nfet_01v8[vds] @m.xs1.xmbpm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xs1.xmbnm2.msky130_fd_pr__pfet_01v8[vds] @m.xs1.xmbnm2.msky130_fd_pr__pfet_01v8[vdsat] @m.xs2.xmbpm2.msky130_fd_pr__nfet_01v8[vds] @m.xs2.xmbpm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xs2.xmbnm2.msky130_fd_pr__pfet_01v8[vds] @m.xs2.xmbnm2.msky130_fd_pr__pfet_01v8[vdsat] @m.xs3.xmbpm2.msky130_fd_pr__nfet_01v8[vds] @m.xs3.xmbpm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xs3.xmbnm2.msky130_fd_pr__pfet_01v8[vds] @m.xs3.xmbnm2.msky130_fd_pr__pfet_01v8[vdsat]

* slew between 10 and 60 percent of the step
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
