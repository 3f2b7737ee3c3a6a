# Cancellation logic on CLKD
current_design cancel

set clk_period 28.0
create_clock -name clk -period $clk_period [get_ports clk]

# Y1, Y2 and T3 change at the start of phi1 and are held until the next, while
# CLKD rises in phi2. We time the logic for streams that settle 14 ns before the
# capturing edge and change 10 ns after it. The reset has no source in the
# modulator yet, and we give it the same window.
set stream_inputs [get_ports {y1 y2 t3[*] rst_n}]
set_input_delay -clock clk -max [expr {$clk_period - 14.0}] $stream_inputs
set_input_delay -clock clk -min 10.0 $stream_inputs

# The receiver of DOUT (the decimation filter) is not designed yet. We give it
# half the period and no hold time.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {dout[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*]}]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
