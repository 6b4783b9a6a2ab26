# Bias controller constraints

# Clock at 20 MHz, the fastest rate
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Output budget
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Asynchronous inputs
# rst_n, en and bandgap_ok only clear flops, and each release reaches the
# counter through a two-flop synchroniser, so no clock edge bounds them. The
# input delay only gives each port a clock. The maximum delay replaces its
# recovery checks and bounds the clear to 10 ns, and its removal checks are
# dropped.
set asynchronous_inputs [get_ports {rst_n en bandgap_ok}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 10 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
