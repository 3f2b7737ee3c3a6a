ORISCA power by block, whole modulator from power-up at -0.5 V DC, 32 + 40 cycles
vsig vsig 0 -0.5

* same simulator options as benches/modulator_fixture.inc
.options reltol=1e-3 method=trap
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/integrator3.spice
.include $ROOT/circuits/integrator4.spice
.include $ROOT/circuits/flash3.spice

* Fixture of the modulator bench, copied from benches/modulator_fixture.inc
* without its modulator instance. Only IBIAS moves, onto a sense node of its own.
vramp ramp 0 pwl(0 0 100n 1)
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})

brefp refp_s 0 v = v(ramp) * 2.15
brefn refn_s 0 v = v(ramp) * 1.15
vrefp_i refp_s refp_m 0
vrefn_i refn_s refn_m 0
rrefp refp_m refp 10
rrefn refn_m refn 10

binp inp_s 0 v = v(ramp) * (1.65 + v(vsig) / 2)
binn inn_s 0 v = v(ramp) * (1.65 - v(vsig) / 2)
rinp inp_s inp 50
rinn inn_s inn 50

bibias avdd_ibias ibias i = v(ramp) * 20u

vclkraw clkraw 0 pulse(0 1 0 0.5n 0.5n 13.5n 28n)
bclk clk_s 0 v = v(clkraw) * v(avdd)
rclk clk_s clk 50

cly1 y1 0 10f
cly2 y2 0 10f
clt0 t0 0 10f
clt1 t1 0 10f
clt2 t2 0 10f
clt3 t3 0 10f
clt4 t4 0 10f
clt5 t5 0 10f
clt6 t6 0 10f
clclkd clkd 0 50f

* AVDD by block
vavdd_clockgen avdd avdd_clockgen 0
vavdd_bias avdd avdd_bias 0
vavdd_ibias avdd avdd_ibias 0
vavdd_dacdrv1p avdd avdd_dacdrv1p 0
vavdd_dacdrv1n avdd avdd_dacdrv1n 0
vavdd_dacdrv2p avdd avdd_dacdrv2p 0
vavdd_dacdrv2n avdd avdd_dacdrv2n 0
vavdd_integrator1 avdd avdd_integrator1 0
vavdd_integrator2 avdd avdd_integrator2 0
vavdd_integrator3 avdd avdd_integrator3 0
vavdd_integrator4 avdd avdd_integrator4 0
vavdd_comparator1 avdd avdd_comparator1 0
vavdd_comparator2 avdd avdd_comparator2 0
vavdd_flash3 avdd avdd_flash3 0

* DVDD by block
vdvdd_clockgen dvdd dvdd_clockgen 0
vdvdd_comparator1 dvdd dvdd_comparator1 0
vdvdd_comparator2 dvdd dvdd_comparator2 0
vdvdd_flash3 dvdd dvdd_flash3 0

* REFP and REFN by block
vrefp_vcm_divider refp refp_vcm_divider 0
vrefp_ladder refp refp_ladder 0
vrefp_integrator1 refp refp_integrator1 0
vrefp_integrator2 refp refp_integrator2 0
vrefp_integrator3 refp refp_integrator3 0
vrefp_integrator4 refp refp_integrator4 0
vrefn_vcm_divider refn refn_vcm_divider 0
vrefn_ladder refn refn_ladder 0
vrefn_integrator1 refn refn_integrator1 0
vrefn_integrator2 refn refn_integrator2 0
vrefn_integrator3 refn refn_integrator3 0
vrefn_integrator4 refn refn_integrator4 0

* Top level of circuits/modulator.spice, instance for instance, with each block on
* its own sense nodes
xclk clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat clkd avdd_clockgen dvdd_clockgen 0 clockgen
xbias ibias vcm vbn vbnc vbp vbpc vcmfb avdd_bias 0 bias

xvcm refp_vcm_divider refn_vcm_divider vcm 0 vcm_divider

xdr1p q1 ph2d ph2db y1pu y1pd avdd_dacdrv1p 0 dacdrv
xdr1n q1b ph2d ph2db y1nu y1nd avdd_dacdrv1n 0 dacdrv
xdr2p q2 ph2d ph2db y2pu y2pd avdd_dacdrv2p 0 dacdrv
xdr2n q2b ph2d ph2db y2nu y2nd avdd_dacdrv2n 0 dacdrv

xi1 inp inn refp_integrator1 refn_integrator1 y1pu y1pd y1nu y1nd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x1p x1n avdd_integrator1 0 integrator1
xi2 x1p x1n refp_integrator2 refn_integrator2 y1pu y1pd y1nu y1nd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x2p x2n avdd_integrator2 0 integrator2
xc1 x2p x2n vcm vcm lat q1 q1b y1 avdd_comparator1 dvdd_comparator1 0 comparator

xi3 x2p x2n refp_integrator3 refn_integrator3 y1pu y1pd y1nu y1nd y2pu y2pd y2nu y2nd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x3p x3n avdd_integrator3 0 integrator3
xc2 x3p x3n vcm vcm lat q2 q2b y2 avdd_comparator2 dvdd_comparator2 0 comparator

xi4 x3p x3n refp_integrator4 refn_integrator4 y2pu y2pd y2nu y2nd dacp dacn vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x4p x4n avdd_integrator4 0 integrator4
xlad refp_ladder refn_ladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 0 ladder
xfl x4p x4n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ lat t6 t5 t4 t3 t2 t1 t0 dacp dacn ph2d avdd_flash3 dvdd_flash3 0 flash3

* wire load estimates of the top level, left on the shared nets
cwv vcm 0 200f
cwrp refp 0 300f
cwrn refn 0 300f

.control
set num_threads = 1
set avdd_blocks = ( clockgen bias ibias dacdrv1p dacdrv1n dacdrv2p dacdrv2n integrator1 integrator2 integrator3 integrator4 comparator1 comparator2 flash3 )
set dvdd_blocks = ( clockgen comparator1 comparator2 flash3 )
set reference_blocks = ( vcm_divider ladder integrator1 integrator2 integrator3 integrator4 )

save v(avdd) v(dvdd) v(refp_s) v(refn_s) i(vavdd) i(vdvdd) i(vrefp_i) i(vrefn_i)
foreach block $avdd_blocks
  save i(vavdd_{$block})
end
foreach block $dvdd_blocks
  save i(vdvdd_{$block})
end
foreach block $reference_blocks
  save i(vrefp_{$block}) i(vrefn_{$block})
end

* 100 ns ramp, then 32 + 40 cycles
tran 0.1n 2.116u 0 1n

* An average over a window past the last point reads zero, so a transient that
* stopped early must end the run here.
let stop_time = time[length(time) - 1]
if stop_time < 2.1159u
  echo "error: the transient stopped at $&stop_time s, before the end of the window"
  quit 1
end

* supplies, as the modulator bench takes them
let p_avdd = -v(avdd) * i(vavdd)
let p_dvdd = -v(dvdd) * i(vdvdd)
let p_refp = v(refp_s) * i(vrefp_i)
let p_refn = v(refn_s) * i(vrefn_i)
meas tran pavdd avg p_avdd from=996n to=2.116u
meas tran pdvdd avg p_dvdd from=996n to=2.116u
meas tran prefp avg p_refp from=996n to=2.116u
meas tran prefn avg p_refn from=996n to=2.116u
let avdd_mw = 1e3 * pavdd
let dvdd_mw = 1e3 * pdvdd
let refp_mw = 1e3 * prefp
let refn_mw = 1e3 * prefn
let total_mw = avdd_mw + dvdd_mw + refp_mw + refn_mw

* blocks
let assigned_mw = 0
foreach block $avdd_blocks
  let p_block = v(avdd) * i(vavdd_{$block})
  meas tran pavdd_{$block} avg p_block from=996n to=2.116u
  let block_mw = 1e3 * pavdd_{$block}
  let assigned_mw = assigned_mw + block_mw
  echo "{$block}_avdd_mw = $&block_mw"
end
foreach block $dvdd_blocks
  let p_block = v(dvdd) * i(vdvdd_{$block})
  meas tran pdvdd_{$block} avg p_block from=996n to=2.116u
  let block_mw = 1e3 * pdvdd_{$block}
  let assigned_mw = assigned_mw + block_mw
  echo "{$block}_dvdd_mw = $&block_mw"
end
foreach block $reference_blocks
  meas tran irefp_{$block} avg i(vrefp_{$block}) from=996n to=2.116u
  let p_block = v(refp_s) * i(vrefp_{$block})
  meas tran prefp_{$block} avg p_block from=996n to=2.116u
  let p_block = v(refn_s) * i(vrefn_{$block})
  meas tran prefn_{$block} avg p_block from=996n to=2.116u
  let block_ua = 1e6 * irefp_{$block}
  let refp_block_mw = 1e3 * prefp_{$block}
  let refn_block_mw = 1e3 * prefn_{$block}
  let assigned_mw = assigned_mw + refp_block_mw + refn_block_mw
  echo "{$block}_refp_ua = $&block_ua"
  echo "{$block}_refp_mw = $&refp_block_mw"
  echo "{$block}_refn_mw = $&refn_block_mw"
end

* The rest is the average current of the top-level wire loads on REFP and REFN.
let unassigned_mw = total_mw - assigned_mw
echo "avdd_mw = $&avdd_mw"
echo "dvdd_mw = $&dvdd_mw"
echo "refp_mw = $&refp_mw"
echo "refn_mw = $&refn_mw"
echo "total_mw = $&total_mw"
echo "unassigned_mw = $&unassigned_mw"
.endc
.end
