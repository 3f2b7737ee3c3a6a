ota12 in the INT1 integrating-phase network, CMFB held in phase 2
vddb avddb 0 {vdd}
vddo avdd 0 {vdd}
ib avddb ibias 20u
xb ibias vbn vbnc vbp vbpc vcmfb avddb 0 bias
vcms vcms 0 1.65
rvcm vcms vcm 10

* phases held, ph2 closed
vp1 p1s 0 0
rp1 p1s ph1 50
vp1b p1bs 0 {vdd}
rp1b p1bs ph1b 50
vp2 p2s 0 {vdd}
rp2 p2s ph2 50
vp2b p2bs 0 0
rp2b p2bs ph2b 50

xo gp gn op on cm vbn vbnc vbp vbpc avdd 0 ota12
xc opl onl cm vcm vcmfb ph1 ph1b ph2 ph2b avdd 0 cmfb

* loop-gain probe, one voltage and one current injection a side
vinjp opl op dc 0 ac 0
vinjn onl on dc 0 ac 0
iinjp 0 op dc 0 ac 0
iinjn 0 on dc 0 ac 0

* Ci1, Cs1, input and output wiring
cip opl gn 4p
cin onl gp 4p
csp gp bp 1p
csn gn bn 1p
cpp gp 0 0.1p
cpn gn 0 0.1p
clp opl 0 0.1p
cln onl 0 0.1p

* DC servo, open above a few kHz. The common-mode servo stands in for the
* CMFB refresh, which a DC or AC analysis cannot see.
rfp opl gn 10meg
rfn onl gp 10meg
rsp gp bp 10meg
rsn gn bn 10meg
ecm cmsrv 0 value={(v(opl)+v(onl))/2-v(vcm)+v(vcmfb)}
rcm cmsrv cm 10meg

* bottom plates through a 150 ohm switch, 1 V differential step at 5 ns
vbp bps 0 dc 1.65 pwl(0 1.65 5n 1.65 5.5n 2.15)
rbp bps bp 150
ebn bns 0 value={3.3-v(bps)}
rbn bns bn 150

.options vntol=1e-10
.control
set num_threads=1

* supply current
op
let iota = -i(vddo)*1e3
let ibias = -i(vddb)*1e3
let vocm = (v(op)+v(on))/2
echo "i_ota_ma = $&iota"
echo "i_bias_ma = $&ibias"
echo "vocm = $&vocm"

* DC gain across the output swing
dc vbp 1.0 2.3 0.01
let vod = v(op)-v(on)
let vid = v(gp)-v(gn)
let adb = db(abs(deriv(vod)/deriv(vid)))
meas dc a_m1 find adb when vod=-1
meas dc a_0 find adb when vod=0
meas dc a_p1 find adb when vod=1
echo "gain_db_m1 = $&a_m1"
echo "gain_db_mid = $&a_0"
echo "gain_db_p1 = $&a_p1"

* differential loop (Middlebrook)
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 1e4 1e10
let tv = -(v(op)-v(on))/(v(opl)-v(onl))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 40 1e4 1e10
let inet = i(vinjn)-i(vinjp)
let ti = -(inet - 2)/inet
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dm_fc when tdb=0
meas ac dm_ph find tph when tdb=0
let dm_pm = 180 + dm_ph
let dm_mhz = dm_fc/1e6
echo "dm_fc_mhz = $&dm_mhz"
echo "dm_pm_deg = $&dm_pm"

* common-mode loop
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 0
ac dec 40 1e4 1e10
let tv = -(v(op)+v(on))/(v(opl)+v(onl))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 0
ac dec 40 1e4 1e10
let inet = -i(vinjn)-i(vinjp)
let ti = -(inet - 2)/inet
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cm_fc when tdb=0
meas ac cm_ph find tph when tdb=0
let cm_pm = 180 + cm_ph
let cm_mhz = cm_fc/1e6
echo "cm_fc_mhz = $&cm_mhz"
echo "cm_pm_deg = $&cm_pm"

* 0.25 V output step, settled to 0.1 percent
tran 10p 25n
let vod = v(op)-v(on)
meas tran vfin find vod at=25n
meas tran v0 find vod at=5n
let err = abs(vod - vfin)
let tol = 1e-3*abs(vfin - v0)
meas tran tset when err=tol fall=LAST
let settle = (tset - 5e-9)*1e9
let step = abs(vfin - v0)
echo "step_v = $&step"
echo "settle_ns = $&settle"
.endc
.end
