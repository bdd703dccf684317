current_design wake_sequencer

# 77.76 MHz reference
set period 12.860
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# after the tree is built the SDC is read again, and the clock stays propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# clock gate
# The RTL's latch and AND (sg13g2_dlhrq_1 and sg13g2_and2_1, flow/clock_gate_map.v) are kept, and OpenSTA infers a
# gating check on the AND: the latched enable must settle before clk rises and hold until it falls. The kit's own
# gate cells, sg13g2_lgcp_1 and sg13g2_slgcp_1, are dont_use in its Liberty and in the platform, so they are not used.
set_clock_gating_check -setup 0.1 -hold 0.1

# 5% derate, early and late, at each corner
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# enable and rst_n are asynchronous. They clear every register at once and reach the clock only through the gate,
# whose first edge the synchroniser absorbs, so they are not timed to clk. The path that the latch launches into the
# gating check starts at its gate pin and stays timed.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk rst_n enable mode}]
set_false_path -from [get_ports {rst_n enable}]

# mode changes only while enable is low and is loaded on the second gated edge after enable rises, so it has at
# least one period from any change and no edge to hold against
set_max_delay $period -from [get_ports mode]

# Each output drives one sg13g2_buf_2 gate driver (2.6 fF) over up to 50 um of wire, 10 fF in all. Nothing
# captures them on the clock, so the budget only keeps them settled within half a period.
set outputs [all_outputs]
set_load 0.010 $outputs
set_output_delay -clock clk -max [expr {$period / 2}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_max_fanout 8 [current_design]
