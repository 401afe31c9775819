current_design lr_chop_clock

# 16 MHz, the highest master clock
set clock_period 62.5
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# chop_en, sync and rate come from the clk domain of the sensor interface
set_input_delay [expr {0.2 * $clock_period}] -clock clk [get_ports {chop_en sync rate[*]}]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [get_ports chop]

# rst_n asserts asynchronously and is released through the two-stage synchroniser
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
