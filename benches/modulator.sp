ORISCA modulator from power-up at -0.5 V DC
vsig vsig 0 -0.5
.include $ROOT/benches/modulator_fixture.inc

.control
set num_threads = 1
save v(y1) v(y2) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(clkd)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n)
+ v(xdut.x4p) v(xdut.x4n) v(xdut.vcm) v(avdd) v(dvdd) v(refp_s) v(refn_s)
+ i(vavdd) i(vdvdd) i(vrefp_i) i(vrefn_i)
tran 0.1n 4.58u 0 1n
* power after start-up, cycles 32 to 160
let p_avdd = -v(avdd) * i(vavdd)
let p_dvdd = -v(dvdd) * i(vdvdd)
let p_refp = v(refp_s) * i(vrefp_i)
let p_refn = v(refn_s) * i(vrefn_i)
meas tran pavdd avg p_avdd from=996n to=4.58u
meas tran pdvdd avg p_dvdd from=996n to=4.58u
meas tran prefp avg p_refp from=996n to=4.58u
meas tran prefn avg p_refn from=996n to=4.58u
meas tran irefp avg i(vrefp_i) from=996n to=4.58u
meas tran irefpk max i(vrefp_i) from=0 to=4.58u
let power_mw = 1e3 * (pavdd + pdvdd + prefp + prefn)
let iref_ma = 1e3 * irefp
let iref_peak_ma = 1e3 * irefpk
echo "power_mw = $&power_mw"
echo "iref_ma = $&iref_ma"
echo "iref_peak_ma = $&iref_peak_ma"
set wr_singlescale
set wr_vecnames
wrdata streams.txt v(y1) v(y2) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(clkd)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n)
+ v(xdut.x4p) v(xdut.x4n) v(xdut.vcm)
.endc
.end
