.param lecsa_start = {lecsa_idle*lecsa_period}

* SUPPLIES AND REFERENCE
vsup vdd 0 {vdd}
vref vcmsrc 0 {vcm}
rref vcmsrc vcm 20

* BENCH CLOCK, PHASE 1 WHILE HIGH
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {lecsa_period/2-2n} {lecsa_period})
rclk clksrc clk 50

* INPUT IMPULSE
* The pulse covers phase 1 of one period and is back at vcm 100 ns into phase 2,
* so a branch that read vin in phase 2 would show in the response.
vsig sigsrc 0 pwl(0 {vcm} {lecsa_start} {vcm} {lecsa_start+2n} {vcm+lecsa_amp}
+ {lecsa_start+lecsa_period/2+100n} {vcm+lecsa_amp} {lecsa_start+lecsa_period/2+102n} {vcm})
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
