LECSA whole filter with bench strays stepped on the bottom-plate nodes of the three integrators
.include $ROOT/spice/lecsa_caps.sp
.include $ROOT/spice/lecsa_int1.sp
.include $ROOT/spice/lecsa_int2.sp
.include $ROOT/spice/lecsa_int3.sp
.include $ROOT/spice/lecsa.sp

* RECORD
* 60 idle periods (over six of the slowest pole's time constants), then 60 after the impulse.
* Every run loses the same tail, so the shift between two of them moves little: read from the
* first 60 periods of 100-period records, it was 0.00057 dB against 0.00108 (CI run on commit
* 13a9bad, doc/failures/ci-time-two-cores.md), with the limit at 0.05 dB.
.param lecsa_period = 1u
.param lecsa_idle = 60
.param lecsa_record = 60
.param lecsa_amp = 0.3

.include $ROOT/benches/lecsa_impulse.inc

* BENCH STRAYS
* A plain capacitor to ground on each bottom-plate node, in series with a 0 V source whose
* current the post integrates, so that a stray on a node that does not move reads as no charge.
* The bottom plates of CA1, CA2 and CA3 sit on OTA outputs and are not stepped. Integrator 3 is
* extracted and flat (x1/n becomes x1_n); integrators 1 and 2 are schematics and keep their 5%
* estimates beside these.
* ngspice takes a misspelt node as a new one. A copy of this deck at tt with xnet.l0 for xnet_l0
* (2026-12-25) warned of a singular matrix, fell back to the transient op and ran to the end
* without error, signoff kept a short run of it, and its source carried exactly nothing. The
* least charge is therefore held to 1 fC or more: idle clock feedthrough moves at most 0.45 fC
* a phase on a live node, and the least stray (l21, 0.2 pF on v2) moved 9.1 fC after the
* impulse (signoff sim signoff/lecsa.toml strays --corner tt, 2026-12-25).
.param unit_int1 = 0.49991e-12
.param unit_int2 = 0.24998e-12
.param unit_int3 = 0.09997e-12
.param stray_c0 = {2*unit_int3}    $ C0's full value
.param stray_share = 0.15          $ the 5% to 20% step of the schematic estimates
.param stray_floating = 0          $ 1 puts C0's full value on its floating node
.param stray_every = 0             $ 1 puts a stray on every node

* C0's floating node, the node under test
vstray_l0 xdut.xint3.xnet_l0 stray_l0 0
cstray_l0 stray_l0 0 {stray_c0*max(stray_floating, stray_every)}

* every other node takes the larger of C0's full value and its share of its own array
* integrator 3, extracted names
vstray_l3 xdut.xint3.xnet_l3 stray_l3 0
cstray_l3 stray_l3 0 {stray_every*max(stray_c0, stray_share*1*unit_int3)}
vstray_l23 xdut.xint3.xnet_l23 stray_l23 0
cstray_l23 stray_l23 0 {stray_every*max(stray_c0, stray_share*51*unit_int3)}
vstray_lda xdut.xint3.xnet_lda stray_lda 0
cstray_lda stray_lda 0 {stray_every*max(stray_c0, stray_share*47*unit_int3)}
* integrators 1 and 2, schematic names until they are drawn (xnet.l1 then becomes xnet_l1)
vstray_l1 xdut.xint1.xnet.l1 stray_l1 0
cstray_l1 stray_l1 0 {stray_every*max(stray_c0, stray_share*1*unit_int1)}
vstray_l21 xdut.xint1.xnet.l21 stray_l21 0
cstray_l21 stray_l21 0 {stray_every*max(stray_c0, stray_share*1*unit_int1)}
vstray_l2 xdut.xint2.xnet.l2 stray_l2 0
cstray_l2 stray_l2 0 {stray_every*max(stray_c0, stray_share*3*unit_int2)}
vstray_l12 xdut.xint2.xnet.l12 stray_l12 0
cstray_l12 stray_l12 0 {stray_every*max(stray_c0, stray_share*7*unit_int2)}
vstray_l32 xdut.xint2.xnet.l32 stray_l32 0
cstray_l32 stray_l32 0 {stray_every*max(stray_c0, stray_share*7*unit_int2)}

.save v(vout) v(vcm) i(vsup) i(vstray_l0) i(vstray_l3) i(vstray_l23) i(vstray_lda)
+ i(vstray_l1) i(vstray_l21) i(vstray_l2) i(vstray_l12) i(vstray_l32)
* the solver's default tolerance leaves about 0.5 mV of error on the sampled output
* KLU, ngspice's other direct solver, moved the sampled output of a 20-period response run at tt
* by under 5 uV and took 18% less CPU (doc/failures/ci-time-two-cores.md)
.option reltol=1e-4 klu
.tran 50n 120u
.control
set wr_vecnames

* NO BENCH STRAY
run
wrdata bare.dat v(vout) v(vcm) i(vsup) i(vstray_l0) i(vstray_l3) i(vstray_l23) i(vstray_lda)
+ i(vstray_l1) i(vstray_l21) i(vstray_l2) i(vstray_l12) i(vstray_l32)

* C0'S FLOATING NODE ALONE
alterparam stray_floating = 1
reset
run
wrdata floating.dat v(vout) v(vcm) i(vsup) i(vstray_l0) i(vstray_l3) i(vstray_l23) i(vstray_lda)
+ i(vstray_l1) i(vstray_l21) i(vstray_l2) i(vstray_l12) i(vstray_l32)

* EVERY BOTTOM-PLATE NODE
alterparam stray_every = 1
reset
run
wrdata every.dat v(vout) v(vcm) i(vsup) i(vstray_l0) i(vstray_l3) i(vstray_l23) i(vstray_lda)
+ i(vstray_l1) i(vstray_l21) i(vstray_l2) i(vstray_l12) i(vstray_l32)
.endc
.end
