Integrator settling, the four integrators in a chain, from an operating point
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/integrator3.spice
.include $ROOT/circuits/integrator4.spice

* supplies, reference and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp_s 0 2.15
vrefn refn_s 0 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
cwrp refp 0 300f
cwrn refn 0 300f
xvcm refp refn vcm 0 vcm_divider
cwv vcm 0 200f
iibias avdd ibias 20u
xbias ibias vcm vbn vbnc vbp vbpc vcmfb avdd 0 bias

* input X = +1 V through 50 ohm
vinp inp_s 0 2.15
vinn inn_s 0 1.15
rinp inp_s inp 50
rinn inn_s inn 50

* clock through 50 ohm, 0.5 ns edges
* The operating point is taken in phase 2, with every comparator in reset. Phase 1
* runs from 3 to 17 ns, and the phase 2 after it is held to the end for the final values.
vclk clk_s 0 pwl(0 0 3n 0 3.5n {vdd} 17n {vdd} 17.5n 0)
rclk clk_s clk 50
xclk clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat clkd avdd dvdd 0 clockgen
clclkd clkd 0 50f

* DAC decisions through 50 ohm: A and C are -1, B is +1
va qa_s 0 0
vab qab_s 0 {vdd}
vb qb_s 0 {vdd}
vbb qbb_s 0 0
vc qc_s 0 0
vcb qcb_s 0 {vdd}
rqa qa_s qa 50
rqab qab_s qab 50
rqb qb_s qb 50
rqbb qbb_s qbb 50
rqc qc_s qc 50
rqcb qcb_s qcb 50
xdap qa ph2d ph2db apu apd avdd 0 dacdrv
xdan qab ph2d ph2db anu and avdd 0 dacdrv
xdbp qb ph2d ph2db bpu bpd avdd 0 dacdrv
xdbn qbb ph2d ph2db bnu bnd avdd 0 dacdrv
xdcp qc ph2d ph2db cpu cpd avdd 0 dacdrv
xdcn qcb ph2d ph2db cnu cnd avdd 0 dacdrv

* integrators, wired as in the modulator
xi1 inp inn refp refn apu apd anu and vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x1p x1n avdd 0 integrator1
xi2 x1p x1n refp refn bpu bpd bnu bnd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x2p x2n avdd 0 integrator2
xi3 x2p x2n refp refn apu apd anu and cpu cpd cnu cnd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x3p x3n avdd 0 integrator3
xi4 x3p x3n refp refn bpu bpd bnu bnd dacp dacn vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x4p x4n avdd 0 integrator4

* single-bit comparators on x2 and x3
xc1 x2p x2n vcm vcm lat q1 q1b y1 avdd dvdd 0 comparator
xc2 x3p x3n vcm vcm lat q2 q2b y2 avdd dvdd 0 comparator
cq1 q1 0 100f
cq1b q1b 0 100f
cq2 q2 0 100f
cq2b q2b 0 100f
cy1 y1 0 10f
cy2 y2 0 10f

* ladder and the flash comparators on x4
xlad refp refn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 0 ladder
xf0 x4p x4n tap11 tap17 lat f0 fb0 t0 avdd dvdd 0 comparator
xf1 x4p x4n tap12 tap16 lat f1 fb1 t1 avdd dvdd 0 comparator
xf2 x4p x4n tap13 tap15 lat f2 fb2 t2 avdd dvdd 0 comparator
xf3 x4p x4n tap14 tap14 lat f3 fb3 t3 avdd dvdd 0 comparator
xf4 x4p x4n tap15 tap13 lat f4 fb4 t4 avdd dvdd 0 comparator
xf5 x4p x4n tap16 tap12 lat f5 fb5 t5 avdd dvdd 0 comparator
xf6 x4p x4n tap17 tap11 lat f6 fb6 t6 avdd dvdd 0 comparator

* Y3 DAC at level 7 in both cycles, its tap switches closed by ph2d
* The flash's own select logic is left out, since after an operating point its latches
* can hold any code and a phase 2 on such a code shorts tap pairs together.
xsw7p tap28 dacp ph2d ph2db avdd 0 tgate wn=6u wp=12u
xsw7n tap0 dacn ph2d ph2db avdd 0 tgate wn=6u wp=12u
xsw0p tap0 dacp 0 avdd avdd 0 tgate wn=6u wp=12u
xsw0n tap28 dacn 0 avdd avdd 0 tgate wn=6u wp=12u
xsw1p tap4 dacp 0 avdd avdd 0 tgate wn=6u wp=12u
xsw1n tap24 dacn 0 avdd avdd 0 tgate wn=6u wp=12u
xsw2p tap8 dacp 0 avdd avdd 0 tgate wn=6u wp=12u
xsw2n tap20 dacn 0 avdd avdd 0 tgate wn=6u wp=12u
xsw3p tap12 dacp 0 avdd avdd 0 tgate wn=6u wp=12u
xsw3n tap16 dacn 0 avdd avdd 0 tgate wn=6u wp=12u
xsw4p tap16 dacp 0 avdd avdd 0 tgate wn=6u wp=12u
xsw4n tap12 dacn 0 avdd avdd 0 tgate wn=6u wp=12u
xsw5p tap20 dacp 0 avdd avdd 0 tgate wn=6u wp=12u
xsw5n tap8 dacn 0 avdd avdd 0 tgate wn=6u wp=12u
xsw6p tap24 dacp 0 avdd avdd 0 tgate wn=6u wp=12u
xsw6n tap4 dacn 0 avdd avdd 0 tgate wn=6u wp=12u
cwdp dacp 0 20f
cwdn dacn 0 20f

* operating-point servos
* 1 Gohm from each output to the opposite virtual ground and a current into the
* virtual grounds set the starting levels, and a CM servo at each CMFB node stands in
* for the switched CMFB, which sets no DC level. The levels are chosen so that the
* held phase 2 steps x1 from -0.25 V to 0.25 V, x2 by -0.375 V, x3 by 0.81 V and x4
* by -0.58 V, each about zero. 10 Gohm would drift less, but its operating point
* did not converge at tt.
.param level1=-0.25 level2=0.1875 level3=-0.40625 level4=0.2890625
rs1p x1p xi1.vgn 1g
rs1n x1n xi1.vgp 1g
is1p 0 xi1.vgn dc {-level1 / 2e9}
is1n 0 xi1.vgp dc {level1 / 2e9}
bcm1 cm1 0 v = v(vcmfb) + 10 * ((v(x1p) + v(x1n)) / 2 - v(vcm))
rcm1 cm1 xi1.cm 1g
rs2p x2p xi2.vgn 1g
rs2n x2n xi2.vgp 1g
is2p 0 xi2.vgn dc {-level2 / 2e9}
is2n 0 xi2.vgp dc {level2 / 2e9}
bcm2 cm2 0 v = v(vcmfb) + 10 * ((v(x2p) + v(x2n)) / 2 - v(vcm))
rcm2 cm2 xi2.cm 1g
rs3p x3p xi3.vgn 1g
rs3n x3n xi3.vgp 1g
is3p 0 xi3.vgn dc {-level3 / 2e9}
is3n 0 xi3.vgp dc {level3 / 2e9}
bcm3 cm3 0 v = v(vcmfb) + 10 * ((v(x3p) + v(x3n)) / 2 - v(vcm))
rcm3 cm3 xi3.cm 1g
rs4p x4p xi4.vgn 1g
rs4n x4n xi4.vgp 1g
is4p 0 xi4.vgn dc {-level4 / 2e9}
is4n 0 xi4.vgp dc {level4 / 2e9}
bcm4 cm4 0 v = v(vcmfb) + 10 * ((v(x4p) + v(x4n)) / 2 - v(vcm))
rcm4 cm4 xi4.cm 1g

* Starting values near the solution
* The ladder taps are set too: without them the gmin stepping of the operating point
* failed at tt on a singular matrix at a ladder tap.
.nodeset v(ibias)=0.96 v(vbn)=0.96 v(vbnc)=1.43 v(vbp)={vdd - 0.91} v(vbpc)={vdd - 1.47} v(vcmfb)=0.934
+ v(xi1.cm)=0.934 v(xi2.cm)=0.934 v(xi3.cm)=0.934 v(xi4.cm)=0.934 v(vcm)=1.65
+ v(xi1.vgp)=1.65 v(xi1.vgn)=1.65 v(xi2.vgp)=1.65 v(xi2.vgn)=1.65
+ v(xi3.vgp)=1.65 v(xi3.vgn)=1.65 v(xi4.vgp)=1.65 v(xi4.vgn)=1.65
+ v(tap0)=1.15 v(tap1)=1.18571 v(tap2)=1.22143 v(tap3)=1.25714 v(tap4)=1.29286 v(tap5)=1.32857 v(tap6)=1.36429 v(tap7)=1.4 v(tap8)=1.43571 v(tap9)=1.47143 v(tap10)=1.50714 v(tap11)=1.54286 v(tap12)=1.57857 v(tap13)=1.61429 v(tap14)=1.65
+ v(tap15)=1.68571 v(tap16)=1.72143 v(tap17)=1.75714 v(tap18)=1.79286 v(tap19)=1.82857 v(tap20)=1.86429 v(tap21)=1.9 v(tap22)=1.93571 v(tap23)=1.97143 v(tap24)=2.00714 v(tap25)=2.04286 v(tap26)=2.07857 v(tap27)=2.11429 v(tap28)=2.15

.control
set num_threads = 1
save v(x1p) v(x1n) v(x2p) v(x2n) v(x3p) v(x3n) v(x4p) v(x4n) v(ph2) v(clk) v(avdd)
tran 0.2n 62n

* normal window: the held phase 2's rise after the clock's fall, and the phase 2 from
* the operating point, which falls after the clock's rise
let half = v(avdd)[0] / 2
meas tran tcr when v(clk) = $&half rise = 1
meas tran t2f when v(ph2) = $&half fall = 1
meas tran tcf when v(clk) = $&half fall = 1
meas tran t2r when v(ph2) = $&half rise = 1
let window = 14e-9 + (t2f - tcr) - (t2r - tcf)
let window_ns = 1e9 * window
echo "window_ns = $&window_ns"

* settling error at the normal end of phase 2
* The final value is read three windows after the rise. The 1 Gohm servos pull x
* back by about 1e-6 of the step a nanosecond, so that drift is measured over the
* last half window and taken out back to the window's end.
let tend = t2r + window
let tdrift = t2r + 2.5 * window
let tfinal = t2r + 3 * window
foreach k 1 2 3 4
  let vod = v(x{$k}p) - v(x{$k}n)
  unlet xs xe xd xf
  meas tran xs find vod at = $&t2r
  meas tran xe find vod at = $&tend
  meas tran xd find vod at = $&tdrift
  meas tran xf find vod at = $&tfinal
  let settled = xf - 4 * (xf - xd)
  let step = settled - xs
  let err = (settled - xe) / step
  let drift = (xf - xd) / step
  echo "int{$k}_step_v = $&step"
  echo "int{$k}_settle_error = $&err"
  echo "int{$k}_drift = $&drift"
end
.endc
.end
