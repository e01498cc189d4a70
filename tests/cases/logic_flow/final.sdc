current_design bosrin_trim
create_clock -name clk -period 25.0000 [get_ports {clk}]
set_clock_transition 0.1500 [get_clocks {clk}]
set_clock_uncertainty -setup 0.2500 clk
set_clock_uncertainty -hold 0.1000 clk
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
