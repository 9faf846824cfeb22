# Controller timing, in ps and fF as the asap7 libraries give them
current_design controller

set ref_period 4000
set fb_period 1250
set port_budget [expr {0.2 * $ref_period}]

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The divider output runs at the ring's frequency over 12 at most, 662 MHz with the highest
# band at 0.5 V and fast parts, so the Gray counter is timed at 800 MHz.
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# 5 % derate on cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_load 2 [all_outputs]
set_input_delay $port_budget -clock ref_clk [all_inputs -no_clocks]
set_output_delay $port_budget -clock ref_clk [all_outputs]

# The Gray count crosses into the reference domain through two flip-flops a bit. Its skew
# must stay under one divider period, so the crossing keeps that bound and drops only the
# hold check, which the synchroniser makes moot.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# rst_n is released into the divider domain through its own two-flop synchroniser
set_max_delay -ignore_clock_latency $fb_period -from [get_ports rst_n] -to [get_clocks fb_clk]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks fb_clk]
