# pll_logic: clk is ref/4, fb4 is fb/4
current_design pll_logic

set clk_period 16.0
set io_pct 0.2

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]

# fb4 at the top of the feedback chain's range, 10.3 GHz / 128, since the band search and the
# self-test run it anywhere the bank reaches
set fb4_period 12.0
create_clock -name fb4 -period $fb4_period [get_ports fb4]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set async_inputs [get_ports {rst_n pulse_long}]
set sync_inputs [get_ports {reg_en reg_we reg_addr[*] reg_wdata[*]}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -max [expr {$clk_period * $io_pct}] -clock clk $sync_inputs
set_input_delay -min 0.0 -clock clk $sync_inputs
set_output_delay -max [expr {$clk_period * $io_pct}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# rst_n and pulse_long are asynchronous. rst_n enters a reset synchroniser in each domain and
# pulse_long a two-flop synchroniser. Each keeps a bound of one clk period to its first flop,
# with no latency and no hold check.
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs $clk_period
set_false_path -hold -from $async_inputs

# Crossings between clk and fb4: the Gray count and the watchdog's alarm into clk, heartbeat
# and acknowledge into the watchdog, and its stopped onto the pins. Each is bounded by its
# launching clock's period without latency, so no more than one Gray bit moves within a
# sample. There is no hold check, because the two clocks are unrelated.
set_max_delay -ignore_clock_latency -from [get_clocks fb4] -to [get_clocks clk] $fb4_period
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb4] $clk_period
set_false_path -hold -from [get_clocks fb4] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb4]
