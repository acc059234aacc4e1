# ============================================================================
# timing.tcl            routed slack and placement check at one corner
# ============================================================================

# Inputs from flow/run_flow.sh
foreach name {RESULTS_DIR SDC_FILE TIMING_CORNER TIMING_LIB_FILES} {
  if { ![info exists ::env($name)] } {
    puts "error: $name is not set"
    exit 1
  }
}

# Design at this corner alone
foreach lib $::env(TIMING_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# The SPEF goes in before the SDC, because the port budgets are measured
# from the clock arrival at the registers.
set ::clock_tree_built 1
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Worst slack
puts "corner $::env(TIMING_CORNER) setup"
report_worst_slack -max -digits 4
puts "corner $::env(TIMING_CORNER) hold"
report_worst_slack -min -digits 4

# Worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Placement legality
check_placement -verbose
puts "placement legal"
exit 0
