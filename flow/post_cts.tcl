# port and gate checks on the built tree, then the repair that SKIP_CTS_REPAIR_TIMING held back
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
