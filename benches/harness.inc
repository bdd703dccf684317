* receiver harness: sources from the link controller, sequencer, both receivers and their fixtures
* The deck includes the timeline, sets vdd, reset_release, enable_start, enable_ramp and clock_cycles, drives the
* rails vddd6, vddd1, vdda6 and vdda1, and places the photocurrents ipd6 (ret6 to pd6) and ipd1 (ret1 to pd1).
.include harness_sources.inc
.include receiver_622.inc
.include receiver_155.inc
