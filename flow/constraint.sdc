set period 25.0
set output_latest [expr {0.2 * $period}]
set bound [expr {0.1 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_output_delay -clock clk -max $output_latest [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# reference, start and reset come from outside clk's domain and each enters a
# synchroniser (reset asserts at once and is released through its own), so their
# paths keep a bound of a tenth of the period and no hold or removal check; the
# zero input delay only ties them to clk, and the bound replaces its requirement
set asynchronous [get_ports {reference start reset}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay -ignore_clock_latency $bound -from $asynchronous
set_false_path -hold -from $asynchronous
