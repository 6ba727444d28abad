LECSA bias start-up on a supply ramp

.param ramp=100u
.include $ROOT/spice/lecsa_bias_currents.inc

* RAMPED COPY
vramp vr 0 pwl(0 0 {ramp} {vdd})
xramp r1 r2 r3 vr 0 lecsa_bias
vmr1 r1 rd1 0
vmr2 r2 rd2 0
vmr3 r3 rd3 0
xrd1 rd1 rd1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd2 rd2 rd2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd3 rd3 rd3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE COPY
* Steady supply, started by .ic near its running point, so it runs even without a start-up leg.
* The supply node is set in .ic too. Left out, it steps from 0 under uic and kicks the copy into its
* zero-current state at -40 C. Only the core nodes and the loads are set.
vsteady vs 0 {vdd}
xref s1 s2 s3 vs 0 lecsa_bias
vms1 s1 sd1 0
vms2 s2 sd2 0
vms3 s3 sd3 0
xsd1 sd1 sd1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2 sd2 sd2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd3 sd3 sd3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ic v(vs)={vdd} v(xref.vp)={vdd-1.15} v(xref.vn)=0.55 v(xref.nr)=0.05 v(xref.sense)=0
+ v(s1)=0.67 v(sd1)=0.67 v(s2)=0.75 v(sd2)=0.75 v(s3)=0.75 v(sd3)=0.75

.control
set num_threads=1
save i(vmr1) i(vmr2) i(vmr3) i(vms1) i(vms2) i(vms3) @m.xramp.xst.msky130_fd_pr__nfet_01v8[id]
tran 20n 120u uic

* OUTPUTS 20 US AFTER THE RAMP
let leg = @m.xramp.xst.msky130_fd_pr__nfet_01v8[id]
meas tran ramped1 find i(vmr1) at=120u
meas tran ramped2 find i(vmr2) at=120u
meas tran ramped3 find i(vmr3) at=120u
meas tran reference1 find i(vms1) at=120u
meas tran reference2 find i(vms2) at=120u
meas tran reference3 find i(vms3) at=120u
meas tran legcurrent find leg at=120u
let leg_ua = abs(legcurrent)*1e6
echo "leg_ua = $&leg_ua"

* VOID RULES
* A reference output under half its design current, or
* a start-up leg still on, voids all three ratios, because one ratio left out would let the row
* pass on the others.
let running = (reference1 >= 0.5*ib1_design) & (reference2 >= 0.5*ib2_design) & (reference3 >= 0.5*ib3_design)
let released = abs(legcurrent) <= 0.01*abs(ramped1)
if running & released
  let ratio1 = ramped1/reference1
  let ratio2 = ramped2/reference2
  let ratio3 = ramped3/reference3
  echo "ratio = $&ratio1"
  echo "ratio = $&ratio2"
  echo "ratio = $&ratio3"
else
  echo "startup: ratio void"
end
.endc

.end
