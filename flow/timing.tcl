# ==============================================================================
# timing.tcl   Routed kudova_ctrl timed at one corner
# ==============================================================================

read_liberty $env(FLOW_LIBERTY)
read_db $env(FLOW_ODB)
read_spef $env(FLOW_SPEF)
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The figures carry the 5 % derate whatever the SDC holds.
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

check_setup -verbose
report_clock_skew
report_checks -path_delay max -format full_clock_expanded -group_path_count 3
report_checks -path_delay min -format full_clock_expanded -group_path_count 3
report_checks -path_delay min_max -format end -group_path_count 500 -endpoint_path_count 1
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "electrical_violations = [expr {[sta::max_slew_violation_count] \
                                   + [sta::max_capacitance_violation_count] \
                                   + [sta::max_fanout_violation_count]}]"
