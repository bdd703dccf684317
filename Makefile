PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
SIGNOFF ?= signoff
JOBS ?= 3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# the codes and the acquisition count live in the benches' parameter file, so the sequencer and the decks agree;
# the RTL has no defaults, so a build that misses one fails
SEQUENCE := benches/sequence.inc
CODE_622 := $(shell sed -n 's/.*code_622=\([0-9]*\).*/\1/p' $(SEQUENCE))
CODE_155 := $(shell sed -n 's/.*code_155=\([0-9]*\).*/\1/p' $(SEQUENCE))
N_ACQ := $(shell sed -n 's/.*n_acq=\([0-9]*\).*/\1/p' $(SEQUENCE))
$(if $(and $(CODE_622),$(CODE_155),$(N_ACQ)),,$(error $(SEQUENCE) must set code_622, code_155 and n_acq))

PARAMS := CODE_622=$(CODE_622) CODE_155=$(CODE_155) N_ACQ=$(N_ACQ)
TIMELINE := build/stimuli/timeline.inc
STIMULI := $(TIMELINE) build/stimuli/prbs7_622.inc build/stimuli/prbs7_155.inc \
	build/stimuli/quarter_622.inc build/stimuli/quarter_155.inc build/stimuli/ten_622.inc build/stimuli/ten_155.inc \
	build/stimuli/nominal_622.inc build/stimuli/nominal_155.inc

.PHONY: all rtl logic stimuli layout picture test eye signoff crossings preamble-level preamble-case clean \
	params flow sequencer-power

all: rtl stimuli layout

rtl: build/rtl/wake_sequencer.vvp build/rtl/sequencer_pair.vvp

stimuli: $(STIMULI)

# rewritten only when the parameters change, so a new code or count rebuilds the sequencer
build/rtl/params: params
	@mkdir -p $(@D)
	@echo '$(PARAMS)' | cmp -s - $@ || echo '$(PARAMS)' > $@

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv build/rtl/params
	$(IVERILOG) -g2012 -Wall -s wake_sequencer $(foreach p,$(PARAMS),-P wake_sequencer.$(p)) -o $@ rtl/wake_sequencer.sv

build/rtl/sequencer_pair.vvp: benches/sequencer_pair.sv rtl/wake_sequencer.sv build/rtl/params
	$(IVERILOG) -g2012 -Wall -s sequencer_pair $(foreach p,$(PARAMS),-P sequencer_pair.$(p)) -o $@ benches/sequencer_pair.sv rtl/wake_sequencer.sv

# the sequencer's testbench and reset test at three points: the parameters of the co-simulation, the largest codes
# with a longer count, and the shortest count, each with codes away from the cleared word
# Both are compiled on every run, so that a patched copy of the RTL is never judged on an older build. Every point
# must print its own failures and unknown_outputs lines, which the logic rows judge one by one.
LOGIC_POINTS := $(CODE_622)-$(CODE_155)-$(N_ACQ) 15-7-16 9-3-1
logic_values = $(subst -, ,$(1))
logic_params = CODE_622=$(word 1,$(logic_values)) CODE_155=$(word 2,$(logic_values)) N_ACQ=$(word 3,$(logic_values))

define logic_point
	@mkdir -p build/logic/$(1)
	@echo 'sequencer at CODE_622 $(word 1,$(logic_values)), CODE_155 $(word 2,$(logic_values)), N_ACQ $(word 3,$(logic_values))'
	$(IVERILOG) -g2012 -Wall -s wake_sequencer_tb $(foreach p,$(logic_params),-P wake_sequencer_tb.$(p)) -o build/logic/$(1)/wake_sequencer_tb.vvp benches/logic/wake_sequencer_tb.sv rtl/wake_sequencer.sv
	$(IVERILOG) -g2012 -Wall -s reset_tb $(foreach p,$(logic_params),-P reset_tb.$(p)) -o build/logic/$(1)/reset_tb.vvp benches/logic/reset_tb.sv rtl/wake_sequencer.sv
	$(VVP) -n build/logic/$(1)/wake_sequencer_tb.vvp > build/logic/$(1)/wake_sequencer_tb.log; status=$$?; cat build/logic/$(1)/wake_sequencer_tb.log; exit $$status
	@test "$$(grep -c '^failures = [0-9][0-9]*$$' build/logic/$(1)/wake_sequencer_tb.log)" = 1 || { echo 'wake_sequencer_tb at $(1) printed no single failures line'; exit 1; }
	$(VVP) -n build/logic/$(1)/reset_tb.vvp > build/logic/$(1)/reset_tb.log; status=$$?; cat build/logic/$(1)/reset_tb.log; exit $$status
	@test "$$(grep -c '^unknown_outputs = [0-9][0-9]*$$' build/logic/$(1)/reset_tb.log)" = 1 || { echo 'reset_tb at $(1) printed no single unknown_outputs line'; exit 1; }

endef

logic:
	$(foreach point,$(LOGIC_POINTS),$(call logic_point,$(point)))

# the benches' instants that follow from the acquisition count: clock length, data start, windows
$(TIMELINE): $(SEQUENCE) rxmeasure/timeline.py rxmeasure/__main__.py
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure timeline --sequence $(SEQUENCE) --include $@

# PRBS7 after the wake-up window, the photocurrent held at its mean before
build/stimuli/prbs7_622.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd6 --nodes ret6 pd6 --rate 622.08meg --bits 130 --start data_start --average 10u --peak-to-peak 20u --edge 100p

build/stimuli/prbs7_155.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd1 --nodes ret1 pd1 --rate 155.52meg --bits 130 --start data_start --average 10u --peak-to-peak 20u --edge 400p

# input range: a quarter and ten times the nominal PRBS7 level, 136 bits so that the judged 132 bits end
# inside the stimulus
build/stimuli/quarter_622.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd6 --nodes ret6 pd6 --rate 622.08meg --bits 136 --start data_start --average 2.5u --peak-to-peak 5u --edge 100p

build/stimuli/quarter_155.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd1 --nodes ret1 pd1 --rate 155.52meg --bits 136 --start data_start --average 2.5u --peak-to-peak 5u --edge 400p

build/stimuli/ten_622.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd6 --nodes ret6 pd6 --rate 622.08meg --bits 136 --start data_start --average 100u --peak-to-peak 200u --edge 100p

build/stimuli/ten_155.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd1 --nodes ret1 pd1 --rate 155.52meg --bits 136 --start data_start --average 100u --peak-to-peak 200u --edge 400p

# the nominal level beside each ten-times stimulus, on the other receiver of the pair and in the same mode, for the
# limiting ratio
build/stimuli/nominal_622.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd1 --nodes ret1 pd1 --rate 622.08meg --bits 136 --start data_start --average 10u --peak-to-peak 20u --edge 100p

build/stimuli/nominal_155.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd6 --nodes ret6 pd6 --rate 155.52meg --bits 136 --start data_start --average 10u --peak-to-peak 20u --edge 400p

layout: build/layout/tia.gds

build/layout/tia.gds: layout/tia.py
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLAYOUT_PYTHON) layout/tia.py $@

# regenerates the committed picture of the layout in the datasheet
picture: build/layout/tia.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/tia.gds doc/tia_layout.png

# port-rule stimuli: a 20 uA preamble until acq falls at tt, or PRBS7 from the 50% point of enable
build/stimuli/preamble_level_622.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd6 --nodes ret6 pd6 --rate 622.08meg --bits 4380 --start preamble_end --average 10u --peak-to-peak 20u --edge 100p --preamble 20u

build/stimuli/preamble_level_155.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd1 --nodes ret1 pd1 --rate 155.52meg --bits 1100 --start preamble_end --average 10u --peak-to-peak 20u --edge 400p --preamble 20u

build/stimuli/preamble_case_622.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd6 --nodes ret6 pd6 --rate 622.08meg --bits 1970 --start wake_enable_mid --average 10u --peak-to-peak 20u --edge 100p

build/stimuli/preamble_case_155.inc: rxmeasure/prbs.py rxmeasure/__main__.py $(TIMELINE)
	@mkdir -p $(@D)
	$(PYTHON) -m rxmeasure prbs --output $@ --source ipd1 --nodes ret1 pd1 --rate 155.52meg --bits 500 --start wake_enable_mid --average 10u --peak-to-peak 20u --edge 400p

# pytest comes from PyPI, so the test command works on a fresh machine
test: all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

# the main job: the PRBS eye at the typical corner in both modes
eye: all
	$(SIGNOFF) sim signoff/thrurx.toml rx_prbs --corner tt

# port-rule runs at tt, outside CI, 15 to 35 minutes each on one core
preamble-level: all build/stimuli/preamble_level_622.inc build/stimuli/preamble_level_155.inc
	$(SIGNOFF) sim runs/port_rules.toml preamble_level --corner tt --samples 0 -j 1 --out build/runs/preamble_level

preamble-case: all build/stimuli/preamble_case_622.inc build/stimuli/preamble_case_155.inc
	$(SIGNOFF) sim runs/port_rules.toml preamble_case --corner tt --samples 0 -j 1 --out build/runs/preamble_case

# the sequencer through the stock OpenROAD flow on two cores, about two minutes; the power include is held to it
flow:
	$(PARAMS) flow/run.sh

# rewrites the committed power include from a fresh flow run
sequencer-power:
	$(PARAMS) flow/run.sh --include benches/sequencer_power.inc

signoff: all
	$(SIGNOFF) run signoff/thrurx.toml

# every extreme crossing of the supply, temperature, process and passive ranges, and the rail skews, kept out of CI
# and of make test
crossings: all
	$(SIGNOFF) run runs/crossings.toml -j $(JOBS)

clean:
	rm -rf build
