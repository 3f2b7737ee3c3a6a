ORISCA modulator start-up from power-up at -0.5 V DC, 40 cycles
vsig vsig 0 -0.5
.include $ROOT/benches/modulator_fixture.inc

.control
set num_threads = 1
save v(y1) v(y2) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(clkd)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n)
+ v(xdut.x4p) v(xdut.x4n) v(xdut.vcm)
* 100 ns ramp, then 40 cycles
tran 0.1n 1.22u 0 1n

set wr_singlescale
set wr_vecnames
wrdata streams.txt v(y1) v(y2) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(clkd)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n)
+ v(xdut.x4p) v(xdut.x4n) v(xdut.vcm)
.endc
.end
