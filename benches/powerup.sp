LECSA whole-filter power-up from zero
.include $ROOT/spice/lecsa_caps.sp
.include $ROOT/spice/lecsa_ota.sp
.include $ROOT/spice/lecsa_tg.sp
.include $ROOT/spice/lecsa_tgc.sp
.include $ROOT/spice/lecsa_bias.sp
.include $ROOT/spice/lecsa_clkgen.sp
.include $ROOT/spice/lecsa_boost.sp
.include $ROOT/spice/lecsa_int1.sp
.include $ROOT/spice/lecsa_int2.sp
.include $ROOT/spice/lecsa_int3.sp
.include $ROOT/spice/lecsa.sp
.include $ROOT/spice/lecsa_bias_currents.inc

* RECORD
* 100 periods. The output swings by up to 150 mV just after the 20 us ramp (at ss_cold), and
* the 80 periods that follow are 8.6 time constants of the slowest pole (9.34 periods), which
* bring that under 0.1 mV. The last 10 periods are sampled.
.param lecsa_period = 1u
.param lecsa_rise = 20u
.param lecsa_periods = 100
.param lecsa_window = 10
.csparam period = {lecsa_period}
.csparam periods = {lecsa_periods}
.csparam window = {lecsa_window}

* SUPPLY, REFERENCE AND CLOCK RISING TOGETHER FROM ZERO
vsup vdd 0 pwl(0 0 {lecsa_rise} {vdd})
vref vcmsrc 0 pwl(0 0 {lecsa_rise} {vcm})
rref vcmsrc vcm 20
vtick tick 0 pulse(0 1 0 2n 2n {lecsa_period/2-2n} {lecsa_period})
bclk clksrc 0 v = v(vdd)*v(tick)
rclk clksrc clk 50

* INPUT AT VCM
rsig vcmsrc vin 100

xdut vin vout vcm clk vdd 0 lecsa

* NEXT STAGE
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
set num_threads=1

* OUTPUT DEVICES OF EACH BIAS CURRENT
set ib1_units = ( xo1a xo1b )
set ib2_units = ( xo2a xo2b xo2c xo2d )
set ib3_units = ( xo3a xo3b xo3c xo3d xo3e xo3f )

save v(vout) v(vcm) v(vdd) v(xdut.p1h) v(xdut.p1dh) v(xdut.p2h) v(xdut.p2dh)

* SOLVER
* The default tolerance is kept. Against reltol 1e-4 at tt (signoff sim, 2026-12-24) it moved
* the sampled output by 0.36 mV and the drift by 16 uV, for about 0.4 times the CPU time.
option klu

* Values from .csparam carry rounding (199 came back 3e-14 high), so counts are rounded first.
let count = nint(periods)
let stop = count*period
tran 50n $&stop uic

* OUTPUT AT THE END OF PHASE 2
let out = v(vout) - v(vcm)
let last = nint(window)
let total = 0
let early = 0
let late = 0
let n = 0
while n < last
  let at = (count - last + n + 1)*period - 30n
  meas tran sample find out at=$&at
  let total = total + sample
  if n < 5
    let early = early + sample
  end
  if n >= last - 5
    let late = late + sample
  end
  let n = n + 1
end
let offset_mv = 1e3*total/last
let drift_uv = 1e6*(late - early)/5
echo "offset_mv = $&offset_mv"
echo "drift_uv = $&drift_uv"

* BIAS CURRENTS AT THE END OF THE RUN
* Read from the circuit after the run, so no device current has to be saved.
let ib1 = 0
let ib2 = 0
let ib3 = 0
foreach unit $ib1_units
  let ib1 = ib1 + @m.xdut.xbias.{$unit}.msky130_fd_pr__pfet_01v8[id]
end
foreach unit $ib2_units
  let ib2 = ib2 + @m.xdut.xbias.{$unit}.msky130_fd_pr__pfet_01v8[id]
end
foreach unit $ib3_units
  let ib3 = ib3 + @m.xdut.xbias.{$unit}.msky130_fd_pr__pfet_01v8[id]
end
let ib1_ua = 1e6*abs(ib1)
let ib2_ua = 1e6*abs(ib2)
let ib3_ua = 1e6*abs(ib3)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
let ib1_share = abs(ib1)/ib1_design
let ib2_share = abs(ib2)/ib2_design
let ib3_share = abs(ib3)/ib3_design
echo "ib1_share = $&ib1_share"
echo "ib2_share = $&ib2_share"
echo "ib3_share = $&ib3_share"

* LIFTED PHASES, LATE IN THE LAST PERIOD
* Each line is read 30 ns before its phase ends, as its lift above vcm over vdd. At the default
* tolerance the level of p1dh and p2dh drops by up to 0.15 vdd in some periods, which reltol 1e-4
* does not show.
let end1 = stop - period/2 - 30n
let end2 = stop - 30n
meas tran supply find v(vdd) at=$&end2
meas tran ref1 find v(vcm) at=$&end1
meas tran ref2 find v(vcm) at=$&end2
meas tran high1 find v(xdut.p1h) at=$&end1
meas tran high1d find v(xdut.p1dh) at=$&end1
meas tran high2 find v(xdut.p2h) at=$&end2
meas tran high2d find v(xdut.p2dh) at=$&end2
let lift1 = (high1 - ref1)/supply
let lift1d = (high1d - ref1)/supply
let lift2 = (high2 - ref2)/supply
let lift2d = (high2d - ref2)/supply
echo "boost_lift = $&lift1"
echo "boost_lift = $&lift1d"
echo "boost_lift = $&lift2"
echo "boost_lift = $&lift2d"
.endc
.end
