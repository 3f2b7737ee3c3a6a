Clock generator timing at the switch loads
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vclk clk_source 0 pulse(0 {vdd} 2n 0.5n 0.5n 13.5n 28n)
rclk clk_source clk 50

xclockgen clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat clkd avdd dvdd 0 clockgen

* loads: switch gates of four integrators and their CMFB, nine comparators, the logic
cph1 ph1 0 1.5p
cph1b ph1b 0 1.5p
cph1d ph1d 0 1.5p
cph1db ph1db 0 1.5p
cph2 ph2 0 1.5p
cph2b ph2b 0 1.5p
cph2d ph2d 0 1.5p
cph2db ph2db 0 1.5p
clat lat 0 0.3p
cclkd clkd 0 50f

.control
set num_threads=1
save avdd dvdd ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat clkd vavdd#branch vdvdd#branch
tran 2p 200n

* thresholds
let half = 0.5 * v(avdd)[0]
let low = 0.1 * v(avdd)[0]
let high = 0.9 * v(avdd)[0]
let dhalf = 0.5 * v(dvdd)[0]
let dlow = 0.1 * v(dvdd)[0]
let dhigh = 0.9 * v(dvdd)[0]

* Measure the fifth period, which starts as CLK rises and phase 2 ends.
let start = 114e-9
meas tran f2 when v(ph2)=$&half fall=1 td=$&start
meas tran r1 when v(ph1)=$&half rise=1 td=$&start
meas tran f1 when v(ph1)=$&half fall=1 td=$&start
meas tran r2 when v(ph2)=$&half rise=1 td=$&start
meas tran f2next when v(ph2)=$&half fall=2 td=$&start
meas tran r1b when v(ph1b)=$&half fall=1 td=$&start
meas tran f1b when v(ph1b)=$&half rise=1 td=$&start
meas tran r2b when v(ph2b)=$&half fall=1 td=$&start
meas tran f2b when v(ph2b)=$&half rise=1 td=$&start
meas tran r1d when v(ph1d)=$&half rise=1 td=$&start
meas tran f1d when v(ph1d)=$&half fall=1 td=$&start
meas tran r2d when v(ph2d)=$&half rise=1 td=$&start
meas tran f2d when v(ph2d)=$&half fall=1 td=$&start
meas tran r1db when v(ph1db)=$&half fall=1 td=$&start
meas tran f1db when v(ph1db)=$&half rise=1 td=$&start
meas tran r2db when v(ph2db)=$&half fall=1 td=$&start
meas tran f2db when v(ph2db)=$&half rise=1 td=$&start
meas tran rlat when v(lat)=$&half rise=1 td=$&start
meas tran flat when v(lat)=$&half fall=1 td=$&start
meas tran rclkd when v(clkd)=$&dhalf rise=1 td=$&r2
meas tran fclkd when v(clkd)=$&dhalf fall=1 td=$&rclkd

* 10 percent crossings
meas tran f1low when v(ph1)=$&low fall=1 td=$&start
meas tran r2low when v(ph2)=$&low rise=1 td=$&start
meas tran f2low when v(ph2)=$&low fall=1 td=$&start
meas tran r1low when v(ph1)=$&low rise=1 td=$&start
meas tran f1dlow when v(ph1d)=$&low fall=1 td=$&start
meas tran f2dlow when v(ph2d)=$&low fall=1 td=$&start

* 10 to 90 percent edges at the loads
meas tran rise_ph1 trig v(ph1) val=$&low rise=1 td=$&start targ v(ph1) val=$&high rise=1 td=$&start
meas tran fall_ph1 trig v(ph1) val=$&high fall=1 td=$&start targ v(ph1) val=$&low fall=1 td=$&start
meas tran rise_ph1b trig v(ph1b) val=$&low rise=1 td=$&start targ v(ph1b) val=$&high rise=1 td=$&start
meas tran fall_ph1b trig v(ph1b) val=$&high fall=1 td=$&start targ v(ph1b) val=$&low fall=1 td=$&start
meas tran rise_ph1d trig v(ph1d) val=$&low rise=1 td=$&start targ v(ph1d) val=$&high rise=1 td=$&start
meas tran fall_ph1d trig v(ph1d) val=$&high fall=1 td=$&start targ v(ph1d) val=$&low fall=1 td=$&start
meas tran rise_ph1db trig v(ph1db) val=$&low rise=1 td=$&start targ v(ph1db) val=$&high rise=1 td=$&start
meas tran fall_ph1db trig v(ph1db) val=$&high fall=1 td=$&start targ v(ph1db) val=$&low fall=1 td=$&start
meas tran rise_ph2 trig v(ph2) val=$&low rise=1 td=$&start targ v(ph2) val=$&high rise=1 td=$&start
meas tran fall_ph2 trig v(ph2) val=$&high fall=1 td=$&start targ v(ph2) val=$&low fall=1 td=$&start
meas tran rise_ph2b trig v(ph2b) val=$&low rise=1 td=$&start targ v(ph2b) val=$&high rise=1 td=$&start
meas tran fall_ph2b trig v(ph2b) val=$&high fall=1 td=$&start targ v(ph2b) val=$&low fall=1 td=$&start
meas tran rise_ph2d trig v(ph2d) val=$&low rise=1 td=$&start targ v(ph2d) val=$&high rise=1 td=$&start
meas tran fall_ph2d trig v(ph2d) val=$&high fall=1 td=$&start targ v(ph2d) val=$&low fall=1 td=$&start
meas tran rise_ph2db trig v(ph2db) val=$&low rise=1 td=$&start targ v(ph2db) val=$&high rise=1 td=$&start
meas tran fall_ph2db trig v(ph2db) val=$&high fall=1 td=$&start targ v(ph2db) val=$&low fall=1 td=$&start
meas tran rise_lat trig v(lat) val=$&low rise=1 td=$&start targ v(lat) val=$&high rise=1 td=$&start
meas tran fall_lat trig v(lat) val=$&high fall=1 td=$&start targ v(lat) val=$&low fall=1 td=$&start
meas tran rise_clkd trig v(clkd) val=$&dlow rise=1 td=$&r2 targ v(clkd) val=$&dhigh rise=1 td=$&r2

* supply current over two periods
meas tran iavdd avg vavdd#branch from=$&start to=170e-9
meas tran idvdd avg vdvdd#branch from=$&start to=170e-9

* figures in ns and mA
let ns = 1e9
let gap_ns = ns * min(r2 - f1, r1 - f2)
let gap_strict_ns = ns * min(r2low - f1low, r1low - f2low)
let ph1_width_ns = ns * (f1 - r1)
let ph2_width_ns = ns * (f2next - r2)
let window2_ns = ns * (f2next - r2d)
let ph1d_rise_delay_ns = ns * (r1d - r1)
let ph1d_fall_delay_ns = ns * (f1d - f1)
let ph2d_rise_delay_ns = ns * (r2d - r2)
let ph2d_fall_delay_ns = ns * (f2d - f2)
let gap_delayed_ns = ns * min(r2 - f1d, r1 - f2d)
let gap_delayed_strict_ns = ns * min(r2low - f1dlow, r1low - f2dlow)
let skew_ns = ns * max(max(abs(r1b - r1), abs(f1b - f1)), max(abs(r2b - r2), abs(f2b - f2)))
let skew_delayed_ns = ns * max(max(abs(r1db - r1d), abs(f1db - f1d)), max(abs(r2db - r2d), abs(f2db - f2d)))
let edges = vector(16)
let edges[0] = rise_ph1
let edges[1] = rise_ph1b
let edges[2] = rise_ph1d
let edges[3] = rise_ph1db
let edges[4] = rise_ph2
let edges[5] = rise_ph2b
let edges[6] = rise_ph2d
let edges[7] = rise_ph2db
let edges[8] = fall_ph1
let edges[9] = fall_ph1b
let edges[10] = fall_ph1d
let edges[11] = fall_ph1db
let edges[12] = fall_ph2
let edges[13] = fall_ph2b
let edges[14] = fall_ph2d
let edges[15] = fall_ph2db
let edge_ns = ns * vecmax(edges)
let lat_edge_ns = ns * max(rise_lat, fall_lat)
let lat_after_ph2d_ns = ns * (rlat - f2d)
let lat_fall_skew_ns = ns * (flat - f1)
let clkd_edge_ns = ns * rise_clkd
let clkd_after_ph2_ns = ns * (rclkd - r2)
let clkd_fall_after_ph1_ns = ns * (fclkd - 28e-9 - r1)
let avdd_current_ma = -1e3 * iavdd
let dvdd_current_ua = -1e6 * idvdd
echo "gap_ns = $&gap_ns"
echo "gap_strict_ns = $&gap_strict_ns"
echo "ph1_width_ns = $&ph1_width_ns"
echo "ph2_width_ns = $&ph2_width_ns"
echo "window2_ns = $&window2_ns"
echo "ph1d_rise_delay_ns = $&ph1d_rise_delay_ns"
echo "ph1d_fall_delay_ns = $&ph1d_fall_delay_ns"
echo "ph2d_rise_delay_ns = $&ph2d_rise_delay_ns"
echo "ph2d_fall_delay_ns = $&ph2d_fall_delay_ns"
echo "gap_delayed_ns = $&gap_delayed_ns"
echo "gap_delayed_strict_ns = $&gap_delayed_strict_ns"
echo "skew_ns = $&skew_ns"
echo "skew_delayed_ns = $&skew_delayed_ns"
echo "edge_ns = $&edge_ns"
echo "lat_edge_ns = $&lat_edge_ns"
echo "lat_after_ph2d_ns = $&lat_after_ph2d_ns"
echo "lat_fall_skew_ns = $&lat_fall_skew_ns"
echo "clkd_edge_ns = $&clkd_edge_ns"
echo "clkd_after_ph2_ns = $&clkd_after_ph2_ns"
echo "clkd_fall_after_ph1_ns = $&clkd_fall_after_ph1_ns"
echo "avdd_current_ma = $&avdd_current_ma"
echo "dvdd_current_ua = $&dvdd_current_ua"
.endc
.end
