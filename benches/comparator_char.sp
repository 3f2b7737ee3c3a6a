Comparator testbench: delay at 1 mV, offset, kickback and current
.param vcm=1.65 period=28n

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* strobe, 35.7 MHz through 50 ohm
vlat lats 0 pulse(0 {vdd} 2n 0.5n 0.5n 12.5n {period})
rlat lats lat 50

* differential input
* Ten cycles alternate between +1 mV and -1 mV, so that q toggles and any memory shows.
* A ramp of 1 mV a cycle follows for the offset. Under mismatch the 1 mV cycles no
* longer toggle, so delay_ns is only meaningful without samples.
vdiff vd 0 pwl(0n 0.001 17n 0.001 17.5n -0.001 45n -0.001 45.5n 0.001 73n 0.001 73.5n -0.001
+ 101n -0.001 101.5n 0.001 129n 0.001 129.5n -0.001 157n -0.001 157.5n 0.001 185n 0.001
+ 185.5n -0.001 213n -0.001 213.5n 0.001 241n 0.001 241.5n -0.001 269n -0.001 269.5n -0.04
+ 2509.5n 0.04)
bsp sp 0 v = {vcm} + v(vd)/2
bsn sn 0 v = {vcm} - v(vd)/2

* integrator-like source, 1 kohm and 1 pF a side
rip sp inp 1k
rin sn inn 1k
cip inp 0 1p
cin inn 0 1p

* references at VCM through 10 ohm
vref vr 0 {vcm}
rrp vr refp 10
rrn vr refn 10

xdut inp inn refp refn lat q qb out avdd dvdd 0 comparator

* loads
cq q 0 100f
cqb qb 0 100f
cout out 0 20f

.control
set num_threads=1
save v(avdd) v(lat) v(q) v(qb) v(out) v(inp) v(inn) v(vd) i(vavdd) i(vdvdd)
tran 50p 2600n
let vdi = v(inp) - v(inn)
meas tran vsupply find v(avdd) at=1n
let half = vsupply/2
let period = 28e-9

* alternating cycles: delay, decision and kickback
let dmax = 0
let wrong = 0
let kdif = 0
let kcm = 0
let rdif = 0
let fdif = 0
let fcm = 0
let k = 1
while k lt 10
  let tl = 2e-9 + k*period
  let t1 = tl - 0.5e-9
  let t2 = tl + 6e-9
  meas tran tlat when v(lat)=$&half rise=1 from=$&t1 to=$&t2
  let tqr = 0
  meas tran tqr when v(q)=$&half cross=1 from=$&tl to=$&t2
  if tqr gt 0
    let d = tqr - tlat
  else
    let d = 1
  end
  if d gt dmax
    let dmax = d
  end
  let ts = tl + 10e-9
  meas tran qs find v(q) at=$&ts
  let want = (k - 2*floor(k/2)) = 0
  if (qs gt half) ne want
    let wrong = wrong + 1
  end
  let tb = tl - 0.3e-9
  let te = tl + 12.2e-9
  meas tran db find vdi at=$&tb
  meas tran cb find v(inp) at=$&tb
  meas tran dhi max vdi from=$&tl to=$&te
  meas tran dlo min vdi from=$&tl to=$&te
  meas tran chi max v(inp) from=$&tl to=$&te
  meas tran clo min v(inp) from=$&tl to=$&te
  meas tran de find vdi at=$&te
  let tf1 = tl + 12.5e-9
  let tf2 = tl + 14.8e-9
  meas tran fhi max vdi from=$&tf1 to=$&tf2
  meas tran flo min vdi from=$&tf1 to=$&tf2
  meas tran fchi max v(inp) from=$&tf1 to=$&tf2
  meas tran fclo min v(inp) from=$&tf1 to=$&tf2
  let fdif = max(fdif, max(abs(fhi-db), abs(flo-db)))
  let fcm = max(fcm, max(abs(fchi-cb), abs(fclo-cb)))
  let kdif = max(kdif, max(abs(dhi-db), abs(dlo-db)))
  let kcm = max(kcm, max(abs(chi-cb), abs(clo-cb)))
  let rdif = max(rdif, abs(de-db))
  let k = k + 1
end
let dmax_ns = dmax*1e9
let kdif_mv = kdif*1e3
let kcm_mv = kcm*1e3
let rdif_uv = rdif*1e6
let fdif_mv = fdif*1e3
let fcm_mv = fcm*1e3

* current while toggling and while holding
meas tran iat avg i(vavdd) from=30n to=282n
meas tran idt avg i(vdvdd) from=30n to=282n
meas tran iah avg i(vavdd) from=1386n to=1610n
let itoggle_ua = -iat*1e6
let ihold_ua = -iah*1e6
let idvdd_ua = -idt*1e6

* offset from the first decision on the ramp with q high
meas tran qstart find v(q) at=300n
meas tran qend find v(q) at=2590n
meas tran tflip when v(q)=$&half rise=1 from=282n
let vos_mv = 999
if (qstart lt half) & (qend gt half)
  let kf = floor((tflip - 2e-9)/period)
  let tf = 2e-9 + kf*period - 0.3e-9
  meas tran vf find vdi at=$&tf
  let vos_mv = vf*1e3
end
meas tran outhi max v(out) from=1386n to=2590n
let out_mv = outhi*1e3

echo "delay_ns = $&dmax_ns"
echo "wrong_decisions = $&wrong"
echo "kick_diff_mv = $&kdif_mv"
echo "kick_cm_mv = $&kcm_mv"
echo "kick_residual_uv = $&rdif_uv"
echo "kick_reset_diff_mv = $&fdif_mv"
echo "kick_reset_cm_mv = $&fcm_mv"
echo "i_toggle_ua = $&itoggle_ua"
echo "i_hold_ua = $&ihold_ua"
echo "i_dvdd_ua = $&idvdd_ua"
echo "offset_mv = $&vos_mv"
echo "out_high_mv = $&out_mv"
.endc
.end
