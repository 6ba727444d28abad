LECSA whole-filter impulse response
.include $ROOT/spice/lecsa_caps.sp
.include $ROOT/spice/lecsa_int1.sp
.include $ROOT/spice/lecsa_int2.sp
.include $ROOT/spice/lecsa_int3.sp
.include $ROOT/spice/lecsa.sp

* RECORD
* 100 idle periods (over ten of the slowest pole's time constants), then 200 after the impulse
.param lecsa_period = 1u
.param lecsa_idle = 100
.param lecsa_record = 200
.param lecsa_amp = 0.3

.include $ROOT/benches/lecsa_impulse.inc

.save v(vout) v(vcm) i(vsup)
* the solver's default tolerance leaves about 0.5 mV of error on the sampled output
.option reltol=1e-4
.tran 50n 300u
.control
run
wrdata response.dat v(vout) v(vcm) i(vsup)
.endc
.end
