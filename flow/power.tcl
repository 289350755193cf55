# ==============================================================================
# power.tcl   Routed kudova_ctrl power from a gate-level VCD
# ==============================================================================

read_liberty $env(FLOW_LIBERTY)
read_db $env(FLOW_ODB)
read_spef $env(FLOW_SPEF)
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

read_vcd -scope activity_tb/dut $env(FLOW_VCD)
report_activity_annotation
report_power

puts "logic_power_mw = [format %.5f [expr {1e3 * [lindex [sta::design_power [sta::cmd_scene]] 3]}]]"
