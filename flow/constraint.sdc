# Self-test counter constraints
current_design selftest

# Clocks
create_clock -name refclk -period 20.0 [get_ports refclk]
create_clock -name clk8 -period 2.5 [get_ports clk8]

# CLK/8 comes from the ring and has no phase relation to REFCLK. The window and its acknowledge cross
# through two-flop synchronisers, and the count is read only after the stop is acknowledged, so we bound
# every crossing to one CLK/8 period (which keeps the bits of the count together) and drop its hold check
# instead of timing it as a same-clock path.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks clk8]
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks clk8] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks clk8]
set_false_path -hold -from [get_clocks clk8] -to [get_clocks refclk]

# The reset release reaches the CLK/8 flops unsynchronised. That is safe because the window is low
# then, so each of them keeps its reset value whatever edge it sees. We only bound the release to one
# REFCLK period, which lands it before the window can open.
set_max_delay 20.0 -from [get_ports rst_n] -to [get_clocks clk8]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks clk8]

# Ports on REFCLK
set inputs [get_ports {rst_n start limit_min[*] limit_max[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $inputs [get_ports {refclk clk8}]]
set_load 0.01 [all_outputs]
set_input_delay -clock refclk -max 4.0 $inputs
set_input_delay -clock refclk -min 0.0 $inputs
set_output_delay -clock refclk -max 4.0 [all_outputs]
set_output_delay -clock refclk -min 0.0 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
