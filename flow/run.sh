#!/usr/bin/env bash
# run from the project's root by make flow, or by make sequencer-power with --include FILE
set -euo pipefail

: "${CODE_622:?}" "${CODE_155:?}" "${N_ACQ:?}" "${FLOW_HOME:?}"
mode=--compare
include=benches/sequencer_power.inc
if [ "${1:-}" = --include ]; then
  mode=--write
  include=${2:?}
fi

root=$(pwd)
work=$root/build/flow
check=$work/check
platform=$FLOW_HOME/platforms/ihp-sg13g2
export FLOW_RESULTS=$work/results/ihp-sg13g2/wake_sequencer/base
export PLATFORM_DIR=$platform
export CHECK_DIR=$check
export SEQUENCER_SDC=$root/flow/wake_sequencer.sdc

# each step logs to its own file, and a failed one shows its tail
step() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "flow: step failed, see ${log#"$root"/}" >&2
    exit 1
  fi
}

# a clean run every time, so a changed parameter or RTL can't meet a stale step
rm -rf "$work"
mkdir -p "$check"
step "$work/flow.log" make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME=. \
  NUM_CORES=2 finish

# The deck's density rules are global ones that the chip's fill meets, and a bare block breaks all of them, so
# they are switched off here.
step "$check/drc.log" klayout -zz -rd in_gds="$FLOW_RESULTS/6_final.gds" -rd report_file="$check/drc.lyrdb" \
  -rd densityRules=false -rd threads=1 -r "$platform/drc/sg13g2_maximal.lydrc"

openroad=(openroad -no_init -no_splash -threads 1 -exit)
CORNER=slow CORNER_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  step "$check/timing_slow.log" "${openroad[@]}" "$root/flow/timing.tcl"
CORNER=fast CORNER_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  step "$check/timing_fast.log" "${openroad[@]}" "$root/flow/timing.tcl"

# Awake on the typical library, as the receiver's power rows. The power-down rows are at fast_hot (ff, 85 C), for
# which the kit has no library, so power-down is reported on both its slow (125 C) and fast (-40 C) libraries and
# flowreport takes the larger Total. Power-down with the clock running is reported on the typical library too.
power() {
  POWER_STATE=$1 POWER_LIB=$platform/lib/sg13g2_stdcell_$2.lib POWER_REPORT=$check/power_$1_$3.txt \
    step "$check/power_$1_$3.log" "${openroad[@]}" "$root/flow/power.tcl"
}
power awake typ_1p20V_25C typ
for state in powerdown_clock_running powerdown_clock_stopped; do
  power $state slow_1p08V_125C slow
  power $state fast_1p32V_m40C fast
done
power powerdown_clock_running typ_1p20V_25C typ

python3 -m flowreport --work "$work" "$mode" "$include"
