current_design dac_ctrl

# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# Each select line runs to one switch cell of the array, about 10 fF of gates and the rest in the route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DELAYS
# Every input comes from a register of the sending block on the same clock and counts from the mean arrival
# of this block's tree. The sender's clock-to-output and route take at most half the period, and at least
# 0.2 ns, a bare register at the fast corner. The sender's reset synchroniser releases rst_n, so it is timed
# like the data (recovery and removal). The select lines keep the other half of the period for the route into
# the array.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 [all_inputs -no_clocks]
set_input_delay {*}$outside -min 0.2 [all_inputs -no_clocks]
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
