ORISCA power-up with the reference, inputs and bias held while AVDD ramps
* The rule is that REFP, REFN, INP, INN and IBIAS stay below AVDD + 0.3 V. This
* deck breaks it on purpose: every pin sits at its full value from t = 0 while
* AVDD and DVDD ramp from 0 in 100 ns, and the peak current into each pin is
* printed for the datasheet.
.options reltol=1e-3 method=gear
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/integrator3.spice
.include $ROOT/circuits/integrator4.spice
.include $ROOT/circuits/flash3.spice
.include $ROOT/circuits/modulator.spice

vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})

* pins held at full value, each through its source impedance
vrefp refp_s 0 2.15
vrefn refn_s 0 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
vinp inp_s 0 2.15
vinn inn_s 0 1.15
rinp inp_s inp 50
rinn inn_s inn 50

* IBIAS from a 20 uA source on its own 3.3 V supply, whose current falls off
* within 0.2 V of that supply as a bench source's would
vbiassupply biassupply 0 {vdd}
bibias biassupply ibias i = 20u * max(0, min(1, (v(biassupply) - v(ibias)) / 0.2))

* clock, 0.5 ns edges through 50 ohm, its swing following AVDD
vclkraw clkraw 0 pulse(0 1 0 0.5n 0.5n 13.5n 28n)
bclk clk_s 0 v = v(clkraw) * v(avdd)
rclk clk_s clk 50

xdut inp inn refp refn ibias clk avdd dvdd 0 y1 y2 t6 t5 t4 t3 t2 t1 t0 clkd modulator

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

.control
set num_threads = 1
save i(vrefp) i(vrefn) i(vinp) i(vinn) v(ibias) v(avdd)
tran 0.1n 200n 0 0.5n

* current through each pin's source, either way
let irefp = abs(i(vrefp))
let irefn = abs(i(vrefn))
let iinp = abs(i(vinp))
let iinn = abs(i(vinn))
let ibias_above = v(ibias) - v(avdd)
meas tran refp_peak max irefp from=0 to=200n
meas tran refn_peak max irefn from=0 to=200n
meas tran inp_peak max iinp from=0 to=200n
meas tran inn_peak max iinn from=0 to=200n
meas tran ibias_over max ibias_above from=0 to=200n
meas tran refp_final avg irefp from=172n to=200n
let refp_peak_ma = 1e3 * refp_peak
let refn_peak_ma = 1e3 * refn_peak
let inp_peak_ma = 1e3 * inp_peak
let inn_peak_ma = 1e3 * inn_peak
let refp_settled_ma = 1e3 * refp_final
let ibias_above_avdd_v = ibias_over
echo "refp_peak_ma = $&refp_peak_ma"
echo "refn_peak_ma = $&refn_peak_ma"
echo "inp_peak_ma = $&inp_peak_ma"
echo "inn_peak_ma = $&inn_peak_ma"
echo "refp_settled_ma = $&refp_settled_ma"
echo "ibias_above_avdd_v = $&ibias_above_avdd_v"
.endc
.end
