Single-bit comparator thresholds by bisection, wired as in the modulator

* supplies, reference and VCM
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp_s 0 2.15
vrefn refn_s 0 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
xvcm refp refn vcm 0 vcm_divider
cwv vcm 0 200f

* strobe through 50 ohm, rising at 2 ns with the 0.5 ns edge of lat, so that the
* comparators strobe once from reset
* The clock generator is left out: its operating point and edges took two thirds of
* each round. lat has a corner every 0.1 ns of its rising edge, as in the flash bench,
* which keeps the time steps short while the latches regenerate.
vlat lat_s 0 pwl(0 0 2n 0 2.1n {0.2 * vdd} 2.2n {0.4 * vdd} 2.3n {0.6 * vdd} 2.4n {0.8 * vdd}
+ 2.5n {vdd})
rlat lat_s lat 50
* the flash's seven strobe inputs, estimate
clat lat 0 70f
* phase 1 at the DAC gate drives
vph2d ph2d 0 0
vph2db ph2db 0 {vdd}

* x2 and x3 from integrator-like sources, 1 kohm and 1 pF a side, common mode at VCM
vd1 d1 0 0
vd2 d2 0 0
bx2p x2p_s 0 v = v(vcm) + v(d1) / 2
bx2n x2n_s 0 v = v(vcm) - v(d1) / 2
bx3p x3p_s 0 v = v(vcm) + v(d2) / 2
bx3n x3n_s 0 v = v(vcm) - v(d2) / 2
rx2p x2p_s x2p 1k
rx2n x2n_s x2n 1k
rx3p x3p_s x3p 1k
rx3n x3n_s x3n 1k
cx2p x2p 0 1p
cx2n x2n 0 1p
cx3p x3p 0 1p
cx3n x3n 0 1p

xc1 x2p x2n vcm vcm lat q1 q1b y1 avdd dvdd 0 comparator
xc2 x3p x3n vcm vcm lat q2 q2b y2 avdd dvdd 0 comparator

* next-stage loads: the DAC gate drives and the logic inputs
xdr1p q1 ph2d ph2db y1pu y1pd avdd 0 dacdrv
xdr1n q1b ph2d ph2db y1nu y1nd avdd 0 dacdrv
xdr2p q2 ph2d ph2db y2pu y2pd avdd 0 dacdrv
xdr2n q2b ph2d ph2db y2nu y2nd avdd 0 dacdrv
cy1 y1 0 10f
cy2 y2 0 10f

.control
set num_threads = 1

* bisection
* Each round starts from an operating point in phase 2 with both comparators in
* reset, strobes once and reads the 1.2 V outputs at 8 ns, about 6 ns after the
* strobe. Seven rounds halve the +-40 mV bracket to 0.625 mV, and the threshold is
* the middle of the last bracket. A bracket end that no round has moved was never
* seen to give its decision, so the threshold may lie outside, and the search fails.
let lo = vector(2) * 0 - 0.04
let hi = vector(2) * 0 + 0.04
let moved_lo = vector(2) * 0
let moved_hi = vector(2) * 0
let level = vector(2)
let decision = vector(2)
let unclear = 0
let round = 0
while round lt 7
  let level = (lo + hi) / 2
  let level1 = level[0]
  let level2 = level[1]
  alter vd1 dc = $&level1
  alter vd2 dc = $&level2
  tran 0.1n 8n
  let full = v(dvdd)[0]
  let last = length(time) - 1
  let out1 = v(y1)[last] / full
  let out2 = v(y2)[last] / full
  let decision[0] = out1 gt 0.5
  let decision[1] = out2 gt 0.5
  if (abs(out1 - 0.5) lt 0.25) | (abs(out2 - 0.5) lt 0.25)
    let unclear = unclear + 1
  end
  let hi = decision * level + (1 - decision) * hi
  let lo = decision * lo + (1 - decision) * level
  let moved_hi = moved_hi + decision
  let moved_lo = moved_lo + 1 - decision
  destroy $curplot
  let round = round + 1
end

if (vecmin(moved_lo) eq 0) | (vecmin(moved_hi) eq 0)
  echo "error: a threshold may lie outside +-40 mV"
end
if unclear gt 0
  echo "error: $&unclear rounds left an output between 25 and 75 percent of DVDD"
end
let threshold = (lo + hi) / 2
let threshold1 = threshold[0]
let threshold2 = threshold[1]
let width = hi[0] - lo[0]
echo "cmp1_offset_v = $&threshold1"
echo "cmp2_offset_v = $&threshold2"
echo "bracket_v = $&width"
.endc
.end
