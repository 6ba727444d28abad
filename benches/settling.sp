LECSA phase-1 settling of integrator 3 with OTA 2 driving C23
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

* PHASE 1 OF PERIOD 10 IS STRETCHED TO 1.9 US
* The output at 470 ns into that phase is compared with its value at 1.9 us, where every
* OTA has settled. The input steps five periods earlier, so v2 and v3 carry signal.
vsup vdd 0 {vdd}
vref vcmsrc 0 {vcm}
rref vcmsrc vcm 20
vnormal normal 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
vstretch stretch 0 pwl(0 0 10.4u 0 10.402u {vdd})
bclk clksrc 0 v = max(v(normal), v(stretch))
rclk clksrc clk 50
vsig sigsrc 0 pwl(0 {vcm} 5u {vcm} 5.002u {vcm+0.3})
rsig sigsrc vin 100
xdut vin vout vcm clk vdd 0 lecsa
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ic v(xdut.xint1.g1)={vcm} v(xdut.xint2.g2)={vcm} v(xdut.xint3.g3)={vcm}
+ v(xdut.v1)={vcm} v(xdut.v2)={vcm} v(vout)={vcm}
* C0's floating node has no .ic, because its name differs once integrator 3 is extracted
* (xnet_l0) and an .ic on a missing node is an error. Phase 1 sets it long before the step.

.save v(vout) v(xdut.v2)
* the solver's default tolerance leaves errors near the 0.1% being measured
* KLU, ngspice's other direct solver, moved the sampled output of a 20-period response run at tt
* by under 5 uV and took 18% less CPU (doc/failures/ci-time-two-cores.md)
.option reltol=1e-4 klu
.tran 20n 11.9u
.control
run
meas tran vstart find v(vout) at=9.97u
meas tran vnominal find v(vout) at=10.47u
meas tran vsettled find v(vout) at=11.9u
let error_pct = 100*abs(vnominal - vsettled)/abs(vsettled - vstart)
let step_mv = 1000*(vsettled - vstart)
echo "step_mv = $&step_mv"
echo "error_pct = $&error_pct"
.endc
.end
