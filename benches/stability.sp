LECSA loop gain of each OTA in its integrator, both phases
.include $ROOT/spice/lecsa_caps.sp
.include $ROOT/spice/lecsa_int1.sp
.include $ROOT/spice/lecsa_int2.sp
.include $ROOT/spice/lecsa_int3.sp

* BENCH
* The clock is held in one phase and the switches of that phase conduct through their tied gates.
vsup vdd 0 {vdd}
vref vcmsrc 0 {vcm}
rref vcmsrc vcm 20
vclk clk 0 dc {vdd}
vin vin 0 dc {vcm}
vtie1 tie1 0 dc {vcm+vdd}
vtie2 tie2 0 dc 0
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* GAP HOLD
* The gap between the phases cannot be held by a DC clock, because the clock generator's
* feedback closes one phase once the other has ended. In the gap state this resistor is
* lowered to 10 ohm, holding f14 low after phase 1 so that phase 2 never starts, and at 1 Tohm
* it leaves the other states alone.
rgap xclk.f14 0 1e12 noisy=0

.include $ROOT/benches/lecsa_split.inc

.control
op
let boost = v(vcm) + v(vdd)
set boostv = "$&boost"

* PHASE 1
let dv1 = 1000*(v(v1) - v(vcm))
let dv2 = 1000*(v(v2) - v(vcm))
let dv3 = 1000*(v(vout) - v(vcm))
echo "op1_v1_mv = $&dv1"
echo "op1_v2_mv = $&dv2"
echo "op1_v3_mv = $&dv3"
let ronmax = 0
let gsw = @m.xnet1.xs1in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xs1in.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet1.xs21cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xs21cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet1.xsr1g.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xsr1g.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet2.xs2in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs2in.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet2.xs12cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs12cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet2.xs32in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs32in.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet2.xsr2cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xsr2cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet3.xs0in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xs0in.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet3.xs3in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xs3in.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet3.xs23in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xs23in.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet3.xsdain.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xsdain.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet3.xsr3g.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xsr3g.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let ronk = ronmax/1000
echo "ron1_max_kohm = $&ronk"
alter vbreak1 acmag = 1
ac dec 40 1k 1g
wrdata stb_p1_ota1_v.dat i(vbreak1) v(o1)
alter vbreak1 acmag = 0
alter ibreak1 acmag = 1
ac dec 40 1k 1g
wrdata stb_p1_ota1_i.dat i(vbreak1) v(o1)
alter ibreak1 acmag = 0
alter vbreak2 acmag = 1
ac dec 40 1k 1g
wrdata stb_p1_ota2_v.dat i(vbreak2) v(o2)
alter vbreak2 acmag = 0
alter ibreak2 acmag = 1
ac dec 40 1k 1g
wrdata stb_p1_ota2_i.dat i(vbreak2) v(o2)
alter ibreak2 acmag = 0
alter vbreak3 acmag = 1
ac dec 40 1k 1g
wrdata stb_p1_ota3_v.dat i(vbreak3) v(o3)
alter vbreak3 acmag = 0
alter ibreak3 acmag = 1
ac dec 40 1k 1g
wrdata stb_p1_ota3_i.dat i(vbreak3) v(o3)
alter ibreak3 acmag = 0

* PHASE 2
alter vclk dc = 0
alter vtie1 dc = 0
alter vtie2 dc = $boostv
op
let dv1 = 1000*(v(v1) - v(vcm))
let dv2 = 1000*(v(v2) - v(vcm))
let dv3 = 1000*(v(vout) - v(vcm))
echo "op2_v1_mv = $&dv1"
echo "op2_v2_mv = $&dv2"
echo "op2_v3_mv = $&dv3"
let ronmax = 0
let gsw = @m.xnet1.xs1cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xs1cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet1.xs21in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xs21in.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet1.xsr1cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xsr1cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet2.xs2cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs2cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet2.xs12in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs12in.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet2.xs32cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs32cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet2.xsr2g.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xsr2g.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet3.xs3cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xs3cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet3.xs23cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xs23cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet3.xsdacm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xsdacm.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let gsw = @m.xnet3.xsr3cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xsr3cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let ronmax = max(ronmax, 1/gsw)
let ronk = ronmax/1000
echo "ron2_max_kohm = $&ronk"
alter vbreak1 acmag = 1
ac dec 40 1k 1g
wrdata stb_p2_ota1_v.dat i(vbreak1) v(o1)
alter vbreak1 acmag = 0
alter ibreak1 acmag = 1
ac dec 40 1k 1g
wrdata stb_p2_ota1_i.dat i(vbreak1) v(o1)
alter ibreak1 acmag = 0
alter vbreak2 acmag = 1
ac dec 40 1k 1g
wrdata stb_p2_ota2_v.dat i(vbreak2) v(o2)
alter vbreak2 acmag = 0
alter ibreak2 acmag = 1
ac dec 40 1k 1g
wrdata stb_p2_ota2_i.dat i(vbreak2) v(o2)
alter ibreak2 acmag = 0
alter vbreak3 acmag = 1
ac dec 40 1k 1g
wrdata stb_p2_ota3_v.dat i(vbreak3) v(o3)
alter vbreak3 acmag = 0
alter ibreak3 acmag = 1
ac dec 40 1k 1g
wrdata stb_p2_ota3_i.dat i(vbreak3) v(o3)
alter ibreak3 acmag = 0

* GAP, EVERY SWITCH OPEN
alter vclk dc = 0
alter vtie1 dc = 0
alter vtie2 dc = 0
alter rgap resistance = 10
op
let dv1 = 1000*(v(v1) - v(vcm))
let dv2 = 1000*(v(v2) - v(vcm))
let dv3 = 1000*(v(vout) - v(vcm))
echo "op3_v1_mv = $&dv1"
echo "op3_v2_mv = $&dv2"
echo "op3_v3_mv = $&dv3"
* roffmin starts at 1e15 ohm, so a figure of 1e9 Mohm means that every switch lies above it.
let roffmin = 1e15
let gsw = @m.xnet1.xs1in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xs1in.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet1.xs21cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xs21cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet1.xsr1g.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xsr1g.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet2.xs2in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs2in.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet2.xs12cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs12cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet2.xs32in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs32in.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet2.xsr2cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xsr2cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet3.xs0in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xs0in.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet3.xs3in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xs3in.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet3.xs23in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xs23in.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet3.xsdain.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xsdain.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet3.xsr3g.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xsr3g.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet1.xs1cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xs1cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet1.xs21in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xs21in.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet1.xsr1cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet1.xsr1cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet2.xs2cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs2cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet2.xs12in.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs12in.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet2.xs32cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xs32cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet2.xsr2g.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet2.xsr2g.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet3.xs3cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xs3cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet3.xs23cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xs23cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet3.xsdacm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xsdacm.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let gsw = @m.xnet3.xsr3cm.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xnet3.xsr3cm.xmp.msky130_fd_pr__pfet_01v8[gds]
let roffmin = min(roffmin, 1/gsw)
let roffm = roffmin/1e6
echo "roff3_min_mohm = $&roffm"
alter vbreak1 acmag = 1
ac dec 40 1k 1g
wrdata stb_gap_ota1_v.dat i(vbreak1) v(o1)
alter vbreak1 acmag = 0
alter ibreak1 acmag = 1
ac dec 40 1k 1g
wrdata stb_gap_ota1_i.dat i(vbreak1) v(o1)
alter ibreak1 acmag = 0
alter vbreak2 acmag = 1
ac dec 40 1k 1g
wrdata stb_gap_ota2_v.dat i(vbreak2) v(o2)
alter vbreak2 acmag = 0
alter ibreak2 acmag = 1
ac dec 40 1k 1g
wrdata stb_gap_ota2_i.dat i(vbreak2) v(o2)
alter ibreak2 acmag = 0
alter vbreak3 acmag = 1
ac dec 40 1k 1g
wrdata stb_gap_ota3_v.dat i(vbreak3) v(o3)
alter vbreak3 acmag = 0
alter ibreak3 acmag = 1
ac dec 40 1k 1g
wrdata stb_gap_ota3_i.dat i(vbreak3) v(o3)
alter ibreak3 acmag = 0
.endc
.end
