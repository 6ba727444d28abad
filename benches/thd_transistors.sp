LECSA whole-filter THD at 5 kHz and 0.5 Vpp
.include $ROOT/spice/lecsa_caps.sp
.include $ROOT/spice/lecsa_int1.sp
.include $ROOT/spice/lecsa_int2.sp
.include $ROOT/spice/lecsa_int3.sp
.include $ROOT/spice/lecsa.sp

* RECORD
* 150 periods for the start of the sine to die away (16 time constants of the slowest pole),
* then 400 periods, two cycles of 5 kHz, so every harmonic falls on a bin.
.param lecsa_period = 1u
.param lecsa_settle = 150
.param lecsa_record = 400
.param lecsa_amp = 0.25
.param lecsa_freq = 5k

* SUPPLIES AND REFERENCE
vsup vdd 0 {vdd}
vref vcmsrc 0 {vcm}
rref vcmsrc vcm 20

* BENCH CLOCK, PHASE 1 WHILE HIGH
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {lecsa_period/2-2n} {lecsa_period})
rclk clksrc clk 50

* INPUT
vsig sigsrc 0 sin({vcm} {lecsa_amp} {lecsa_freq})
rsig sigsrc vin 100

xdut vin vout vcm clk vdd 0 lecsa

* NEXT STAGE
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.ic v(xdut.xint1.g1)={vcm} v(xdut.xint2.g2)={vcm} v(xdut.xint3.g3)={vcm}
+ v(xdut.v1)={vcm} v(xdut.v2)={vcm} v(vout)={vcm}

.save v(vout) v(vcm)
* KLU, ngspice's other direct solver, moved the sampled output of a 20-period response run at tt
* by under 5 uV and took 18% less CPU (doc/failures/ci-time-two-cores.md)
.option reltol=3e-4 klu
.tran 50n 550u
.control
run
wrdata thd.dat v(vout) v(vcm)
.endc
.end
