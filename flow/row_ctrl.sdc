# Conversion control constraints

source /opt/signoff/sdc.tcl

# Conversion clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Neighbouring kit cells
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port budgets from the mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside 0 [get_ports {rst_n cmp*}]
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is asserted and released at any time and only reaches the reset
# synchroniser, whose second stage releases every other register. The flow
# times recovery and removal from that stage, not from the port.
set_false_path -from [get_ports rst_n]

# The comparators switch at any time and each cmp only feeds the first stage
# of its synchroniser. Bound the wire to that stage and leave out its hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports cmp*]
set_false_path -hold -from [get_ports cmp*]
