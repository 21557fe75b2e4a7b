# wake_seq: 4 MHz bench clock, asynchronous EN and reset, outputs into the power-down block
current_design wake_seq
source /opt/signoff/sdc.tcl

set clk_period 250.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# run drives the power-down block's kit inverter and level shifter, about 20 fF of wire before them.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]
set_max_fanout 8 [current_design]

# Outputs, from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports {run ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {run ready}]

# EN enters the two-flop synchroniser and rst_n clears every flop at any time: neither has a clocked
# budget. Their wires keep a bound of a fifth of the period, and no hold or removal check applies.
set_max_delay [expr {0.2 * $clk_period}] -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
