# sigrail_ctrl constraints

current_design sigrail_ctrl

# Clock
create_clock -name clk -period 62.5 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# EN, MODE and RST_N change without regard to CLK and reach the registers only at their clears.
# The input delay of 0 only gives their paths a launch clock. Every path from them is bounded to
# 5 ns from the pin instead, with no hold or removal check, because a register whose clear is
# released at a clock edge may only take its first value one cycle late. The synchronisers are
# built for that, hold_count is loaded again on the next edge while mode_sync holds MODE_A high,
# and every other register has its cleared value on D.
set_input_delay 0 -clock clk [get_ports {EN MODE RST_N}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {EN MODE RST_N}]
set_false_path -hold -from [get_ports {EN MODE RST_N}]

# Outputs
# EN_A and MODE_A go to the analog blocks and RDY leaves the IP without being sampled on CLK, so
# each path to them is bounded from its pin or clock pin, and none has a hold check. The bound
# brings fast mode and the enable to the bias within a few ns.
set_output_delay 0 -clock clk [get_ports {EN_A MODE_A RDY}]
set_max_delay 5.0 -ignore_clock_latency -to [get_ports {EN_A MODE_A RDY}]
set_false_path -hold -to [get_ports {EN_A MODE_A RDY}]
