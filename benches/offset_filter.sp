LECSA whole-filter offset under mismatch, idle
.include $ROOT/spice/lecsa_caps.sp
.include $ROOT/spice/lecsa_int1.sp
.include $ROOT/spice/lecsa_int2.sp
.include $ROOT/spice/lecsa_int3.sp
.include $ROOT/spice/lecsa.sp

* RECORD
* 60 idle periods, six time constants of the slowest pole; the post reads the last 20
.param lecsa_period = 1u
.param lecsa_periods = 60

* SUPPLIES AND REFERENCE
vsup vdd 0 {vdd}
vref vcmsrc 0 {vcm}
rref vcmsrc vcm 20

* BENCH CLOCK, PHASE 1 WHILE HIGH
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {lecsa_period/2-2n} {lecsa_period})
rclk clksrc clk 50

* INPUT AT VCM
vsig sigsrc 0 dc {vcm}
rsig sigsrc vin 100

xdut vin vout vcm clk vdd 0 lecsa

* NEXT STAGE
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* START AT VCM
.ic v(xdut.xint1.g1)={vcm} v(xdut.xint2.g2)={vcm} v(xdut.xint3.g3)={vcm}
+ v(xdut.v1)={vcm} v(xdut.v2)={vcm} v(vout)={vcm}
* C0's floating node has no .ic: its name differs once integrator 3 is extracted, and an .ic
* on a missing node is an error. Phase 1 sets it in the first period.

.save v(vout) v(vcm) v(xdut.xint1.g1) v(xdut.xint2.g2) v(xdut.xint3.g3)
* the solver's default tolerance leaves about 0.5 mV of error on the sampled output
* KLU, ngspice's other direct solver, moved the sampled output of a 20-period response run at tt
* by under 5 uV and took 18% less CPU (doc/failures/ci-time-two-cores.md)
.option reltol=1e-4 klu
.tran 10n 60u
.control
run
wrdata offset_filter.dat v(vout) v(vcm) v(xdut.xint1.g1) v(xdut.xint2.g2) v(xdut.xint3.g3)
.endc
.end
