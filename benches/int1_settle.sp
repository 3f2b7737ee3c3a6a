First integrator, full-scale step settling with the clock held in phase 2
.include $ROOT/circuits/integrator2.spice

* supplies, reference and bias ramp up together over 100 ns
vramp ramp 0 pwl(0 0 100n 1)
vavdd avdd 0 pwl(0 0 100n {vdd})
brefp refp_s 0 v = v(ramp) * 2.15
brefn refn_s 0 v = v(ramp) * 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
* on-chip reference routing, estimate
cwrp refp 0 300f
cwrn refn 0 300f
xvcm refp refn vcm 0 vcm_divider
bibias avdd ibias i = v(ramp) * 20u
xbias ibias vcm vbn vbnc vbp vbpc vcmfb avdd 0 bias

* input: +1 V, a 0 V cycle at 20 that takes x1 to -0.25 V, then +1 V again
bx xd 0 v = v(ramp) * pwl(time, 0, 1, 553n, 1, 554n, 0, 581n, 0, 582n, 1, 1, 1)
binp inp_s 0 v = v(ramp) * 1.65 + v(xd) / 2
binn inn_s 0 v = v(ramp) * 1.65 - v(xd) / 2
rinp inp_s inp 50
rinn inn_s inn 50

* DAC decision +1, then -1 from cycle 22, after phase 2 has ended, for the step up
vy y_s 0 pwl(0 0 100n {vdd} 620n {vdd} 620.5n 0)
vyb yb_s 0 pwl(0 0 620n 0 620.5n {vdd})
ry y_s y 50
ryb yb_s yb 50

* clock, held low (phase 2) from 630 ns so the step can finish
vclk clk_s 0 pwl(0 0
+ 28n 0 28.5n {vdd} 42n {vdd} 42.5n 0 56n 0 56.5n {vdd} 70n {vdd} 70.5n 0
+ 84n 0 84.5n {vdd} 98n {vdd} 98.5n 0 112n 0 112.5n {vdd} 126n {vdd} 126.5n 0
+ 140n 0 140.5n {vdd} 154n {vdd} 154.5n 0 168n 0 168.5n {vdd} 182n {vdd} 182.5n 0
+ 196n 0 196.5n {vdd} 210n {vdd} 210.5n 0 224n 0 224.5n {vdd} 238n {vdd} 238.5n 0
+ 252n 0 252.5n {vdd} 266n {vdd} 266.5n 0 280n 0 280.5n {vdd} 294n {vdd} 294.5n 0
+ 308n 0 308.5n {vdd} 322n {vdd} 322.5n 0 336n 0 336.5n {vdd} 350n {vdd} 350.5n 0
+ 364n 0 364.5n {vdd} 378n {vdd} 378.5n 0 392n 0 392.5n {vdd} 406n {vdd} 406.5n 0
+ 420n 0 420.5n {vdd} 434n {vdd} 434.5n 0 448n 0 448.5n {vdd} 462n {vdd} 462.5n 0
+ 476n 0 476.5n {vdd} 490n {vdd} 490.5n 0 504n 0 504.5n {vdd} 518n {vdd} 518.5n 0
+ 532n 0 532.5n {vdd} 546n {vdd} 546.5n 0 560n 0 560.5n {vdd} 574n {vdd} 574.5n 0
+ 588n 0 588.5n {vdd} 602n {vdd} 602.5n 0 616n 0 616.5n {vdd} 630n {vdd} 630.5n 0)
rclk clk_s clk 50
xclk clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat clkd avdd dvdd 0 clockgen
vdvdd dvdd 0 pwl(0 0 100n {dvdd})
clclkd clkd 0 50f

xdr1p y ph2d ph2db ypu ypd avdd 0 dacdrv
xdr1n yb ph2d ph2db ynu ynd avdd 0 dacdrv
xdut inp inn refp refn ypu ypd ynu ynd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x1p x1n avdd 0 integrator1
xload x1p x1n refp refn ypu ypd ynu ynd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x2p x2n avdd 0 integrator2

.control
set num_threads = 1
save v(x1p) v(x1n) v(ph2) v(ph2d) v(avdd)
tran 0.05n 700n 590n
let vod = v(x1p) - v(x1n)
meas tran avdd_now find v(avdd) at = 600n
let half = avdd_now / 2
* a normal phase 2 (cycle 21) and the held one (cycle 22)
meas tran t21r when v(ph2) = $&half rise = 1
meas tran t21f when v(ph2) = $&half fall = 1
meas tran tr when v(ph2) = $&half rise = 2
let phi2_window_ns = 1e9 * (t21f - t21r)
meas tran v0 find vod at = $&tr
meas tran vfinal find vod at = 699n
let step = vfinal - v0
let band = 1e-3 * abs(step)
let err = abs(vod - vfinal) - band
meas tran tset when err = 0 fall = last
let settle_ns = 1e9 * (tset - tr)
let step_v = step
let tw = tr + 1e-9 * phi2_window_ns
meas tran vend find vod at = $&tw
let error_at_window_pct = 100 * abs(vend - vfinal) / abs(step)
echo "phi2_window_ns = $&phi2_window_ns"
echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"
echo "error_at_window_pct = $&error_at_window_pct"
.endc
.end
