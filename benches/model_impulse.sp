LECSA whole-filter impulse response for the model bench
* model/model_bench.py writes this deck into its run folder with the corner's header and
* cells in place of SIGNOFF_HEADER and SIGNOFF_NETLIST, and $ROOT as the project's root.
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include $ROOT/spice/lecsa_caps.sp
.include $ROOT/spice/lecsa_int1.sp
.include $ROOT/spice/lecsa_int2.sp
.include $ROOT/spice/lecsa.sp

* RECORD
* The integrators start at vcm and settle to the offset over the 20 idle periods, and
* model/model_bench.py takes that settling off the record by a fit of the filter's free
* response. From the fourth period on the response is the poles' modes alone, so 50 periods
* (to about 1% of its peak) are recorded and the bench carries them on from a fit of the
* modes over periods 25 to 49.
.param lecsa_period = 1u
.param lecsa_idle = 20
.param lecsa_record = 50
.param lecsa_amp = 0.3

.include $ROOT/benches/lecsa_impulse.inc

.save v(vout) v(vcm)
* at tt, reltol 3e-4 gave the f-3dB of the response bench within 0.1% in a tenth of its time
* (doc/failures/model-impulse-tolerance.md)
* KLU, ngspice's other direct solver, moved the sampled output of a 20-period response run at tt
* by under 5 uV and took 18% less CPU (doc/failures/ci-time-two-cores.md)
.option reltol=3e-4 klu
.tran 50n 70u
.control
set num_threads=1
run
wrdata impulse.dat v(vout) v(vcm)
.endc
.end
