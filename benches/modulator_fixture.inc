* Bench fixture of the whole modulator: supplies, reference, input, bias and clock
* ramp with AVDD over 100 ns, each through its source impedance.

* reltol 1e-3, trap and a 1 ns step ceiling for these long runs: 2.3 times faster than
* gear at a 0.2 ns ceiling on a 20-cycle run, with the same supply power to 0.1 percent
.options reltol=1e-3 method=trap
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/integrator3.spice
.include $ROOT/circuits/integrator4.spice
.include $ROOT/circuits/flash3.spice
.include $ROOT/circuits/modulator.spice

vramp ramp 0 pwl(0 0 100n 1)
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})

* reference, VCM +- 0.5 V through 10 ohm
brefp refp_s 0 v = v(ramp) * 2.15
brefn refn_s 0 v = v(ramp) * 1.15
vrefp_i refp_s refp_m 0
vrefn_i refn_s refn_m 0
rrefp refp_m refp 10
rrefn refn_m refn 10

* input, VCM +- v(vsig)/2 through 50 ohm; the deck drives vsig
binp inp_s 0 v = v(ramp) * (1.65 + v(vsig) / 2)
binn inn_s 0 v = v(ramp) * (1.65 - v(vsig) / 2)
rinp inp_s inp 50
rinn inn_s inn 50

* bias current from AVDD
bibias avdd ibias i = v(ramp) * 20u

* clock, 0.5 ns edges through 50 ohm
vclkraw clkraw 0 pulse(0 1 0 0.5n 0.5n 13.5n 28n)
bclk clk_s 0 v = v(clkraw) * v(avdd)
rclk clk_s clk 50

xdut inp inn refp refn ibias clk avdd dvdd 0 y1 y2 t6 t5 t4 t3 t2 t1 t0 clkd modulator

* next-stage loads: the cancellation logic's inputs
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
