# the sequencer's own supply draw in one state, on the routed design with its extraction

source [file join [file dirname [info script]] load.tcl]
load_sequencer $::env(POWER_LIB)

# Awake after release every input is static and the gate passes the 77.76 MHz clock, so no data net toggles
# (acq = 0 stops the counter). In power-down enable is low and every register is cleared, and only the leakage
# column is used, since it does not depend on the clock.
switch $::env(POWER_STATE) {
  awake {
    set_power_activity -input -activity 0 -duty 1
  }
  powerdown {
    set_power_activity -input -activity 0 -duty 1
    set_power_activity -input_ports [get_ports {enable mode}] -activity 0 -duty 0
  }
  default {
    error "unknown state $::env(POWER_STATE)"
  }
}

report_power -digits 5 > $::env(CHECK_DIR)/power_$::env(POWER_STATE).txt
