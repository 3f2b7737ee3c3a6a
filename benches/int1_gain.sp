First integrator OTA, incremental DC gain across the differential output swing
* The integrator is held in phase 2 with its DAC at REFP. A 100 Mohm DC path
* from each output to its virtual ground and a current into the virtual grounds
* set the output level; a CM servo at the CMFB node stands in for the switched
* CMFB, which sets no DC level. The gain is v(out)/v(in) of the OTA at 100 Hz.
* The figure is the least over the swing with the output common mode at VCM and
* 50 mV either side, the CMFB's own offset.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/vcm_divider.spice

vavdd avdd 0 {vdd}
vrefp refp_s 0 2.15
vrefn refn_s 0 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
xvcm refp refn vcm 0 vcm_divider
iibias avdd ibias 20u
xbias ibias vcm vbn vbnc vbp vbpc vcmfb avdd 0 bias
vinp inp_s 0 1.65
vinn inn_s 0 1.65
rinp inp_s inp 50
rinn inn_s inn 50

* phase 2 held, DAC decision +1
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
* DAC gate lines: positive side on REFP, negative side on REFN
vpu ypu 0 0
vpd ypd 0 0
vnu ynu 0 {vdd}
vnd ynd 0 {vdd}

xdut inp inn refp refn ypu ypd ynu ynd vcm ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b
+ vbn vbnc vbp vbpc vcmfb x1p x1n avdd 0 integrator1

* DC servo paths and the differential injection
rdp x1p xdut.vgn 100meg
rdn x1n xdut.vgp 100meg
iinjp 0 xdut.vgn dc 0 ac 1n
iinjn 0 xdut.vgp dc 0 ac -1n
vcmo cmo 0 0
bcm cms 0 v = v(vcmfb) + 10 * ((v(x1p) + v(x1n)) / 2 - v(vcm) - v(cmo))
rcm cms xdut.cm 1g

.control
set num_threads = 1
let worst = vector(9)
let worst_levels = vector(9)
let first = 1
* cm0, cm1 and cm2 are VCM - 50 mV, VCM and VCM + 50 mV
foreach k 0 1 2
  let offset = 0.05 * ($k - 1)
  alter vcmo dc = $&offset
  let gains = vector(9)
  let levels = vector(9)
  let idx = 0
  foreach target -1.0 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1.0
    let ii = -$target / 2e8
    alter iinjp dc = $&ii
    alter iinjn dc = -$&ii
    op
    let vod = v(x1p) - v(x1n)
    * one correction for the finite loop gain
    if abs(vod) > 0.01
      let ii = ii * $target / vod
      alter iinjp dc = $&ii
      alter iinjn dc = -$&ii
      op
      let vod = v(x1p) - v(x1n)
    end
    let levels[idx] = vod
    ac lin 1 100 100
    let a = abs((v(x1p) - v(x1n)) / (v(xdut.vgp) - v(xdut.vgn)))
    let gains[idx] = db(a)
    let idx = idx + 1
  end
  let least = vecmin(gains)
  echo "gain_cm{$k}_db = $&least"

  * keep the worse gain at each level
  if first = 1
    let worst = gains
    let worst_levels = levels
    let first = 0
  else
    let idx = 0
    repeat 9
      if gains[idx] < worst[idx]
        let worst[idx] = gains[idx]
      end
      if abs(levels[idx]) < abs(worst_levels[idx])
        let worst_levels[idx] = levels[idx]
      end
      let idx = idx + 1
    end
  end
end
let gain_db = vecmin(worst)
let gain_mid_db = worst[4]
echo "gain_db = $&gain_db"
let swing_low_v = worst_levels[0]
let swing_high_v = worst_levels[8]
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"
echo "gain_mid_db = $&gain_mid_db"
let gain_neg_db = worst[0]
let gain_pos_db = worst[8]
echo "gain_neg_db = $&gain_neg_db"
echo "gain_pos_db = $&gain_pos_db"
.endc
.end
