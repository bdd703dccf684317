# thrurx

thrurx is a two-rate optical receiver front end in IHP SG13G2, built from the kit's 1.2 V MOS devices. It turns
photodiode current into limited differential data for an on-chip sampler at 622.08 Mb/s with the analog rail at
1.2 V, and at 155.52 Mb/s with the rail lowered to 0.9 V. A switched rhigh feedback array is re-set for each mode, so
the transimpedance stays above 60 dBohm while the power falls, and switched MIM banks narrow the band at the low rate
so the noise falls with it. A small SystemVerilog sequencer wakes the receiver from power-down between bursts.

```
                 vdda (1.2 V or 0.9 V)
 pd_in ─┬─► tia ── tia_out, tia_ref ──► limiting_amp ── la_p/la_n ──► output_buffer ──► out_p/out_n ──► sampler
        │    ▲ feedback array t1..t15     cap banks (mode), stage-2 outputs ───────┐
        │    └── correction pair ◄── offset_loop (integrator, fast while acq = 1) ◄┘
 ibias ─┴─► bias: tail line, mode legs, vdda-domain gates for power-down (en)
 clk, rst_n, enable, mode ──► wake_sequencer ──► en, acq, mode_q, therm ──► kit buffers on vddd ──► thrurx
```

| Block | Source |
|---|---|
| TIA: three common-source stages, feedback array of one fixed and fifteen switched rhigh segments, overload clamp on the input, half-current replica | spice/tia.sp |
| TIA layout: the kit's device cells placed and wired by script | layout/tia.py |
| offset loop: two-stage active-RC integrator on the limiter's stage-2 outputs with switched fast resistors, correction pair returned to vdda, 10 uA base current into pd_in | spice/offset_loop.sp |
| limiting amplifier: three stages, MIM banks on stages 1 and 2 | spice/limiting_amp.sp |
| output buffer: drives the sampler pair and sets its common mode | spice/output_buffer.sp |
| bias: tail line from the 10 uA reference, vdda-domain control gates | spice/bias.sp |
| top level with estimated wire loads | spice/thrurx.sp |
| wake sequencer, clock gated at its root | rtl/wake_sequencer.sv |
| feedback codes and acquisition count, for the benches and every build of the sequencer | benches/sequence.inc |
| the benches' instants that follow from the acquisition count (data start, windows, clock length) | rxmeasure/timeline.py |
| sequencer testbench and reset test at three parameter points (`make logic`) | benches/logic/ |
| sequencer through the kit's stock OpenROAD flow (`make flow`), its clock gate mapped cell for cell, and the reader of its reports | flow/, flowreport/ |
| Verilog-A model of the receiver and its fitting bench | model/ |
| measurements run by the benches (bandwidth, loop gain, settling, release kick and acquisition, eye, errors, output swing and common mode, recovery after release, noise, PRBS stimulus, the model's fits and noise source) | rxmeasure/ |

The datasheet is doc/datasheet.rst, the design notes doc/design_notes.rst, and the review table
doc/design_review.rst. doc/crossings.rst holds the figures at every other extreme crossing of the supply,
temperature, process and passive ranges and at the two rail skews, from a run outside CI.

## Results

The table below is copied from `build/signoff/thrurx/spec/table.md` of a whole `signoff run signoff/thrurx.toml` on
a clean clone under `.ci/run` (the whole of CI runs in under 30 minutes on 8 cores with an empty HOME), which ended with
SIGNOFF OPEN: every row that misses stands in signoff/pending. It covers the five corners tt, slow_cold (ss, wcs
passives, 0 C, supplies -5%), fast_hot (ff, bcs, 85 C, supplies +5%), slow_hot_bcs (ss, bcs, 85 C, supplies -5%) and
fast_cold_wcs (ff, wcs, 0 C, supplies +5%), with the mismatch rows over 20 fixed-seed samples at tt. The last column
is added here. Every row on transistors simulates the TIA as drawn by `layout/tia.py` and extracted (capacitance
only), with the offset loop, limiting amplifier, output buffer and bias from their schematics and the estimated wire
loads between blocks. signoff's status names the schematic because those four blocks are not drawn. The model rows
come from the Verilog-A model fitted at each corner to that receiver, the sequencer's bench rows from its RTL in
Icarus, and the flow rows from the routed sequencer (timed at the flow's own slow and fast corners, printed under
tt). `signoff run signoff/tia.toml` signs off the drawn TIA alone (DRC, LVS, extraction and zt_622 at the five
corners), and doc/tia_layout.png shows it. The bench of each row is the part of its figure before the dot, defined
in benches/receiver.toml or signoff/thrurx.toml. The rows after the model's and the sequencer's are the project's
own: the PRBS7 bench's data clear of acquisition, the TIA's second operating point out of reach up to 200 uA, the
input range at a quarter and ten times the nominal input, the offset loop's correction range, the correction
device's saturation margin, and 5 nA of margin on noise_155. The datasheet gives every row at each corner.

One row stands open in signoff/pending with its best figure and reason. The offset loop holds an average of 112 uA
or more at every corner in both modes but one: at slow_hot_bcs in the 155 Mb/s mode it holds 66.4 uA, not the
100 uA of ten times the input (correction_range_155). Every case at a quarter and at ten times the input still
decides without error there. Three attempts at a 100 uA correction are recorded in doc/attempts; the third is the
circuit in spice/offset_loop.sp.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| TIA transimpedance at 1 MHz, 622 Mb/s mode | at least 60 | 62.038 | dBohm | slow_hot_bcs | 62.038 | 69.023 | met on the schematic | extracted TIA |
| TIA transimpedance at 1 MHz, 155 Mb/s mode | at least 60 | 61.274 | dBohm | slow_hot_bcs | 61.274 | 70.155 | met on the schematic | extracted TIA |
| transimpedance difference between the modes | at most 2 | 1.1326 | dB | fast_cold_wcs | 0.0913 | 1.1326 | met on the schematic | extracted TIA |
| -3 dB bandwidth, 622 Mb/s mode | at least 430 | 508.92 | MHz | slow_cold | 508.92 | 671.3 | met on the schematic | extracted TIA |
| -3 dB bandwidth, 155 Mb/s mode | at least 90, at most 160 | 91.313 | MHz | slow_cold | 91.313 | 151.37 | met on the schematic | extracted TIA |
| high-pass corner after release, 622 Mb/s mode | at most 100 | 59.757 | kHz | fast_cold_wcs | 31.459 | 59.757 | met on the schematic | extracted TIA |
| high-pass corner after release, 155 Mb/s mode | at most 100 | 34.383 | kHz | fast_cold_wcs | 11.687 | 34.383 | met on the schematic | extracted TIA |
| input-referred noise, 155 Mb/s mode | at most 100 | 84.011 | nA | tt | 84.011 | 84.011 | met on the schematic | extracted TIA |
| input-referred noise, 622 Mb/s mode | at most 250 | 181.09 | nA | tt | 181.09 | 181.09 | met on the schematic (stretch) | extracted TIA |
| wake-up from enable, 622 Mb/s mode | at most 200 | 106.83 | ns | slow_cold | 80.493 | 106.83 | met on the schematic | extracted TIA |
| wake-up from enable, 155 Mb/s mode | at most 200 | 116.72 | ns | slow_cold | 64.924 | 116.72 | met on the schematic | extracted TIA |
| wake-up from enable over mismatch, 622 Mb/s mode | at most 200 | 98.101 | ns | tt sample 11 | 72.969 | 98.101 | met on the schematic | extracted TIA |
| wake-up from enable over mismatch, 155 Mb/s mode | at most 200 | 124.58 | ns | tt sample 18 | 89.061 | 124.58 | met on the schematic | extracted TIA |
| power from both rails, 622 Mb/s mode | at most 14 | 7.3894 | mW | tt | 7.3894 | 7.3894 | met on the schematic | extracted TIA |
| power from both rails, 155 Mb/s mode | at most 5.5 | 3.2012 | mW | tt | 3.2012 | 3.2012 | met on the schematic | extracted TIA |
| power-down current from both rails, 622 Mb/s supplies | at most 10 | 4.1795 | uA | fast_hot | 4.1795 | 4.1795 | met on the schematic | extracted TIA |
| power-down current from both rails, 155 Mb/s supplies | at most 10 | 3.5374 | uA | fast_hot | 3.5374 | 3.5374 | met on the schematic | extracted TIA |
| horizontal eye of a PRBS7 record, 622 Mb/s mode | at least 0.7 | 0.98916 | UI | tt | 0.98916 | 0.98916 | met on the schematic | extracted TIA |
| horizontal eye of a PRBS7 record, 155 Mb/s mode | at least 0.7 | 0.98687 | UI | tt | 0.98687 | 0.98687 | met on the schematic | extracted TIA |
| bit errors over a PRBS7 record, 622 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| bit errors over a PRBS7 record, 155 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| TIA loop phase margin, 622 Mb/s mode | at least 45 | 57.114 | deg | fast_cold_wcs | 57.114 | 72.461 | met on the schematic | extracted TIA |
| TIA loop phase margin, 155 Mb/s mode | at least 45 | 83.918 | deg | fast_cold_wcs | 83.918 | 112.71 | met on the schematic | extracted TIA |
| replica TIA loop phase margin, 622 Mb/s mode | at least 45 | 56.974 | deg | fast_hot | 56.974 | 74.93 | met on the schematic | extracted TIA |
| replica TIA loop phase margin, 155 Mb/s mode | at least 45 | 79.704 | deg | fast_hot | 79.704 | 105.33 | met on the schematic | extracted TIA |
| offset loop phase margin in acquisition, 622 Mb/s mode | at least 45 | 65.151 | deg | fast_cold_wcs | 65.151 | 81.324 | met on the schematic | extracted TIA |
| offset loop phase margin in acquisition, 155 Mb/s mode | at least 45 | 60.678 | deg | fast_cold_wcs | 60.678 | 89.928 | met on the schematic | extracted TIA |
| offset loop phase margin after release, 622 Mb/s mode | at least 45 | 74.23 | deg | fast_cold_wcs | 74.23 | 86.534 | met on the schematic | extracted TIA |
| offset loop phase margin after release, 155 Mb/s mode | at least 45 | 81.578 | deg | fast_cold_wcs | 81.578 | 89.204 | met on the schematic | extracted TIA |
| settling after a supply ramp with enable high, 622 Mb/s mode | at most 1000 | 94.269 | ns | slow_cold | 70.972 | 94.269 | met on the schematic | extracted TIA |
| settling after a supply ramp with enable high, 155 Mb/s mode | at most 1000 | 109.4 | ns | slow_cold | 54.222 | 109.4 | met on the schematic | extracted TIA |
| model against the extracted 622 Mb/s bandwidth | at most 10 | 2.5698 | % | fast_cold_wcs | 0.29286 | 2.5698 | met on the schematic | model fitted to the extracted TIA |
| horizontal eye of the model over a long PRBS7 record, 622 Mb/s mode | at least 0.75 | 0.9705 | UI | tt | 0.9705 | 0.9705 | met on the schematic (stretch) | model fitted to the extracted TIA |
| self-checking sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| sequencer outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer |
| setup slack at the slow corner, 5% derate | at least 0 | 5.213 | ns | tt | 5.213 | 5.213 | met | routed sequencer |
| hold slack at the slow corner, 5% derate | at least 0 | 0.376 | ns | tt | 0.376 | 0.376 | met | routed sequencer |
| setup slack at the fast corner, 5% derate | at least 0 | 5.806 | ns | tt | 5.806 | 5.806 | met | routed sequencer |
| hold slack at the fast corner, 5% derate | at least 0 | 0.129 | ns | tt | 0.129 | 0.129 | met | routed sequencer |
| start of the PRBS7 record after the fall of acq, 622 Mb/s bench | at least 50 | 98.533 | ns | slow_hot_bcs | 98.533 | 98.55 | met on the schematic | extracted TIA |
| start of the PRBS7 record after the fall of acq, 155 Mb/s bench | at least 50 | 98.533 | ns | slow_hot_bcs | 98.533 | 98.55 | met on the schematic | extracted TIA |
| bit errors over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 622 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 622 Mb/s mode | at least 0.7 | 0.96101 | UI | slow_cold | 0.96101 | 0.99525 | met on the schematic | extracted TIA |
| bit errors over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 155 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 155 Mb/s mode | at least 0.7 | 0.85832 | UI | slow_hot_bcs | 0.85832 | 0.9904 | met on the schematic | extracted TIA |
| bit errors over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 622 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 622 Mb/s mode | at least 0.6 | 0.85646 | UI | fast_cold_wcs | 0.85646 | 0.95488 | met on the schematic | extracted TIA |
| bit errors over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 155 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 155 Mb/s mode | at least 0.6 | 0.80655 | UI | slow_cold | 0.80655 | 0.9642 | met on the schematic | extracted TIA |
| least photocurrent with a second TIA operating point, 622 Mb/s mode | at least 200 | 1252.5 | uA | slow_cold | 1252.5 | 2835.6 | met on the schematic | extracted TIA |
| least photocurrent with a second TIA operating point, 155 Mb/s mode | at least 200 | 403.93 | uA | slow_cold | 403.93 | 1288.2 | met on the schematic | extracted TIA |
| top of the average photocurrent that the offset loop holds, 622 Mb/s mode | at least 100 | 119.86 | uA | slow_hot_bcs | 119.86 | 167.93 | met on the schematic | extracted TIA |
| top of the average photocurrent that the offset loop holds, 155 Mb/s mode | at least 100 | 66.404 | uA | slow_hot_bcs | 66.404 | 156.71 | missed on the schematic | extracted TIA |
| saturation margin of the main correction device at the nominal input, 622 Mb/s mode | at least 50 | 200.74 | mV | fast_cold_wcs | 200.74 | 310.22 | met on the schematic | extracted TIA |
| saturation margin of the main correction device at the nominal input, 155 Mb/s mode | at least 50 | 166.32 | mV | fast_cold_wcs | 166.32 | 276.4 | met on the schematic | extracted TIA |
| input-referred noise, 155 Mb/s mode, with the project's margin | at most 95 | 84.011 | nA | tt | 84.011 | 84.011 | met on the schematic | extracted TIA |

## Use

On a fresh machine of this kind, from the project's root:

```
make eye               # the main job: PRBS7 eye and bit errors at tt in both modes
make test              # builds everything and runs the tests; .ci/run calls it, then signs off
make layout            # the TIA's GDS, build/layout/tia.gds
make crossings JOBS=8  # the shortest benches at the other twelve extreme crossings and both rail skews, outside CI
make logic             # the sequencer's testbench and reset test in Icarus, at three parameter points
make flow              # the sequencer through the stock OpenROAD flow, about two minutes on two cores
make sequencer-power   # rewrites benches/sequencer_power.inc from a fresh flow run
```

Two runs of the port rules at tt are make targets outside CI, each on one core for 40 to 90 minutes. Their
configuration is runs/port_rules.toml, and their results are in the datasheet.

```
make preamble-level   # photocurrent held at the one level until acq falls, then PRBS7
make preamble-case    # PRBS7 from enable on
```

`make eye` prints `eye_622_ui`, `eye_155_ui`, `errors_622` and `errors_155` with the rest of the run's figures.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help` is its manual).
`signoff run signoff/thrurx.toml` judges every row of the specification over the corners and the mismatch run.
Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending. The benches also need ngspice 45 with its d_cosim Icarus bridge, Icarus Verilog, OpenVAF for the
model, Yosys, OpenROAD and KLayout with OpenROAD-flow-scripts under `$FLOW_HOME` for the flow, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, and pytest, which `make test` installs. The datasheet's curves are
drawn by doc/plots.py, which needs matplotlib and is not part of CI. The layout script needs the
KLayout Python module, which `$PYTHON_EXE` has on this machine.
