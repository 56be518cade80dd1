# Trim search constraints

current_design trim_search
source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Drivers and loads
set inputs [get_ports {rst_n start decision}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports clk] $inputs]
set_load 0.02 $outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2000 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 2000 $outputs
set_output_delay {*}$outside -min 0 $outputs
