First integrator, mid-scale and full-scale steps settling with the clock held in phase 2
.include $ROOT/circuits/integrator2.spice

* supplies, reference and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp_s 0 2.15
vrefn refn_s 0 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
* on-chip reference routing, estimate
cwrp refp 0 300f
cwrn refn 0 300f
xvcm refp refn vcm 0 vcm_divider
iibias avdd ibias 20u
xbias ibias vcm vbn vbnc vbp vbpc vcmfb avdd 0 bias

* Start from an operating point in phase 2 with x1 at -0.25 V and x2 at
* +0.3 V, which keeps the second integrator out of saturation through both
* steps. The integrating capacitors float at DC, so servos that act only at
* time zero close each OTA's loop through its virtual grounds and its CMFB
* node, and leave the charge on the capacitors when they let go.
bs1p 0 xdut.vgn i = time < 1p ? 10m * (v(x1p) - v(xdut.vgn) + 0.125 * v(refp, refn)) : 0
bs1n 0 xdut.vgp i = time < 1p ? 10m * (v(x1n) - v(xdut.vgp) - 0.125 * v(refp, refn)) : 0
bs1c 0 xdut.cm i = time < 1p ? 10m * (v(vcmfb) + 10 * ((v(x1p) + v(x1n)) / 2 - v(vcm)) - v(xdut.cm)) : 0
bs2p 0 xload.vgn i = time < 1p ? 10m * (v(x2p) - v(xload.vgn) - 0.15 * v(refp, refn)) : 0
bs2n 0 xload.vgp i = time < 1p ? 10m * (v(x2n) - v(xload.vgp) + 0.15 * v(refp, refn)) : 0
bs2c 0 xload.cm i = time < 1p ? 10m * (v(vcmfb) + 10 * ((v(x2p) + v(x2n)) / 2 - v(vcm)) - v(xload.cm)) : 0
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph1d)=0 v(ph1db)={vdd} v(ph2)={vdd} v(ph2b)=0 v(ph2d)={vdd} v(ph2db)=0
.nodeset v(ypu)=0 v(ypd)=0 v(ynu)={vdd} v(ynd)={vdd}
.nodeset v(ibias)=0.85 v(vbn)=0.99 v(vbnc)=1.55 v(vbp)={vdd - 0.92} v(vbpc)={vdd - 1.34} v(vcmfb)=0.97

* The operating point is hard to find, and each plain Newton start failed at
* one corner or another. It converges at the four sign-off corners and the
* three crossings with these servo gains, the nodesets, a DC path of 10 Gohm
* from every node to ground (0.2 nA from a 2 V node) and gmin stepping from
* the start (noopiter).
.options rshunt=1e10 noopiter

* input X: +1 V, -0.16 V for the sample of cycle 5 that takes x1 to +0.46 V.
* X moves only in phase 1: through the open sampling switch, a move in the
* held phase 2 kicks x1 by 1 mV.
bx xd 0 v = pwl(time, 0, 1, 197n, 1, 198n, -0.16, 225n, -0.16, 226n, 1, 1, 1)
binp inp_s 0 v = 1.65 + v(xd) / 2
binn inn_s 0 v = 1.65 - v(xd) / 2
rinp inp_s inp 50
rinn inn_s inn 50

* DAC decision Y: +1, -1 for the held phase 2 of cycle 4 (-0.25 to +0.25 V)
* and the phase 2 of cycle 5, +1 in cycle 6, -1 for the held phase 2 of cycle
* 7 (+0.46 to +0.96 V). Each change falls in a phase 1, as the comparator's does.
vy y_s 0 pwl(0 {vdd} 115.5n {vdd} 116n 0 227.5n 0 228n {vdd} 255.5n {vdd} 256n 0)
vyb yb_s 0 pwl(0 0 115.5n 0 116n {vdd} 227.5n {vdd} 228n 0 255.5n 0 256n {vdd})
ry y_s y 50
ryb yb_s yb 50

* clock, three cycles for the CMFB, then held low (phase 2) for 70 ns after
* each step so that the step reaches its final value
vclk clk_s 0 pwl(0 0
+ 28n 0 28.5n {vdd} 42n {vdd} 42.5n 0 56n 0 56.5n {vdd} 70n {vdd} 70.5n 0
+ 84n 0 84.5n {vdd} 98n {vdd} 98.5n 0 112n 0 112.5n {vdd} 126n {vdd} 126.5n 0
+ 196n 0 196.5n {vdd} 210n {vdd} 210.5n 0 224n 0 224.5n {vdd} 238n {vdd} 238.5n 0
+ 252n 0 252.5n {vdd} 266n {vdd} 266.5n 0)
rclk clk_s clk 50
xclk clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat clkd avdd dvdd 0 clockgen
clclkd clkd 0 50f

xdr1p y ph2d ph2db ypu ypd avdd 0 dacdrv
xdr1n yb ph2d ph2db ynu ynd avdd 0 dacdrv
xdut inp inn refp refn ypu ypd ynu ynd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x1p x1n avdd 0 integrator1
xload x1p x1n refp refn ypu ypd ynu ynd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x2p x2n avdd 0 integrator2

.control
set num_threads = 1
save v(x1p) v(x1n) v(ph2) v(avdd)
tran 0.05n 336n
let vod = v(x1p) - v(x1n)
meas tran avdd_now find v(avdd) at = 100n
let half = avdd_now / 2

* a normal phase 2 (cycle 3)
meas tran t3r when v(ph2) = $&half rise = 3
meas tran t3f when v(ph2) = $&half fall = 4
let phi2_window_ns = 1e9 * (t3f - t3r)

* mid-scale step, phase 2 of cycle 4 held from 126 ns to 196 ns
meas tran tmid when v(ph2) = $&half rise = 4
meas tran vmid0 find vod at = $&tmid
meas tran vmid1 find vod at = 195n
let step_mid = vmid1 - vmid0
let err = abs(vod - vmid1) - 1e-3 * abs(step_mid)
meas tran tmidset when err = 0 fall = last from = $&tmid to = 195n
let settle_mid_ns = 1e9 * (tmidset - tmid)
let tw = tmid + 1e-9 * phi2_window_ns
meas tran vmidw find vod at = $&tw
let error_mid_pct = 100 * abs(vmidw - vmid1) / abs(step_mid)

* full-scale step, phase 2 of cycle 7 held from 266 ns to the end
meas tran tfull when v(ph2) = $&half rise = 7
meas tran vfull0 find vod at = $&tfull
meas tran vfull1 find vod at = 335n
let step_full = vfull1 - vfull0
let err = abs(vod - vfull1) - 1e-3 * abs(step_full)
meas tran tfullset when err = 0 fall = last from = $&tfull to = 335n
let settle_full_ns = 1e9 * (tfullset - tfull)
let tw = tfull + 1e-9 * phi2_window_ns
meas tran vfullw find vod at = $&tw
let error_full_pct = 100 * abs(vfullw - vfull1) / abs(step_full)

let settle_ns = max(settle_mid_ns, settle_full_ns)
let error_at_window_pct = max(error_mid_pct, error_full_pct)
let step_v = step_mid
let step_full_v = step_full
let full_start_v = vfull0
let full_end_v = vfull1
echo "phi2_window_ns = $&phi2_window_ns"
echo "settle_ns = $&settle_ns"
echo "settle_mid_ns = $&settle_mid_ns"
echo "settle_full_ns = $&settle_full_ns"
echo "step_v = $&step_v"
echo "step_full_v = $&step_full_v"
echo "full_start_v = $&full_start_v"
echo "full_end_v = $&full_end_v"
echo "error_at_window_pct = $&error_at_window_pct"
echo "error_mid_pct = $&error_mid_pct"
echo "error_full_pct = $&error_full_pct"
.endc
.end
