# one corner alone on the routed sequencer, with the flow's extraction
set report $::env(CHECK_DIR)/timing_$::env(CORNER)

source [file join [file dirname [info script]] load.tcl]
load_sequencer $::env(CORNER_LIB)

proc file_text {file} {
  set channel [open $file]
  set text [read $channel]
  close $channel
  return $text
}

proc count_matches {file pattern} {
  if {![regexp $pattern [file_text $file] -> count]} {
    error "no match for '$pattern' in $file"
  }
  return $count
}

# readable reports
# The violation counts come after report_check_types, because sta::max_fanout_violation_count as the first fanout
# query after the design is read stops OpenROAD 26Q2 with signal 11.
report_checks -path_delay max -group_path_count 3 -fields {slew capacitance fanout} > $report.max.txt
report_checks -path_delay min -group_path_count 3 -fields {slew capacitance fanout} > $report.min.txt
report_check_types -max_delay -min_delay -recovery -removal -clock_gating_setup -clock_gating_hold \
  -min_pulse_width > $report.checks.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.electrical.txt
report_parasitic_annotation -report_unannotated > $report.annotation.txt
# enable and rst_n are asynchronous and mode is bounded by a path delay, so no input has an input delay
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks -no_output_delay \
  > $report.setup.txt

# figures for the parser
# A clock-tree load cell drives no net, so its output has nothing to annotate and is left out of the count.
set found [count_matches $report.annotation.txt {Found ([0-9]+) unannotated drivers}]
set listed [lindex [regexp -inline {Found [0-9]+ unannotated drivers\.\n((?:[ \t]+\S+\n)*)} \
  [file_text $report.annotation.txt]] 1]
if {[llength $listed] != $found} {
  error "$report.annotation.txt lists [llength $listed] of its $found unannotated drivers"
}
set unannotated 0
foreach pin $listed {
  if {[get_nets -quiet -of_objects [get_pins $pin]] ni {"" NULL}} {
    incr unannotated
  }
}
set partial [count_matches $report.annotation.txt {Found ([0-9]+) partially unannotated drivers}]
set setup_lines [llength [regexp -all -inline {[^\n]*\S[^\n]*} [file_text $report.setup.txt]]]

# The clk port must drive the clock gate's two cells and nothing else, so that no buffer ahead of the gate runs in
# power-down.
set gate_cells {clock_gate.gate clock_gate.latch_gate_cell}
set root_cells {}
foreach pin [get_pins -of_objects [get_nets clk] -filter "direction == input"] {
  lappend root_cells [get_full_name [get_cells -of_objects $pin]]
}
foreach cell $gate_cells {
  if {$cell ni $root_cells} {
    error "clk does not reach $cell directly"
  }
}
set root_others [llength [lmap cell $root_cells {if {$cell in $gate_cells} continue; set cell}]]

set cells 0
set area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] == "CORE"} {
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
}
set units [[ord::get_db_tech] getDbUnitsPerMicron]

set out [open $report.txt w]
puts $out "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $out "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts $out "slew_violations [sta::max_slew_violation_count]"
puts $out "capacitance_violations [sta::max_capacitance_violation_count]"
puts $out "fanout_violations [sta::max_fanout_violation_count]"
puts $out "antenna_violations [check_antennas]"
puts $out "unannotated_drivers [expr {$unannotated + $partial}]"
puts $out "setup_check_lines $setup_lines"
puts $out "clock_root_other_loads $root_others"
puts $out "cells $cells"
puts $out "cell_area_um2 [format %.2f [expr {double($area) / $units / $units}]]"
close $out
