LECSA bias start-up on a supply ramp

.param ramp=100u

* RAMPED COPY
vramp vr 0 pwl(0 0 {ramp} {vdd})
xramp r1 r2 r3 vr 0 lecsa_bias
vm1 r1 rd1 0
xrd1 rd1 rd1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd2 r2 r2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd3 r3 r3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE COPY
* Steady supply, started by .ic near its running point, so it runs even without a start-up leg.
* The supply node is set in .ic too. Left out, it steps from 0 under uic and kicks the copy into its
* zero-current state at -40 C.
vsteady vs 0 {vdd}
xref s1 s2 s3 vs 0 lecsa_bias
vm2 s1 sd1 0
xsd1 sd1 sd1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2 s2 s2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd3 s3 s3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ic v(vs)={vdd} v(xref.vp)={vdd-1.15} v(xref.vn)=0.55 v(xref.nr)=0.05 v(xref.sense)=0
+ v(s1)=0.67 v(sd1)=0.67 v(s2)=0.75 v(s3)=0.75

.control
set num_threads=1
save i(vm1) i(vm2) @m.xramp.xst.msky130_fd_pr__nfet_01v8[id]
tran 20n 120u uic

let leg = @m.xramp.xst.msky130_fd_pr__nfet_01v8[id]
meas tran ramped find i(vm1) at=120u
meas tran reference find i(vm2) at=120u
meas tran legcurrent find leg at=120u

let ramped_ua = ramped*1e6
let reference_ua = reference*1e6
let leg_ua = abs(legcurrent)*1e6
echo "ramped_ua = $&ramped_ua"
echo "reference_ua = $&reference_ua"
echo "leg_ua = $&leg_ua"

* A ratio is printed only when the reference runs and the start-up leg has let go.
if (reference_ua >= 2.5) & (leg_ua <= 0.01*abs(ramped_ua))
  let ratio = ramped/reference
  echo "ratio = $&ratio"
else
  echo "startup: ratio void"
end
.endc

.end
