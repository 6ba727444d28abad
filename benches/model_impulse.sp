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
* response. From the fourth period on the response is the poles' modes alone, so 35 periods
* (to about 4% of its peak) are recorded, and the bench fits the poles to them and carries
* the record on from their modes. Cut from 50 to 35 periods, records at reltol 1e-4 and 1e-5
* at tt and ff_hot, with the pulse then falling in phase 2, moved the f-3dB by at most 2 Hz and
* the model's impulse difference by at most 0.0005% of the peak.
.param lecsa_period = 1u
.param lecsa_idle = 20
.param lecsa_record = 35
.param lecsa_amp = 0.3
.param lecsa_start = {lecsa_idle*lecsa_period}

* SUPPLIES AND REFERENCE
vsup vdd 0 {vdd}
vref vcmsrc 0 {vcm}
rref vcmsrc vcm 20

* BENCH CLOCK, PHASE 1 WHILE HIGH
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {lecsa_period/2-2n} {lecsa_period})
rclk clksrc clk 50

* INPUT IMPULSE
* The pulse is held through the whole period, as the model's testbench holds vin, and falls
* after the output is sampled, ahead of the next phase 1. The response bench's pulse falls
* 100 ns into phase 2, and C0's floating plate then takes part of that fall through its
* coupling to vin, which moved the first sample by 1.3% at tt
* (doc/failures/model-impulse-difference.md).
vsig sigsrc 0 pwl(0 {vcm} {lecsa_start} {vcm} {lecsa_start+2n} {vcm+lecsa_amp}
+ {lecsa_start+lecsa_period-4n} {vcm+lecsa_amp} {lecsa_start+lecsa_period-2n} {vcm})
rsig sigsrc vin 100

xdut vin vout vcm clk vdd 0 lecsa

* NEXT STAGE
* sampling capacitor of the following stage, 2 pF
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* START AT VCM
* C0's floating node is left out: vin rewrites it in the first phase 1, and its name inside
* the extracted integrator 3 is not that of the schematic.
.ic v(xdut.xint1.g1)={vcm} v(xdut.xint2.g2)={vcm} v(xdut.xint3.g3)={vcm}
+ v(xdut.v1)={vcm} v(xdut.v2)={vcm} v(vout)={vcm}

.save v(vout) v(vcm)
* SOLVER TOLERANCE
* Against the same deck at reltol 1e-5, reltol 3e-4 moved the recorded impulse response by
* 0.028% of its peak at tt and 0.19% at ff_hot (78 uV at the output), and its pole fit put the
* f-3dB 0.22% high at ff_hot. This deck at reltol 1e-4 stays within 0.0088% (tt) and 0.0029%
* (ff_hot) of itself at reltol 1e-5, well under the model's own 0.15 to 0.20%
* (doc/failures/model-impulse-difference.md). With it the whole model bench took 211 to 283
* CPU s a corner. KLU moved the sampled output of a 20-period response run at tt by under
* 5 uV and took 18% less CPU (doc/failures/ci-time-two-cores.md).
.option reltol=1e-4 klu
.tran 50n 55u
.control
set num_threads=1
run
wrdata impulse.dat v(vout) v(vcm)
.endc
.end
