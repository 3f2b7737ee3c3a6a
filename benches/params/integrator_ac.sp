Integrator gain, branch weights and noise in the integrating phase, four integrators
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/integrator3.spice
.include $ROOT/circuits/integrator4.spice

* supplies and bias
vavdd avdd 0 {vdd}
iibias avdd ibias 20u
xbias ibias vcm vbn vbnc vbp vbpc vcmfb avdd 0 bias

* references, VCM +- 0.5 V through 10 ohm
* VCM and the ladder sit on a reference of their own that carries no AC, so that
* exciting a DAC reference moves no VCM and no flash reference. Integrators 1 to 3
* share one DAC reference, integrator 4 and its Y3 taps have their own.
vqp qp_s 0 2.15
vqn qn_s 0 1.15
rqp qp_s qp 10
rqn qn_s qn 10
xvcm qp qn vcm 0 vcm_divider
cwv vcm 0 200f
vrefp refp_s 0 2.15
vrefn refn_s 0 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
vr4p r4p_s 0 2.15
vr4n r4n_s 0 1.15
rr4p r4p_s r4p 10
rr4n r4n_s r4n 10
vy3p y3p_s 0 2.15
vy3n y3n_s 0 1.15
ry3p y3p_s y3p 10
ry3n y3n_s y3n 10

* input X through 50 ohm
vinp inp_s 0 1.65
vinn inn_s 0 1.65
rinp inp_s inp 50
rinn inn_s inn 50

* switch states
* vstate 0 holds the integrating phase (ph2 and ph2d). vstate 1 closes ph1d with ph2,
* which is no phase of the clock, so that each signal input reaches its virtual
* ground through its own capacitor.
vstate state 0 0
bph1 ph1 0 v = 0
bph1b ph1b 0 v = {vdd}
bph2 ph2 0 v = {vdd}
bph2b ph2b 0 v = 0
bph1d ph1d 0 v = {vdd} * v(state)
bph1db ph1db 0 v = {vdd} * (1 - v(state))
bph2d ph2d 0 v = {vdd} * (1 - v(state))
bph2db ph2db 0 v = {vdd} * v(state)

* DAC gate lines, decision +1, -1 or 0 (both sides open)
.subckt dacgates decision pu pd nu nd
bpu pu 0 v = {vdd} * (v(decision) < 0.5)
bpd pd 0 v = {vdd} * (v(decision) < -0.5)
bnu nu 0 v = {vdd} * (v(decision) > -0.5)
bnd nd 0 v = {vdd} * (v(decision) > 0.5)
.ends dacgates
vy11 y11 0 1
vy21 y21 0 1
vy31 y31 0 1
vy32 y32 0 1
vy42 y42 0 1
xg11 y11 a1pu a1pd a1nu a1nd dacgates
xg21 y21 a2pu a2pd a2nu a2nd dacgates
xg31 y31 a3pu a3pd a3nu a3nd dacgates
xg32 y32 b3pu b3pd b3nu b3nd dacgates
xg42 y42 b4pu b4pd b4nu b4nd dacgates

* integrators in a chain, as in the modulator
xi1 inp inn refp refn a1pu a1pd a1nu a1nd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x1p x1n avdd 0 integrator1
xi2 x1p x1n refp refn a2pu a2pd a2nu a2nd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x2p x2n avdd 0 integrator2
xi3 x2p x2n refp refn a3pu a3pd a3nu a3nd b3pu b3pd b3nu b3nd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x3p x3n avdd 0 integrator3
xi4 x3p x3n r4p r4n b4pu b4pd b4nu b4nd dacp dacn vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x4p x4n avdd 0 integrator4

* Y3 taps through the flash's tap switches, closed with ph2d
xsy3p y3p dacp ph2d ph2db avdd 0 tgate wn=6u wp=12u
xsy3n y3n dacn ph2d ph2db avdd 0 tgate wn=6u wp=12u
cwdp dacp 0 20f
cwdn dacn 0 20f

* comparators on x2, x3 and x4 as loads, held in reset
vlat lat 0 0
vdvdd dvdd 0 {dvdd}
xc1 x2p x2n vcm vcm lat q1 q1b y1 avdd dvdd 0 comparator
xc2 x3p x3n vcm vcm lat q2 q2b y2 avdd dvdd 0 comparator
xlad qp qn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 0 ladder
xf0 x4p x4n tap11 tap17 lat f0 fb0 t0 avdd dvdd 0 comparator
xf1 x4p x4n tap12 tap16 lat f1 fb1 t1 avdd dvdd 0 comparator
xf2 x4p x4n tap13 tap15 lat f2 fb2 t2 avdd dvdd 0 comparator
xf3 x4p x4n tap14 tap14 lat f3 fb3 t3 avdd dvdd 0 comparator
xf4 x4p x4n tap15 tap13 lat f4 fb4 t4 avdd dvdd 0 comparator
xf5 x4p x4n tap16 tap12 lat f5 fb5 t5 avdd dvdd 0 comparator
xf6 x4p x4n tap17 tap11 lat f6 fb6 t6 avdd dvdd 0 comparator

* DC servos
* 100 Mohm from each output to the opposite virtual ground and a current into the
* virtual grounds set every output to v(level), and a CM servo at each CMFB node
* stands in for the switched CMFB, which sets no DC level. Both act far below 100 kHz
* and make no noise.
vlevel level 0 0
rs1p x1p xi1.vgn 100meg noisy=0
rs1n x1n xi1.vgp 100meg noisy=0
bj1p 0 xi1.vgn i = -v(level) / 2e8
bj1n 0 xi1.vgp i = v(level) / 2e8
bcm1 cm1 0 v = v(vcmfb) + 10 * ((v(x1p) + v(x1n)) / 2 - v(vcm))
rcm1 cm1 xi1.cm 1g noisy=0
rs2p x2p xi2.vgn 100meg noisy=0
rs2n x2n xi2.vgp 100meg noisy=0
bj2p 0 xi2.vgn i = -v(level) / 2e8
bj2n 0 xi2.vgp i = v(level) / 2e8
bcm2 cm2 0 v = v(vcmfb) + 10 * ((v(x2p) + v(x2n)) / 2 - v(vcm))
rcm2 cm2 xi2.cm 1g noisy=0
rs3p x3p xi3.vgn 100meg noisy=0
rs3n x3n xi3.vgp 100meg noisy=0
bj3p 0 xi3.vgn i = -v(level) / 2e8
bj3n 0 xi3.vgp i = v(level) / 2e8
bcm3 cm3 0 v = v(vcmfb) + 10 * ((v(x3p) + v(x3n)) / 2 - v(vcm))
rcm3 cm3 xi3.cm 1g noisy=0
rs4p x4p xi4.vgn 100meg noisy=0
rs4n x4n xi4.vgp 100meg noisy=0
bj4p 0 xi4.vgn i = -v(level) / 2e8
bj4n 0 xi4.vgp i = v(level) / 2e8
bcm4 cm4 0 v = v(vcmfb) + 10 * ((v(x4p) + v(x4n)) / 2 - v(vcm))
rcm4 cm4 xi4.cm 1g noisy=0

* Starting values near the mid-level solution take each operating point in under a
* hundred Newton steps instead of several hundred of gmin stepping. The bias is the
* slow cold corner's, from which the other corners converge as well, while tt's values
* left ss_cold to gmin stepping. The comparators' SR latches are set to one state,
* since a latch left to find its own state sent some mismatch samples to gmin stepping.
* An operating point away from mid level falls back to gmin stepping, so the levels
* are reached by DC sweeps.
.nodeset v(ibias)=0.96 v(vbn)=0.96 v(vbnc)=1.43 v(vbp)={vdd - 0.91} v(vbpc)={vdd - 1.47} v(vcmfb)=0.934
+ v(xi1.cm)=0.934 v(xi2.cm)=0.934 v(xi3.cm)=0.934 v(xi4.cm)=0.934 v(vcm)=1.65
+ v(x1p)=1.65 v(x1n)=1.65 v(x2p)=1.65 v(x2n)=1.65 v(x3p)=1.65 v(x3n)=1.65 v(x4p)=1.65 v(x4n)=1.65
+ v(xi1.vgp)=1.65 v(xi1.vgn)=1.65 v(xi2.vgp)=1.65 v(xi2.vgn)=1.65
+ v(xi3.vgp)=1.65 v(xi3.vgn)=1.65 v(xi4.vgp)=1.65 v(xi4.vgn)=1.65
+ v(xc1.state)={vdd} v(xc1.stateb)=0 v(xc2.state)={vdd} v(xc2.stateb)=0 v(xf0.state)={vdd} v(xf0.stateb)=0 v(xf1.state)={vdd} v(xf1.stateb)=0 v(xf2.state)={vdd} v(xf2.stateb)=0
+ v(xf3.state)={vdd} v(xf3.stateb)=0 v(xf4.state)={vdd} v(xf4.stateb)=0 v(xf5.state)={vdd} v(xf5.stateb)=0 v(xf6.state)={vdd} v(xf6.stateb)=0

.control
set num_threads = 1

* gain at nine output levels
* Two DC sweeps take every output from mid level to +-1.05 V in 50 mV steps. The gain
* at each level is the OTA's incremental DC gain, the change of vod over the change of
* vid between the points 50 mV either side. At ss_cold it came within 0.01 dB of the
* 100 Hz AC figure that int1_gain measures, in under half the time of 10 mV steps.
dc vlevel -0.05 1.05 0.05
foreach k 1 2 3 4
  let vod = v(x{$k}p) - v(x{$k}n)
  let vid = v(xi{$k}.vgp) - v(xi{$k}.vgn)
  foreach j 4 5 6 7 8
    let point = 5 * ($j - 4) + 1
    let l = vod[point]
    let g = db(abs((vod[point + 1] - vod[point - 1]) / (vid[point + 1] - vid[point - 1])))
    echo "int{$k}_gain_db_$j = $&g"
    echo "int{$k}_level_v_$j = $&l"
  end
end
dc vlevel 0.05 -1.05 -0.05
foreach k 1 2 3 4
  let vod = v(x{$k}p) - v(x{$k}n)
  let vid = v(xi{$k}.vgp) - v(xi{$k}.vgn)
  foreach j 0 1 2 3
    let point = 5 * (4 - $j) + 1
    let l = vod[point]
    let g = db(abs((vod[point + 1] - vod[point - 1]) / (vid[point + 1] - vid[point - 1])))
    echo "int{$k}_gain_db_$j = $&g"
    echo "int{$k}_level_v_$j = $&l"
  end
end

* branch weights at mid level
* The charge that a branch moves into the virtual ground is C vb, where vb is the
* branch's differential input less the virtual ground. Charge balance at the virtual
* ground, C vb = Ci (vo - vg) - (Cs + Cp) vg, gives the weight C / Ci from the
* output vo, the virtual ground vg and the input at 100 kHz, so the OTA's finite
* gain drops out. Cs + Cp, all other capacitance at the virtual ground, is taken as
* the sum of the nominal weights times Ci, which leaves an error of Cp / Ci over the
* loop gain, about 1e-4. The real part is kept, since the 100 Mohm servo adds a
* quadrature term only.

* run 1: ph1d with ph2, every signal input through its capacitor
alter vstate dc = 1
alter vy11 dc = 0
alter vy21 dc = 0
alter vy31 dc = 0
alter vy32 dc = 0
alter vy42 dc = 0
alter vinp ac = 0.5
alter vinn ac = -0.5
ac lin 1 1e5 1e5
compose others values 0.25 0.75 1.625 0.875
let vin1 = v(inp) - v(inn)
let vin2 = v(x1p) - v(x1n)
let vin3 = v(x2p) - v(x2n)
let vin4 = v(x3p) - v(x3n)
foreach k 1 2 3 4
  let vo = v(x{$k}p) - v(x{$k}n)
  let vg = v(xi{$k}.vgn) - v(xi{$k}.vgp)
  let w = real((vg * (1 + others[$k - 1]) - vo) / (vin{$k} - vg))
  echo "int{$k}_w_x = $&w"
end
alter vinp ac = 0
alter vinn ac = 0

* run 2: integrating phase, every DAC at +1, the shared and integrator 4 references excited
alter vstate dc = 0
alter vy11 dc = 1
alter vy21 dc = 1
alter vy31 dc = 1
alter vy32 dc = 1
alter vy42 dc = 1
alter vrefp ac = 0.5
alter vrefn ac = -0.5
alter vr4p ac = 0.5
alter vr4n ac = -0.5
ac lin 1 1e5 1e5
compose others values 0.25 0.75 1.625 0.875
let vr = v(refp) - v(refn)
let vr4 = v(r4p) - v(r4n)
foreach k 1 2 3
  let vo = v(x{$k}p) - v(x{$k}n)
  let vg = v(xi{$k}.vgn) - v(xi{$k}.vgp)
  let w = real((vg * (1 + others[$k - 1]) - vo) / (vr - vg))
  if $k = 3
    set both3 = "$&w"
  else
    echo "int{$k}_w_y1 = $&w"
  end
end
let vo = v(x4p) - v(x4n)
let vg = v(xi4.vgn) - v(xi4.vgp)
let w = real((vg * (1 + others[3]) - vo) / (vr4 - vg))
echo "int4_w_y2 = $&w"

* run 3: integrator 3's Y2 at -1, which separates its two DAC weights, and integrator 4's
* Y3 taps excited alone
alter vy32 dc = -1
alter vr4p ac = 0
alter vr4n ac = 0
alter vy3p ac = 0.5
alter vy3n ac = -0.5
ac lin 1 1e5 1e5
let vr = v(refp) - v(refn)
let vo = v(x3p) - v(x3n)
let vg = v(xi3.vgn) - v(xi3.vgp)
let difference = real((vg * 2.625 - vo) / (vr - vg))
let w = ($both3 + difference) / 2
echo "int3_w_y1 = $&w"
let w = ($both3 - difference) / 2
echo "int3_w_y2 = $&w"
let vo = v(x4p) - v(x4n)
let vg = v(xi4.vgn) - v(xi4.vgp)
let vdac = v(dacp) - v(dacn)
let w = real((vg * 1.875 - vo) / (vdac - vg))
echo "int4_w_y3 = $&w"
alter vrefp ac = 0
alter vrefn ac = 0
alter vy3p ac = 0
alter vy3n ac = 0
alter vy32 dc = 1

* OTA noise in the integrating phase
* ngspice has no periodic noise analysis, so this is an estimate: the noise at each
* integrator's virtual ground in its phase-2 network at mid level. The sampling
* capacitors take this voltage away when phase 2 ends, so it stays in the integrator
* as their weight times it. Both runs start at the spectrum's first bin (1.09 kHz),
* where the 100 Mohm servos no longer shape the noise. The wide run holds the white
* part, the band run the flicker in band. Each writes its summary by source, from
* which block_params.py takes the phase-2 switches out, since 4kT/C counts them.
foreach k 1 2 3 4
  noise v(xi{$k}.vgp, xi{$k}.vgn) vinp dec 10 1.09e3 1e10 1
  print all > int{$k}_noise_wide.txt
  let n = onoise_total
  echo "int{$k}_wide_noise_v = $&n"
  noise v(xi{$k}.vgp, xi{$k}.vgn) vinp dec 10 1.09e3 1.1e6 1
  print all > int{$k}_noise_band.txt
  let n = onoise_total
  echo "int{$k}_band_noise_v = $&n"
end
.endc
.end
