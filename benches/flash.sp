Flash quantizer thresholds with the ladder, preamplifier crossing and latch search
.include $ROOT/circuits/flash3.spice
.param period=28n

* Gear at reltol 2e-3 runs 2.5 times faster than at 1e-4, with the same decisions at
* tt and the preamplifier crossings within 0.02 mV. rshunt gives the unused thermal nodes
* of the rsil and rppd models a path to ground, so that the operating points see no
* singular matrix. At 1e12 it moves no threshold by more than 0.001 mV.
.options method=gear reltol=2e-3 rshunt=1e12

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference, VCM +- 0.5 V through 10 ohm, loaded by the VCM divider as in the modulator
* The modulator's 300 fF reference wire estimates are left out, since behind 10 ohm
* they change nothing at the strobe and cost a tenth of the run time.
vrefp refp_s 0 2.15
vrefn refn_s 0 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
xvcm refp refn vcm 0 vcm_divider
cwv vcm 0 200f

* clocks through 50 ohm, 0.5 ns edges
* Each cycle starts with phase 2, in which the DAC taps are switched, and strobes
* at 13 ns, as lat does at the start of phase 1. The taps are first switched in the
* second cycle, because the operating point leaves the latches in any state, and a
* phase 2 on such a code shorts several tap pairs together. A first cycle without a
* phase 2 gave the same thresholds as one after it (4 mismatch samples at tt and
* ff_cold_wcs nominal), so it is read too.
vph2d ph2d_s 0 pulse(0 {vdd} {period + 1n} 0.5n 0.5n 10n {period})
* lat has a corner every 0.1 ns of its rising edge. The breakpoints keep the time
* steps short while the latches regenerate: with a plain 0.5 ns ramp, 1 or 2 runs of
* 30 stopped there with a time step too small, whatever the tolerances.
vlat lat_s 0 pwl(0 0 13n 0 13.1n {0.2 * vdd} 13.2n {0.4 * vdd} 13.3n {0.6 * vdd} 13.4n {0.8 * vdd}
+ 13.5n {vdd} 25.5n {vdd} 26n 0 28n 0) r=0
vph1d ph1d_s 0 pulse(0 {vdd} 13.5n 0.5n 0.5n 12.5n {period})
vph1db ph1db_s 0 pulse({vdd} 0 13.5n 0.5n 0.5n 12.5n {period})
rph2d ph2d_s ph2d 50
rlat lat_s lat 50
rph1d ph1d_s ph1d 50
rph1db ph1db_s ph1db 50

* x4 levels
* Cycle k holds the level of source vlevelk and strobes on it at 13 ns. The levels
* change at the start of each cycle, in phase 2, as x4 does in the modulator.
vlevel0 level0 0 0
vlevel1 level1 0 0
vlevel2 level2 0 0
vlevel3 level3 0 0
vlevel4 level4 0 0
vlevel5 level5 0 0
vlevel6 level6 0 0
vwindow0 window0 0 pulse(1 0 28n 0.5n 0.5n 1 2)
vwindow1 window1 0 pulse(0 1 28n 0.5n 0.5n 27.5n 1)
vwindow2 window2 0 pulse(0 1 56n 0.5n 0.5n 27.5n 1)
vwindow3 window3 0 pulse(0 1 84n 0.5n 0.5n 27.5n 1)
vwindow4 window4 0 pulse(0 1 112n 0.5n 0.5n 27.5n 1)
vwindow5 window5 0 pulse(0 1 140n 0.5n 0.5n 27.5n 1)
vwindow6 window6 0 pulse(0 1 168n 0.5n 0.5n 1 2)
bx4 x4d 0 v = v(level0) * v(window0) + v(level1) * v(window1) + v(level2) * v(window2)
+ + v(level3) * v(window3) + v(level4) * v(window4) + v(level5) * v(window5) + v(level6) * v(window6)

* x4 from an integrator-like source, 1 kohm and 1 pF a side, common mode at 1.65 V
bx4p x4p_s 0 v = 1.65 + v(x4d) / 2
bx4n x4n_s 0 v = 1.65 - v(x4d) / 2
rx4p x4p_s x4p 1k
rx4n x4n_s x4n 1k
cx4p x4p 0 1p
cx4n x4n 0 1p

* ladder and flash, wired as in the modulator
xladder refp refn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 0 ladder
xfl x4p x4n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ lat t6 t5 t4 t3 t2 t1 t0 dacp dacn ph2d avdd dvdd 0 flash3

* next-stage loads: the Y3 branch of integrator 4 and the logic inputs
xsbp dacp vcm ph1d ph1db avdd 0 tgate wn=10u wp=20u
xsbn dacn vcm ph1d ph1db avdd 0 tgate wn=10u wp=20u
xcbp vcm dacp cap_cmim w=12.86u l=12.86u
xcbn vcm dacn cap_cmim w=12.86u l=12.86u
cwdp dacp 0 40f
cwdn dacn 0 40f
clt0 t0 0 10f
clt1 t1 0 10f
clt2 t2 0 10f
clt3 t3 0 10f
clt4 t4 0 10f
clt5 t5 0 10f
clt6 t6 0 10f

.control
set num_threads = 1
let ideal = (vector(7) - 3) / 14
let crossing = vector(7)
let level = vector(7)
let lo = vector(7)
let hi = vector(7)
let has_lo = vector(7)
let has_hi = vector(7)
let need = vector(7)
let slot = vector(7)
let round = 0
let descending = 0
let count = 0
let strobes = 0
let stop = 0
let k = 0
let failed = 0
let unclear = 0
let below = 0
let high = 0
let low = 0

* preamplifier crossings
* DC with the strobe low. Each preamplifier's differential output crosses zero at
* its comparator's static threshold, preamplifier offset and ladder error included.
dc vlevel0 -0.3 0.3 0.005
let sweep = -0.3 + 0.005 * vector(length(v(t0)))
let pre0 = v(xfl.xcmp0.prep) - v(xfl.xcmp0.pren)
let pre1 = v(xfl.xcmp1.prep) - v(xfl.xcmp1.pren)
let pre2 = v(xfl.xcmp2.prep) - v(xfl.xcmp2.pren)
let pre3 = v(xfl.xcmp3.prep) - v(xfl.xcmp3.pren)
let pre4 = v(xfl.xcmp4.prep) - v(xfl.xcmp4.pren)
let pre5 = v(xfl.xcmp5.prep) - v(xfl.xcmp5.pren)
let pre6 = v(xfl.xcmp6.prep) - v(xfl.xcmp6.pren)
foreach m 0 1 2 3 4 5 6
  let pre = pre$m
  let below = floor(length(pre) * mean(pre lt 0) + 0.5)
  if (below gt 0) & (below lt length(pre))
    * one crossing only: every point below it negative, every point above it not
    if (vecmax(pre[0, below - 1]) lt 0) & (vecmin(pre[below, length(pre) - 1]) ge 0)
      let crossing[$m] = sweep[below - 1] - pre[below - 1] * 0.005 / (pre[below] - pre[below - 1])
    else
      let failed = 1
    end
  else
    let failed = 1
  end
end
if failed
  echo "error: a preamplifier output does not cross zero exactly once"
end

* latch search
* The latch's own offset, divided by the preamplifier gain, moves the decision away
* from the preamplifier crossing. Each comparator is strobed first at its crossing,
* then 4, 12, 28 and 60 mV away towards the side where it flips, and once it has flipped
* its bracket is halved down to 4 mV. The threshold reported is the middle of the last
* bracket between two strobed levels that gave opposite decisions, so the latch offset
* is counted in full, to within +-2 mV. A round strobes only the comparators still
* searching, one a cycle. Every other round runs them downwards, so that a comparator
* comes to its strobe after either decision.
let level = crossing
let lo = crossing
let hi = crossing
let has_lo = vector(7) * 0
let has_hi = vector(7) * 0
let need = vector(7) * 0 + 1
while (failed eq 0) & (vecmax(need) gt 0)
  let descending = round - 2 * floor(round / 2)
  let count = 0
  foreach i 0 1 2 3 4 5 6
    let k = $i + descending * (6 - 2 * $i)
    if need[k]
      let slot[$&k] = count
      alter vlevel$&count dc = level[k]
      let count = count + 1
      let strobes = strobes + 1
    end
  end
  let stop = count * 28e-9 - 3.5e-9
  tran 0.05n $&stop 0 1n

  * each output read from 10.5 to 11.5 ns after its strobe
  foreach m 0 1 2 3 4 5 6
    if need[$m]
      let near = (time gt slot[$m] * 28e-9 + 23.5e-9) & (time lt slot[$m] * 28e-9 + 24.5e-9)
      let high = vecmax(v(t$m) * near) / vecmax(v(dvdd))
      let low = vecmin(v(t$m) * near + 2 * vecmax(v(dvdd)) * (1 - near)) / vecmax(v(dvdd))
      if (vecmax(near) lt 1) | ((high gt 0.25) & (low lt 0.75))
        let unclear = unclear + 1
      end
      if low gt 0.75
        let hi[$m] = level[$m]
        let has_hi[$m] = 1
      else
        let lo[$m] = level[$m]
        let has_lo[$m] = 1
      end
    end
  end
  destroy $curplot

  * next levels
  foreach m 0 1 2 3 4 5 6
    let need[$m] = 0
    if has_lo[$m] & has_hi[$m]
      if hi[$m] - lo[$m] gt 0.0041
        let level[$m] = (lo[$m] + hi[$m]) / 2
        let need[$m] = 1
      end
    else
      if has_hi[$m]
        let level[$m] = crossing[$m] - 2 * (crossing[$m] - hi[$m]) - 0.004
      else
        let level[$m] = crossing[$m] + 2 * (lo[$m] - crossing[$m]) + 0.004
      end
      let need[$m] = 1
      if abs(level[$m] - crossing[$m]) gt 0.07
        let failed = 1
        echo "error: comparator $m did not flip within 60 mV of its preamplifier crossing"
      end
    end
  end
  if unclear gt 0
    let failed = 1
    echo "error: $&unclear outputs were still moving 11 ns after their strobes"
  end
  let round = round + 1
end

* report
if failed eq 0
  let threshold = (lo + hi) / 2
  let error_mv = 1e3 * (threshold - ideal)
  let preamp_mv = vecmax(abs(1e3 * (crossing - ideal)))
  let latch_mv = vecmax(abs(1e3 * (threshold - crossing)))
  let worst = vecmax(abs(error_mv))
  foreach m 0 1 2 3 4 5 6
    let e = error_mv[$m]
    echo "threshold_error_mv_$m = $&e"
  end
  echo "threshold_error_mv = $&worst"
  foreach m 0 1 2 3 4 5 6
    let t = threshold[$m]
    echo "threshold_v_$m = $&t"
  end
  echo "preamp_error_mv = $&preamp_mv"
  echo "latch_shift_mv = $&latch_mv"
  echo "strobes = $&strobes"
  echo "rounds = $&round"
end
.endc
.end
