LECSA whole filter with its bottom-plate estimates at 5% and at 20%
.include $ROOT/spice/lecsa_caps.sp
.include $ROOT/spice/lecsa_int1.sp
.include $ROOT/spice/lecsa_int2.sp
.include $ROOT/spice/lecsa_int3.sp
.include $ROOT/spice/lecsa.sp

* RECORD
* 60 idle periods (over six of the slowest pole's time constants), then 100 after the impulse
.param lecsa_period = 1u
.param lecsa_idle = 60
.param lecsa_record = 100
.param lecsa_amp = 0.3

.include $ROOT/benches/lecsa_impulse.inc

.save v(vout) v(vcm) i(vsup)
* the solver's default tolerance leaves about 0.5 mV of error on the sampled output
.option reltol=1e-4
.tran 50n 160u
.control
run
wrdata response.dat v(vout) v(vcm) i(vsup)
* every bottom-plate estimate raised from 5% to 20% of its array
alterparam lecsa_bottom_plate = 0.2
reset
run
wrdata strays.dat v(vout) v(vcm) i(vsup)
.endc
.end
