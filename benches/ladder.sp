3-bit ladder DAC INL

* supplies and references
vavdd avdd 0 {vdd}
vrefp refp_source 0 2.15
vrefn refn_source 0 1.15
rrefp refp_source refp 10
rrefn refn_source refn 10
xvcm refp refn vcm 0 vcm_divider

xladder refp refn
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ 0 ladder

* enables
von on_source 0 {vdd}
voff off_source 0 0
ron on_source on 50
roff off_source off 50

* tap switches
* The flash's full set of sixteen switches is repeated once for each level, with only that
* level's pair closed, so a single operating point gives all eight levels. No DC current
* flows into the switches, so the copies do not load the taps.

* level 0, taps 0 and 28
xswitchp0_0 tap0 dacp0 on off avdd 0 tgate wn=4u wp=8u
xswitchn0_0 tap28 dacn0 on off avdd 0 tgate wn=4u wp=8u
xswitchp0_1 tap4 dacp0 off on avdd 0 tgate wn=4u wp=8u
xswitchn0_1 tap24 dacn0 off on avdd 0 tgate wn=4u wp=8u
xswitchp0_2 tap8 dacp0 off on avdd 0 tgate wn=4u wp=8u
xswitchn0_2 tap20 dacn0 off on avdd 0 tgate wn=4u wp=8u
xswitchp0_3 tap12 dacp0 off on avdd 0 tgate wn=4u wp=8u
xswitchn0_3 tap16 dacn0 off on avdd 0 tgate wn=4u wp=8u
xswitchp0_4 tap16 dacp0 off on avdd 0 tgate wn=4u wp=8u
xswitchn0_4 tap12 dacn0 off on avdd 0 tgate wn=4u wp=8u
xswitchp0_5 tap20 dacp0 off on avdd 0 tgate wn=4u wp=8u
xswitchn0_5 tap8 dacn0 off on avdd 0 tgate wn=4u wp=8u
xswitchp0_6 tap24 dacp0 off on avdd 0 tgate wn=4u wp=8u
xswitchn0_6 tap4 dacn0 off on avdd 0 tgate wn=4u wp=8u
xswitchp0_7 tap28 dacp0 off on avdd 0 tgate wn=4u wp=8u
xswitchn0_7 tap0 dacn0 off on avdd 0 tgate wn=4u wp=8u
xloadp0 dacp0 vcm cap_cmim w=12.9u l=12.9u
xloadn0 dacn0 vcm cap_cmim w=12.9u l=12.9u

* level 1, taps 4 and 24
xswitchp1_0 tap0 dacp1 off on avdd 0 tgate wn=4u wp=8u
xswitchn1_0 tap28 dacn1 off on avdd 0 tgate wn=4u wp=8u
xswitchp1_1 tap4 dacp1 on off avdd 0 tgate wn=4u wp=8u
xswitchn1_1 tap24 dacn1 on off avdd 0 tgate wn=4u wp=8u
xswitchp1_2 tap8 dacp1 off on avdd 0 tgate wn=4u wp=8u
xswitchn1_2 tap20 dacn1 off on avdd 0 tgate wn=4u wp=8u
xswitchp1_3 tap12 dacp1 off on avdd 0 tgate wn=4u wp=8u
xswitchn1_3 tap16 dacn1 off on avdd 0 tgate wn=4u wp=8u
xswitchp1_4 tap16 dacp1 off on avdd 0 tgate wn=4u wp=8u
xswitchn1_4 tap12 dacn1 off on avdd 0 tgate wn=4u wp=8u
xswitchp1_5 tap20 dacp1 off on avdd 0 tgate wn=4u wp=8u
xswitchn1_5 tap8 dacn1 off on avdd 0 tgate wn=4u wp=8u
xswitchp1_6 tap24 dacp1 off on avdd 0 tgate wn=4u wp=8u
xswitchn1_6 tap4 dacn1 off on avdd 0 tgate wn=4u wp=8u
xswitchp1_7 tap28 dacp1 off on avdd 0 tgate wn=4u wp=8u
xswitchn1_7 tap0 dacn1 off on avdd 0 tgate wn=4u wp=8u
xloadp1 dacp1 vcm cap_cmim w=12.9u l=12.9u
xloadn1 dacn1 vcm cap_cmim w=12.9u l=12.9u

* level 2, taps 8 and 20
xswitchp2_0 tap0 dacp2 off on avdd 0 tgate wn=4u wp=8u
xswitchn2_0 tap28 dacn2 off on avdd 0 tgate wn=4u wp=8u
xswitchp2_1 tap4 dacp2 off on avdd 0 tgate wn=4u wp=8u
xswitchn2_1 tap24 dacn2 off on avdd 0 tgate wn=4u wp=8u
xswitchp2_2 tap8 dacp2 on off avdd 0 tgate wn=4u wp=8u
xswitchn2_2 tap20 dacn2 on off avdd 0 tgate wn=4u wp=8u
xswitchp2_3 tap12 dacp2 off on avdd 0 tgate wn=4u wp=8u
xswitchn2_3 tap16 dacn2 off on avdd 0 tgate wn=4u wp=8u
xswitchp2_4 tap16 dacp2 off on avdd 0 tgate wn=4u wp=8u
xswitchn2_4 tap12 dacn2 off on avdd 0 tgate wn=4u wp=8u
xswitchp2_5 tap20 dacp2 off on avdd 0 tgate wn=4u wp=8u
xswitchn2_5 tap8 dacn2 off on avdd 0 tgate wn=4u wp=8u
xswitchp2_6 tap24 dacp2 off on avdd 0 tgate wn=4u wp=8u
xswitchn2_6 tap4 dacn2 off on avdd 0 tgate wn=4u wp=8u
xswitchp2_7 tap28 dacp2 off on avdd 0 tgate wn=4u wp=8u
xswitchn2_7 tap0 dacn2 off on avdd 0 tgate wn=4u wp=8u
xloadp2 dacp2 vcm cap_cmim w=12.9u l=12.9u
xloadn2 dacn2 vcm cap_cmim w=12.9u l=12.9u

* level 3, taps 12 and 16
xswitchp3_0 tap0 dacp3 off on avdd 0 tgate wn=4u wp=8u
xswitchn3_0 tap28 dacn3 off on avdd 0 tgate wn=4u wp=8u
xswitchp3_1 tap4 dacp3 off on avdd 0 tgate wn=4u wp=8u
xswitchn3_1 tap24 dacn3 off on avdd 0 tgate wn=4u wp=8u
xswitchp3_2 tap8 dacp3 off on avdd 0 tgate wn=4u wp=8u
xswitchn3_2 tap20 dacn3 off on avdd 0 tgate wn=4u wp=8u
xswitchp3_3 tap12 dacp3 on off avdd 0 tgate wn=4u wp=8u
xswitchn3_3 tap16 dacn3 on off avdd 0 tgate wn=4u wp=8u
xswitchp3_4 tap16 dacp3 off on avdd 0 tgate wn=4u wp=8u
xswitchn3_4 tap12 dacn3 off on avdd 0 tgate wn=4u wp=8u
xswitchp3_5 tap20 dacp3 off on avdd 0 tgate wn=4u wp=8u
xswitchn3_5 tap8 dacn3 off on avdd 0 tgate wn=4u wp=8u
xswitchp3_6 tap24 dacp3 off on avdd 0 tgate wn=4u wp=8u
xswitchn3_6 tap4 dacn3 off on avdd 0 tgate wn=4u wp=8u
xswitchp3_7 tap28 dacp3 off on avdd 0 tgate wn=4u wp=8u
xswitchn3_7 tap0 dacn3 off on avdd 0 tgate wn=4u wp=8u
xloadp3 dacp3 vcm cap_cmim w=12.9u l=12.9u
xloadn3 dacn3 vcm cap_cmim w=12.9u l=12.9u

* level 4, taps 16 and 12
xswitchp4_0 tap0 dacp4 off on avdd 0 tgate wn=4u wp=8u
xswitchn4_0 tap28 dacn4 off on avdd 0 tgate wn=4u wp=8u
xswitchp4_1 tap4 dacp4 off on avdd 0 tgate wn=4u wp=8u
xswitchn4_1 tap24 dacn4 off on avdd 0 tgate wn=4u wp=8u
xswitchp4_2 tap8 dacp4 off on avdd 0 tgate wn=4u wp=8u
xswitchn4_2 tap20 dacn4 off on avdd 0 tgate wn=4u wp=8u
xswitchp4_3 tap12 dacp4 off on avdd 0 tgate wn=4u wp=8u
xswitchn4_3 tap16 dacn4 off on avdd 0 tgate wn=4u wp=8u
xswitchp4_4 tap16 dacp4 on off avdd 0 tgate wn=4u wp=8u
xswitchn4_4 tap12 dacn4 on off avdd 0 tgate wn=4u wp=8u
xswitchp4_5 tap20 dacp4 off on avdd 0 tgate wn=4u wp=8u
xswitchn4_5 tap8 dacn4 off on avdd 0 tgate wn=4u wp=8u
xswitchp4_6 tap24 dacp4 off on avdd 0 tgate wn=4u wp=8u
xswitchn4_6 tap4 dacn4 off on avdd 0 tgate wn=4u wp=8u
xswitchp4_7 tap28 dacp4 off on avdd 0 tgate wn=4u wp=8u
xswitchn4_7 tap0 dacn4 off on avdd 0 tgate wn=4u wp=8u
xloadp4 dacp4 vcm cap_cmim w=12.9u l=12.9u
xloadn4 dacn4 vcm cap_cmim w=12.9u l=12.9u

* level 5, taps 20 and 8
xswitchp5_0 tap0 dacp5 off on avdd 0 tgate wn=4u wp=8u
xswitchn5_0 tap28 dacn5 off on avdd 0 tgate wn=4u wp=8u
xswitchp5_1 tap4 dacp5 off on avdd 0 tgate wn=4u wp=8u
xswitchn5_1 tap24 dacn5 off on avdd 0 tgate wn=4u wp=8u
xswitchp5_2 tap8 dacp5 off on avdd 0 tgate wn=4u wp=8u
xswitchn5_2 tap20 dacn5 off on avdd 0 tgate wn=4u wp=8u
xswitchp5_3 tap12 dacp5 off on avdd 0 tgate wn=4u wp=8u
xswitchn5_3 tap16 dacn5 off on avdd 0 tgate wn=4u wp=8u
xswitchp5_4 tap16 dacp5 off on avdd 0 tgate wn=4u wp=8u
xswitchn5_4 tap12 dacn5 off on avdd 0 tgate wn=4u wp=8u
xswitchp5_5 tap20 dacp5 on off avdd 0 tgate wn=4u wp=8u
xswitchn5_5 tap8 dacn5 on off avdd 0 tgate wn=4u wp=8u
xswitchp5_6 tap24 dacp5 off on avdd 0 tgate wn=4u wp=8u
xswitchn5_6 tap4 dacn5 off on avdd 0 tgate wn=4u wp=8u
xswitchp5_7 tap28 dacp5 off on avdd 0 tgate wn=4u wp=8u
xswitchn5_7 tap0 dacn5 off on avdd 0 tgate wn=4u wp=8u
xloadp5 dacp5 vcm cap_cmim w=12.9u l=12.9u
xloadn5 dacn5 vcm cap_cmim w=12.9u l=12.9u

* level 6, taps 24 and 4
xswitchp6_0 tap0 dacp6 off on avdd 0 tgate wn=4u wp=8u
xswitchn6_0 tap28 dacn6 off on avdd 0 tgate wn=4u wp=8u
xswitchp6_1 tap4 dacp6 off on avdd 0 tgate wn=4u wp=8u
xswitchn6_1 tap24 dacn6 off on avdd 0 tgate wn=4u wp=8u
xswitchp6_2 tap8 dacp6 off on avdd 0 tgate wn=4u wp=8u
xswitchn6_2 tap20 dacn6 off on avdd 0 tgate wn=4u wp=8u
xswitchp6_3 tap12 dacp6 off on avdd 0 tgate wn=4u wp=8u
xswitchn6_3 tap16 dacn6 off on avdd 0 tgate wn=4u wp=8u
xswitchp6_4 tap16 dacp6 off on avdd 0 tgate wn=4u wp=8u
xswitchn6_4 tap12 dacn6 off on avdd 0 tgate wn=4u wp=8u
xswitchp6_5 tap20 dacp6 off on avdd 0 tgate wn=4u wp=8u
xswitchn6_5 tap8 dacn6 off on avdd 0 tgate wn=4u wp=8u
xswitchp6_6 tap24 dacp6 on off avdd 0 tgate wn=4u wp=8u
xswitchn6_6 tap4 dacn6 on off avdd 0 tgate wn=4u wp=8u
xswitchp6_7 tap28 dacp6 off on avdd 0 tgate wn=4u wp=8u
xswitchn6_7 tap0 dacn6 off on avdd 0 tgate wn=4u wp=8u
xloadp6 dacp6 vcm cap_cmim w=12.9u l=12.9u
xloadn6 dacn6 vcm cap_cmim w=12.9u l=12.9u

* level 7, taps 28 and 0
xswitchp7_0 tap0 dacp7 off on avdd 0 tgate wn=4u wp=8u
xswitchn7_0 tap28 dacn7 off on avdd 0 tgate wn=4u wp=8u
xswitchp7_1 tap4 dacp7 off on avdd 0 tgate wn=4u wp=8u
xswitchn7_1 tap24 dacn7 off on avdd 0 tgate wn=4u wp=8u
xswitchp7_2 tap8 dacp7 off on avdd 0 tgate wn=4u wp=8u
xswitchn7_2 tap20 dacn7 off on avdd 0 tgate wn=4u wp=8u
xswitchp7_3 tap12 dacp7 off on avdd 0 tgate wn=4u wp=8u
xswitchn7_3 tap16 dacn7 off on avdd 0 tgate wn=4u wp=8u
xswitchp7_4 tap16 dacp7 off on avdd 0 tgate wn=4u wp=8u
xswitchn7_4 tap12 dacn7 off on avdd 0 tgate wn=4u wp=8u
xswitchp7_5 tap20 dacp7 off on avdd 0 tgate wn=4u wp=8u
xswitchn7_5 tap8 dacn7 off on avdd 0 tgate wn=4u wp=8u
xswitchp7_6 tap24 dacp7 off on avdd 0 tgate wn=4u wp=8u
xswitchn7_6 tap4 dacn7 off on avdd 0 tgate wn=4u wp=8u
xswitchp7_7 tap28 dacp7 on off avdd 0 tgate wn=4u wp=8u
xswitchn7_7 tap0 dacn7 on off avdd 0 tgate wn=4u wp=8u
xloadp7 dacp7 vcm cap_cmim w=12.9u l=12.9u
xloadn7 dacn7 vcm cap_cmim w=12.9u l=12.9u

.control
set num_threads=1
op

let level = vector(8)
let level[0] = v(dacp0) - v(dacn0)
let level[1] = v(dacp1) - v(dacn1)
let level[2] = v(dacp2) - v(dacn2)
let level[3] = v(dacp3) - v(dacn3)
let level[4] = v(dacp4) - v(dacn4)
let level[5] = v(dacp5) - v(dacn5)
let level[6] = v(dacp6) - v(dacn6)
let level[7] = v(dacp7) - v(dacn7)
let reference_current = (v(refp_source) - v(refp)) / 10 * 1e6

* INL against the endpoint line
let lsb = (level[7] - level[0]) / 7
let step = vector(8)
let deviation = abs(level - level[0] - step * lsb) / lsb
let inl = vecmax(deviation)
let level_span = level[7] - level[0]
print level deviation

* Print nothing when the LSB is far from 2/7 V, since then the operating point is wrong.
if abs(lsb - 0.2857) < 0.01
  echo "inl_lsb = $&inl"
  echo "level_span_v = $&level_span"
  echo "reference_current_ua = $&reference_current"
  * each level as a fraction of the reference at the ladder's pins
  let reference = v(refp) - v(refn)
  foreach c 0 1 2 3 4 5 6 7
    let fraction = level[$c] / reference
    echo "dac_level_$c = $&fraction"
  end
else
  echo "error: LSB of $&lsb V"
end
.endc
.end
