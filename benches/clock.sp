clock: non-overlap and delayed phases of lecsa_clkgen under its switch load

* SUPPLIES AND CLOCK
* the switches have their own supply so that the generator's current reads alone
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse(0 {vdd} 100n 2n 2n 498n 1u)
rclk clksrc clk 50
vcm vcmsrc 0 {vcm}
rcm vcmsrc cm 10

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss lecsa_clkgen

* SWITCH LOADS
* ten switches on each pair, each onto a 0.5 pF plate
* p1 and p1b
xp1_1 cm p1_1 p1 p1b vdds vss lecsa_tg
cp1_1 p1_1 0 0.5p
xp1_2 cm p1_2 p1 p1b vdds vss lecsa_tg
cp1_2 p1_2 0 0.5p
xp1_3 cm p1_3 p1 p1b vdds vss lecsa_tg
cp1_3 p1_3 0 0.5p
xp1_4 cm p1_4 p1 p1b vdds vss lecsa_tg
cp1_4 p1_4 0 0.5p
xp1_5 cm p1_5 p1 p1b vdds vss lecsa_tg
cp1_5 p1_5 0 0.5p
xp1_6 cm p1_6 p1 p1b vdds vss lecsa_tg
cp1_6 p1_6 0 0.5p
xp1_7 cm p1_7 p1 p1b vdds vss lecsa_tg
cp1_7 p1_7 0 0.5p
xp1_8 cm p1_8 p1 p1b vdds vss lecsa_tg
cp1_8 p1_8 0 0.5p
xp1_9 cm p1_9 p1 p1b vdds vss lecsa_tg
cp1_9 p1_9 0 0.5p
xp1_10 cm p1_10 p1 p1b vdds vss lecsa_tg
cp1_10 p1_10 0 0.5p

* p1d and p1db
xp1d_1 cm p1d_1 p1d p1db vdds vss lecsa_tg
cp1d_1 p1d_1 0 0.5p
xp1d_2 cm p1d_2 p1d p1db vdds vss lecsa_tg
cp1d_2 p1d_2 0 0.5p
xp1d_3 cm p1d_3 p1d p1db vdds vss lecsa_tg
cp1d_3 p1d_3 0 0.5p
xp1d_4 cm p1d_4 p1d p1db vdds vss lecsa_tg
cp1d_4 p1d_4 0 0.5p
xp1d_5 cm p1d_5 p1d p1db vdds vss lecsa_tg
cp1d_5 p1d_5 0 0.5p
xp1d_6 cm p1d_6 p1d p1db vdds vss lecsa_tg
cp1d_6 p1d_6 0 0.5p
xp1d_7 cm p1d_7 p1d p1db vdds vss lecsa_tg
cp1d_7 p1d_7 0 0.5p
xp1d_8 cm p1d_8 p1d p1db vdds vss lecsa_tg
cp1d_8 p1d_8 0 0.5p
xp1d_9 cm p1d_9 p1d p1db vdds vss lecsa_tg
cp1d_9 p1d_9 0 0.5p
xp1d_10 cm p1d_10 p1d p1db vdds vss lecsa_tg
cp1d_10 p1d_10 0 0.5p

* p2 and p2b
xp2_1 cm p2_1 p2 p2b vdds vss lecsa_tg
cp2_1 p2_1 0 0.5p
xp2_2 cm p2_2 p2 p2b vdds vss lecsa_tg
cp2_2 p2_2 0 0.5p
xp2_3 cm p2_3 p2 p2b vdds vss lecsa_tg
cp2_3 p2_3 0 0.5p
xp2_4 cm p2_4 p2 p2b vdds vss lecsa_tg
cp2_4 p2_4 0 0.5p
xp2_5 cm p2_5 p2 p2b vdds vss lecsa_tg
cp2_5 p2_5 0 0.5p
xp2_6 cm p2_6 p2 p2b vdds vss lecsa_tg
cp2_6 p2_6 0 0.5p
xp2_7 cm p2_7 p2 p2b vdds vss lecsa_tg
cp2_7 p2_7 0 0.5p
xp2_8 cm p2_8 p2 p2b vdds vss lecsa_tg
cp2_8 p2_8 0 0.5p
xp2_9 cm p2_9 p2 p2b vdds vss lecsa_tg
cp2_9 p2_9 0 0.5p
xp2_10 cm p2_10 p2 p2b vdds vss lecsa_tg
cp2_10 p2_10 0 0.5p

* p2d and p2db
xp2d_1 cm p2d_1 p2d p2db vdds vss lecsa_tg
cp2d_1 p2d_1 0 0.5p
xp2d_2 cm p2d_2 p2d p2db vdds vss lecsa_tg
cp2d_2 p2d_2 0 0.5p
xp2d_3 cm p2d_3 p2d p2db vdds vss lecsa_tg
cp2d_3 p2d_3 0 0.5p
xp2d_4 cm p2d_4 p2d p2db vdds vss lecsa_tg
cp2d_4 p2d_4 0 0.5p
xp2d_5 cm p2d_5 p2d p2db vdds vss lecsa_tg
cp2d_5 p2d_5 0 0.5p
xp2d_6 cm p2d_6 p2d p2db vdds vss lecsa_tg
cp2d_6 p2d_6 0 0.5p
xp2d_7 cm p2d_7 p2d p2db vdds vss lecsa_tg
cp2d_7 p2d_7 0 0.5p
xp2d_8 cm p2d_8 p2d p2db vdds vss lecsa_tg
cp2d_8 p2d_8 0 0.5p
xp2d_9 cm p2d_9 p2d p2db vdds vss lecsa_tg
cp2d_9 p2d_9 0 0.5p
xp2d_10 cm p2d_10 p2d p2db vdds vss lecsa_tg
cp2d_10 p2d_10 0 0.5p

.csparam supply = {vdd}

.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(vdd)
tran 0.5n 3.3u

* EDGES IN THE THIRD PERIOD
* clk falls near 2.6 us and rises near 3.1 us
let half = supply/2
let lo = 0.1*supply
let hi = 0.9*supply
let t_p1f = -1
let t_p1df = -1
let t_p2r = -1
let t_p2f = -1
let t_p2df = -1
let t_p1r = -1
meas tran t_p1f when v(p1)=$&half fall=1 td=2.5u
meas tran t_p1df when v(p1d)=$&half fall=1 td=2.5u
meas tran t_p2r when v(p2)=$&half rise=1 td=2.5u
meas tran t_p2f when v(p2)=$&half fall=1 td=3.0u
meas tran t_p2df when v(p2d)=$&half fall=1 td=3.0u
meas tran t_p1r when v(p1)=$&half rise=1 td=3.0u

* SLOWEST OUTPUT EDGE, 10 TO 90 PERCENT
let edge = 0
foreach out p1 p1b p1d p1db p2 p2b p2d p2db
  let t_a = -1
  let t_b = -1
  meas tran t_a when v($out)=$&lo rise=1 td=2.5u
  meas tran t_b when v($out)=$&hi rise=1 td=2.5u
  if (t_a gt 0) & (t_b gt t_a) & (t_b - t_a gt edge)
    let edge = t_b - t_a
  end
  let t_a = -1
  let t_b = -1
  meas tran t_a when v($out)=$&hi fall=1 td=2.5u
  meas tran t_b when v($out)=$&lo fall=1 td=2.5u
  if (t_a gt 0) & (t_b gt t_a) & (t_b - t_a gt edge)
    let edge = t_b - t_a
  end
end

* GENERATOR CURRENT OVER ONE PERIOD
let i_gen = -1
meas tran i_gen avg i(vdd) from=2.1u to=3.1u

let ok = (t_p1f gt 2.5e-6) & (t_p1df gt t_p1f) & (t_p2r gt t_p1f)
let ok = ok & (t_p2f gt 3.0e-6) & (t_p2df gt t_p2f) & (t_p1r gt t_p2f)
let ok = ok & (edge gt 0)
if ok
  let gap12 = (t_p2r - t_p1f)*1e9
  let gap21 = (t_p1r - t_p2f)*1e9
  let gmin = gap12
  let gmax = gap21
  if gap21 lt gap12
    let gmin = gap21
    let gmax = gap12
  end
  let d1 = (t_p1df - t_p1f)*1e9
  let d2 = (t_p2df - t_p2f)*1e9
  let dmin = d1
  if d2 lt d1
    let dmin = d2
  end
  let gd1 = (t_p2r - t_p1df)*1e9
  let gd2 = (t_p1r - t_p2df)*1e9
  let gdmin = gd1
  if gd2 lt gd1
    let gdmin = gd2
  end
  let edge_ns = edge*1e9
  let gen_ua = -i_gen*1e6
  echo "nonoverlap_min_ns = $&gmin"
  echo "nonoverlap_max_ns = $&gmax"
  echo "delay_d_ns = $&dmin"
  echo "nonoverlap_d_min_ns = $&gdmin"
  echo "edge_max_ns = $&edge_ns"
  echo "supply_ua = $&gen_ua"
else
  echo "clock: an edge is missing, figures void"
end
.endc

.end
