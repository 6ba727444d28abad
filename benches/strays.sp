LECSA whole filter with its bottom-plate estimates at 5% and at 20%
.include $ROOT/spice/lecsa_caps.sp
.include $ROOT/spice/lecsa_int1.sp
.include $ROOT/spice/lecsa_int2.sp
.include $ROOT/spice/lecsa_int3.sp
.include $ROOT/spice/lecsa.sp

* RECORD
* 60 idle periods (over six of the slowest pole's time constants), then 60 after the impulse.
* Both runs lose the same tail, so the shift between them moves little: read from the first
* 60 periods of 100-period records, it was 0.00057 dB against 0.00108 (CI run on commit 13a9bad,
* doc/failures/ci-time-two-cores.md), with the limit at 0.05 dB.
.param lecsa_period = 1u
.param lecsa_idle = 60
.param lecsa_record = 60
.param lecsa_amp = 0.3

.include $ROOT/benches/lecsa_impulse.inc

.save v(vout) v(vcm) i(vsup)
* the solver's default tolerance leaves about 0.5 mV of error on the sampled output
* KLU, ngspice's other direct solver, moved the sampled output of a 20-period response run at tt
* by under 5 uV and took 18% less CPU (doc/failures/ci-time-two-cores.md)
.option reltol=1e-4 klu
.tran 50n 120u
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
