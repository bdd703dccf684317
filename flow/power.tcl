# the sequencer's own supply draw in one state, on the routed design with its extraction

source [file join [file dirname [info script]] load.tcl]
load_sequencer $::env(POWER_LIB)

# Awake after release every input is static and the gate passes the 77.76 MHz clock, so no data net toggles
# (acq = 0 stops the counter). In power-down enable and mode are low and every register is cleared, with the clock
# either running at 77.76 MHz or stopped low. The gate's latch is then held clear, which the activity propagation
# does not follow (it takes the latch's output from its D, tied high), so its output is set low here.
# An activity set on a clock port is overridden by the clock's own, so the stopped clock is deleted first.
switch $::env(POWER_STATE) {
  awake {
    set_power_activity -input -density 0 -duty 1
  }
  powerdown_clock_running {
    set_power_activity -input -density 0 -duty 1
    set_power_activity -input_ports [get_ports {enable mode}] -density 0 -duty 0
    set_power_activity -pins [get_pins clock_gate.latch/Q] -density 0 -duty 0
  }
  powerdown_clock_stopped {
    delete_clock [get_clocks clk]
    set_power_activity -input -density 0 -duty 1
    set_power_activity -input_ports [get_ports {clk enable mode}] -density 0 -duty 0
    set_power_activity -pins [get_pins clock_gate.latch/Q] -density 0 -duty 0
  }
  default {
    error "unknown state $::env(POWER_STATE)"
  }
}

report_power -digits 5 > $::env(POWER_REPORT)
