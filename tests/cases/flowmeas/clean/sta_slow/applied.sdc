###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 16.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
create_clock -name fb4 -period 12.0000 [get_ports {fb4}]
set_clock_uncertainty -setup 0.2000 fb4
set_clock_uncertainty -hold 0.0500 fb4
set_propagated_clock [get_clocks {fb4}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
