export DESIGN_NAME = wake_sequencer
export PLATFORM = ihp-sg13g2

# codes and count come from the caller (make flow), read from the benches' parameter file
$(if $(and $(CODE_622),$(CODE_155),$(N_ACQ)),,$(error CODE_622, CODE_155 and N_ACQ must be set))
export VERILOG_TOP_PARAMS = CODE_622 $(CODE_622) CODE_155 $(CODE_155) N_ACQ $(N_ACQ)

export SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(abspath $(SEQUENCER_FLOW)/../rtl/wake_sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/wake_sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# The clock gate stays a black box through synthesis and is then mapped cell for cell. Synthesis would fold the
# latch's clear into its gate and put clk on an inverting input, and both toggle in power-down. The platform sets
# its own latch map after this file, hence the override.
export SYNTH_BLACKBOXES = wake_clock_gate
override export LATCH_MAP_FILE = $(SEQUENCER_FLOW)/clock_gate_map.v

# both corners repaired, each from its own library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The kit's grid puts its TopMetal1 straps 13.6 um in from the core's edge and stops on a core under about 55 um
# (PDN-0185), so the core is sized for the grid and not for the cells.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid (0.48 um sites, rows of 9 x 0.42 um), which slows the router. These
# follow the cells, and the layer adjustment is 0.3.
export MAKE_TRACKS = $(SEQUENCER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# The tree is built behind the gate only. Left to find the clock itself, CTS also buffers clk ahead of the gate and
# adds delay buffers there to balance the gate's latch against the registers, and all of them run in power-down.
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 8 \
  -clk_nets gclk

# timing repair once the tree is built, with the SDC read again on it (SDC_FILE is unset by then)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# plain fillers only, because the kit's decap cells can break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
