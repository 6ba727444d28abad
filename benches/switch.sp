switch: on-resistance of lecsa_tg over the signal swing

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse(0 {vdd} 100n 2n 2n 498n 1u)
rclk clksrc clk 50

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss lecsa_clkgen

* SWITCHES UNDER TEST
* node a is held at the level, and a 20 kohm return from 0.2 V above it
* pushes about 9 uA through the switch while it is on
vlo lo 0 {vcm-0.35}
vmid mid 0 {vcm}
vhi hi 0 {vcm+0.35}
vlo_r lo_r 0 {vcm-0.35+0.2}
vmid_r mid_r 0 {vcm+0.2}
vhi_r hi_r 0 {vcm+0.35+0.2}

ralo lo alo 100
rblo lo_r blo 20k
cblo blo 0 4p
xlo alo blo p1d p1db vdd vss lecsa_tg

ramid mid amid 100
rbmid mid_r bmid 20k
cbmid bmid 0 4p
xmid amid bmid p1d p1db vdd vss lecsa_tg

rahi hi ahi 100
rbhi hi_r bhi 20k
cbhi bhi 0 4p
xhi ahi bhi p1d p1db vdd vss lecsa_tg

.csparam supply = {vdd}

.control
set num_threads=1
save v(alo) v(blo) v(amid) v(bmid) v(ahi) v(bhi) v(lo_r) v(mid_r) v(hi_r) v(p1d) v(p1db) v(p2)
tran 0.5n 2.7u

* LATE IN PHASE 1 OF THE THIRD PERIOD
let dlo_t = v(blo)-v(alo)
let dmid_t = v(bmid)-v(amid)
let dhi_t = v(bhi)-v(ahi)
let ilo_t = (v(lo_r)-v(blo))/20e3
let imid_t = (v(mid_r)-v(bmid))/20e3
let ihi_t = (v(hi_r)-v(bhi))/20e3
let dlo = -1e9
let dmid = -1e9
let dhi = -1e9
let ilo = -1e9
let imid = -1e9
let ihi = -1e9
let p1d_on = -1e9
meas tran dlo avg dlo_t from=2.50u to=2.58u
meas tran dmid avg dmid_t from=2.50u to=2.58u
meas tran dhi avg dhi_t from=2.50u to=2.58u
meas tran ilo avg ilo_t from=2.50u to=2.58u
meas tran imid avg imid_t from=2.50u to=2.58u
meas tran ihi avg ihi_t from=2.50u to=2.58u

* the phase must be high across the window, else the switch is not under test
meas tran p1d_on min v(p1d) from=2.50u to=2.58u

let valid = (dlo gt -1) & (dmid gt -1) & (dhi gt -1)
let valid = valid & (ilo gt 1e-7) & (imid gt 1e-7) & (ihi gt 1e-7)
let valid = valid & (p1d_on gt 0.9*supply)
if valid
  let rlo = dlo/ilo/1e3
  let rmid = dmid/imid/1e3
  let rhi = dhi/ihi/1e3
  let rmax = rlo
  let rmin = rlo
  if rmid gt rmax
    let rmax = rmid
  end
  if rhi gt rmax
    let rmax = rhi
  end
  if rmid lt rmin
    let rmin = rmid
  end
  if rhi lt rmin
    let rmin = rhi
  end
  echo "ron_lo_kohm = $&rlo"
  echo "ron_mid_kohm = $&rmid"
  echo "ron_hi_kohm = $&rhi"
  echo "ron_max_kohm = $&rmax"
  echo "ron_min_kohm = $&rmin"
else
  echo "switch: a measurement failed, figures void"
end
.endc

.end
