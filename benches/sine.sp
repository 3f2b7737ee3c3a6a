ORISCA modulator with a -6 dBFS sine of 64 cycles, 256 cycles after start-up
* 558 kHz, 64 clock cycles a period
vsig vsig 0 sin(0 0.5 558.0357k)
.include $ROOT/benches/modulator_fixture.inc

.control
set num_threads = 1
save v(y1) v(y2) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(clkd)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n)
+ v(xdut.x4p) v(xdut.x4n) v(xdut.vcm)
* 100 ns ramp, then 32 + 256 cycles
tran 0.1n 8.164u 0 1n
set wr_singlescale
set wr_vecnames
wrdata streams.txt v(y1) v(y2) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(clkd)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n)
+ v(xdut.x4p) v(xdut.x4n) v(xdut.vcm)
.endc
.end
