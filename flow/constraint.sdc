# ==============================================================================
# constraint.sdc   Timing constraints of kudova_ctrl
# ==============================================================================

set clk_period 31.25

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# CLK may run at 45 to 55 % duty, so either half period can be 5 % of the
# period short. The setup uncertainty takes that 1.5625 ns from every path,
# which holds both half-cycle paths to 0.45 of the period with one waveform.
# 0.1 ns is added for jitter.
set_clock_uncertainty -setup [expr {0.05 * $clk_period + 0.1}] [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# The comparators decide in the high phase, and their decisions are captured
# at the falling edge. Each is given 5 ns after the rising edge to integrate,
# regenerate and set its output latch, with room for a small input, which
# still leaves the logic about 9 ns of the shortest high phase.
set_input_delay -clock clk -max 5.0 [get_ports {cmp1 cmp2}]
set_input_delay -clock clk -min 0.5 [get_ports {cmp1 cmp2}]

# PD clears every register at once. After its release only wake[0] takes a
# new value at the next edge, since every other register keeps its reset
# value until wake[1] rises, so wake synchronises the release and recovery
# and removal are left untimed.
set_input_delay -clock clk 0.0 [get_ports pd]
set_false_path -from [get_ports pd]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Every output drives a switch driver of the analog cells or a CODE or VALID
# pin, about 20 fF each.
set_load 0.020 [all_outputs]

# The switch controls must settle 10 ns before the next rising edge, the time
# the DACs and the residue amplifier are given behind their drivers. CODE and
# VALID are held to the same, as their receiver samples them on that edge.
set switch_controls [get_ports {sample1 tops1 hold1 up1[*] dn1[*] hold_a rst_a amp
                                park2 tops2 sample2 set2 dn2p[*] dn2n[*]}]
set code_outputs    [get_ports {code[*] valid}]
set_output_delay -clock clk -max 10.0 [concat $switch_controls $code_outputs]
set_output_delay -clock clk -min 0.0 [concat $switch_controls $code_outputs]

# ------------------------------------------------------------------------------
# Gated clocks
# ------------------------------------------------------------------------------

# ck1, ck2 and refresh are CLK through an AND gate whose enable register is
# clocked on the falling edge. The ports carry CLK itself and get no output
# delay. The timer infers no gating check on a gate that drives only a port,
# so each gate is found behind its port's buffers and its enable is checked
# by hand. The enable must settle before CLK rises at the gate and hold until
# CLK has fallen there, or the gated clock would carry a runt pulse.
proc clock_gate {port} {
  set pin [get_pins -of_objects [get_nets $port] -filter "direction == output"]
  while {[llength $pin] == 1} {
    set inputs [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]
    if {[llength $inputs] == 2} {
      return $inputs
    }
    set pin [get_pins -of_objects [get_nets -of_objects $inputs] -filter "direction == output"]
  }
  error "no two-input gate drives $port"
}

foreach port {ck1 ck2 refresh} {
  set clock_pin  ""
  set enable_pin ""
  foreach pin [clock_gate $port] {
    set starts [list]
    foreach start [get_fanin -to $pin -flat -startpoints_only] {
      lappend starts [get_full_name $start]
    }
    if {"clk" in $starts} {
      set clock_pin $pin
    } else {
      set enable_pin $pin
    }
  }
  if {$clock_pin eq "" || $enable_pin eq ""} {
    error "the gate of $port has no clock and enable input"
  }
  set_data_check -rise_from $clock_pin -to $enable_pin -setup 0.0
  set_data_check -fall_from $clock_pin -to $enable_pin -hold 0.0

  # The timer takes a data check as zero-cycle, which puts the setup check on
  # the rising edge before the launch and the hold check a period early. These
  # move them to the next rising edge and to the launching falling edge.
  set_multicycle_path -setup 1 -through $enable_pin
  set_multicycle_path -hold -1 -through $enable_pin
}
