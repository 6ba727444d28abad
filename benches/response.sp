LECSA whole-filter impulse response
.include $ROOT/spice/lecsa_caps.sp
.include $ROOT/spice/lecsa_int1.sp
.include $ROOT/spice/lecsa_int2.sp
.include $ROOT/spice/lecsa_int3.sp
.include $ROOT/spice/lecsa.sp

* RECORD
* 100 idle periods (over ten of the slowest pole's time constants), then 100 after the impulse.
* 70 idle periods left 45 uV of drift at ff_hot. Against 200 periods of record, 100 moved the
* passband error by at most 0.0003 dB, the f-3dB error by 0.006% and the attenuation at 200 kHz
* by 0.02 dB (doc/failures/response-solver-tolerance.md).
.param lecsa_period = 1u
.param lecsa_idle = 100
.param lecsa_record = 100
.param lecsa_amp = 0.3

.include $ROOT/benches/lecsa_impulse.inc

.save v(vout) v(vcm) i(vsup)
* the solver's default tolerance leaves about 0.5 mV of error on the sampled output
* KLU, ngspice's other direct solver, moved the sampled output of a 20-period response run at tt
* by under 5 uV and took 18% less CPU (doc/failures/ci-time-two-cores.md)
.option reltol=1e-4 klu
.tran 50n 200u
.control
run
wrdata response.dat v(vout) v(vcm) i(vsup)
.endc
.end
