# ============================================================================
# dhp_logic.sdc         500 MHz clock, port budgets and derate
# ============================================================================

set clock_period 2.0
set port_delay   0.4

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port budgets
# They count from the mean clock arrival at the registers once the tree is
# built (::clock_tree_built), because the logic on the far side of each
# port is clocked by the same tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside $port_delay [all_inputs -no_clocks]
set_output_delay {*}$outside $port_delay [all_outputs]

# rst_n is released through a two-stage synchroniser, so its path into the
# synchroniser keeps a one-period bound and no removal check.
set_max_delay $clock_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
