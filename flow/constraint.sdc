# xo_logic on the squared 16 MHz crystal clock
current_design xo_logic

set clk_period 62.5
set io_share 0.2

# The clock reaches the flip-flops through the kit clock gate's CLK to GCLK
# arc, so no generated clock is needed. The gate's enable is timed by the
# setup and hold checks of its latch in the Liberty.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
# Inputs may change right at the clock edge, so the minimum input delay is
# zero rather than the share of the period.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {$clk_period * $io_share}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {$clk_period * $io_share}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Drivers and loads
# Every port is a kit buffer's output or input, and 5 fF is one
# sg13g2_buf_1 input (2.1 fF) with its wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
