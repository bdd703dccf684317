# the routed sequencer with the flow's extraction, on one library
proc load_sequencer {liberty} {
  read_lef $::env(PLATFORM_DIR)/lef/sg13g2_tech.lef
  read_lef $::env(PLATFORM_DIR)/lef/sg13g2_stdcell.lef
  read_liberty $liberty
  read_db $::env(FLOW_RESULTS)/6_final.odb
  read_spef $::env(FLOW_RESULTS)/6_final.spef
  set ::clock_tree_built 1
  read_sdc $::env(SEQUENCER_SDC)
}
