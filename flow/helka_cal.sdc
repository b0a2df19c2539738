current_design helka_cal

# clock
# The platform takes abc's target period from a line that sets clk_period.
set clk_period 15.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous inputs
# osc, ext and rst_n have no timing relation to clk, and each enters a synchroniser (rst_n asserts
# the reset at once and is released through its own). trim_ext and sel_ext only pass the pin-mode
# multiplexer to the outputs. We give them all to clk with no delay, keep a bound of one period on
# their paths and take out their hold checks, which mean nothing for an edge that can come at any time.
set asynchronous [get_ports {osc ext rst_n trim_ext[*] sel_ext}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# outputs
# trim, sel, done and err are levels for the analog switches and the pins, and nothing samples them on
# clk. Half a period of output delay keeps the clock-to-output paths short.
set_output_delay -max [expr {$clk_period / 2}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
