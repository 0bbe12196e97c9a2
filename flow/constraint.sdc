# phologq logic: one clock (F_pri, at most 80.8 MHz; timed at 12 ns), 5% derate.
# Ports: vin = {clk, start, hold}, vout = {done, d[7:0]}.
current_design channel_logic

set clk_period 12.0
create_clock -name clk -period $clk_period [get_ports {vin[2]}]
set_clock_uncertainty 0.1 [get_clocks clk]

# start is launched from a rising clk edge by the driving logic
set_input_delay [expr 0.2 * $clk_period] -clock clk [get_ports {vin[1]}]
# hold is asynchronous: it enters a two-flop synchronizer
set_false_path -from [get_ports {vin[0]}]
set_input_delay 0 -clock clk [get_ports {vin[0]}]
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports {vout[*]}]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {vin[1] vin[0]}]

# 5% on-chip variation: late paths 5% slower, early paths 5% faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
