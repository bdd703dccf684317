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
| offset loop: active-RC integrator on the limiter's stage-2 outputs with switched fast resistors, correction pair against the replica | spice/offset_loop.sp |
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
a clean clone under `.ci/run` (22 minutes for the whole of CI on 8 cores with an empty HOME), which ended with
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

Five rows stand open in signoff/pending with their best figures and reasons. The offset loop corrects an average of
30 uA, not the 100 uA of ten times the input (correction_range_622 and _155), and at a quarter of the input the
threshold stays off at fast_hot and slow_hot_bcs (errors_quarter_622, eye_quarter_622 and eye_quarter_155). Two
attempts at a 100 uA correction are recorded in doc/attempts.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| TIA transimpedance at 1 MHz, 622 Mb/s mode | at least 60 | 62.038 | dBohm | slow_hot_bcs | 62.038 | 69.023 | met on the schematic | extracted TIA |
| TIA transimpedance at 1 MHz, 155 Mb/s mode | at least 60 | 61.274 | dBohm | slow_hot_bcs | 61.274 | 70.155 | met on the schematic | extracted TIA |
| transimpedance difference between the modes | at most 2 | 1.1326 | dB | fast_cold_wcs | 0.0913 | 1.1326 | met on the schematic | extracted TIA |
| -3 dB bandwidth, 622 Mb/s mode | at least 430 | 517.01 | MHz | slow_cold | 517.01 | 707.33 | met on the schematic | extracted TIA |
| -3 dB bandwidth, 155 Mb/s mode | at least 90, at most 160 | 92.151 | MHz | slow_cold | 92.151 | 157.44 | met on the schematic | extracted TIA |
| high-pass corner after release, 622 Mb/s mode | at most 100 | 23.579 | kHz | fast_cold_wcs | 14.354 | 23.579 | met on the schematic | extracted TIA |
| high-pass corner after release, 155 Mb/s mode | at most 100 | 12.582 | kHz | fast_cold_wcs | 5.0511 | 12.582 | met on the schematic | extracted TIA |
| input-referred noise, 155 Mb/s mode | at most 100 | 81.787 | nA | tt | 81.787 | 81.787 | met on the schematic | extracted TIA |
| input-referred noise, 622 Mb/s mode | at most 250 | 178.23 | nA | tt | 178.23 | 178.23 | met on the schematic (stretch) | extracted TIA |
| wake-up from enable, 622 Mb/s mode | at most 200 | 57.979 | ns | slow_cold | 47.761 | 57.979 | met on the schematic | extracted TIA |
| wake-up from enable, 155 Mb/s mode | at most 200 | 73.411 | ns | slow_hot_bcs | 54.871 | 73.411 | met on the schematic | extracted TIA |
| wake-up from enable over mismatch, 622 Mb/s mode | at most 200 | 56.267 | ns | tt sample 8 | 50.654 | 56.267 | met on the schematic | extracted TIA |
| wake-up from enable over mismatch, 155 Mb/s mode | at most 200 | 64.01 | ns | tt sample 18 | 60.111 | 64.01 | met on the schematic | extracted TIA |
| power from both rails, 622 Mb/s mode | at most 14 | 7.2634 | mW | tt | 7.2634 | 7.2634 | met on the schematic | extracted TIA |
| power from both rails, 155 Mb/s mode | at most 5.5 | 3.0423 | mW | tt | 3.0423 | 3.0423 | met on the schematic | extracted TIA |
| power-down current from both rails, 622 Mb/s supplies | at most 10 | 1.7683 | uA | fast_hot | 1.7683 | 1.7683 | met on the schematic | extracted TIA |
| power-down current from both rails, 155 Mb/s supplies | at most 10 | 1.4099 | uA | fast_hot | 1.4099 | 1.4099 | met on the schematic | extracted TIA |
| horizontal eye of a PRBS7 record, 622 Mb/s mode | at least 0.7 | 0.99074 | UI | tt | 0.99074 | 0.99074 | met on the schematic | extracted TIA |
| horizontal eye of a PRBS7 record, 155 Mb/s mode | at least 0.7 | 0.9805 | UI | tt | 0.9805 | 0.9805 | met on the schematic | extracted TIA |
| bit errors over a PRBS7 record, 622 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| bit errors over a PRBS7 record, 155 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| TIA loop phase margin, 622 Mb/s mode | at least 45 | 57.114 | deg | fast_cold_wcs | 57.114 | 72.461 | met on the schematic | extracted TIA |
| TIA loop phase margin, 155 Mb/s mode | at least 45 | 83.918 | deg | fast_cold_wcs | 83.918 | 112.71 | met on the schematic | extracted TIA |
| replica TIA loop phase margin, 622 Mb/s mode | at least 45 | 56.974 | deg | fast_hot | 56.974 | 74.93 | met on the schematic | extracted TIA |
| replica TIA loop phase margin, 155 Mb/s mode | at least 45 | 79.704 | deg | fast_hot | 79.704 | 105.33 | met on the schematic | extracted TIA |
| offset loop phase margin in acquisition, 622 Mb/s mode | at least 45 | 64.385 | deg | fast_cold_wcs | 64.385 | 81.238 | met on the schematic | extracted TIA |
| offset loop phase margin in acquisition, 155 Mb/s mode | at least 45 | 63.754 | deg | fast_cold_wcs | 63.754 | 98.439 | met on the schematic | extracted TIA |
| offset loop phase margin after release, 622 Mb/s mode | at least 45 | 85.347 | deg | fast_cold_wcs | 85.347 | 100.84 | met on the schematic | extracted TIA |
| offset loop phase margin after release, 155 Mb/s mode | at least 45 | 89.042 | deg | fast_cold_wcs | 89.042 | 105.28 | met on the schematic | extracted TIA |
| settling after a supply ramp with enable high, 622 Mb/s mode | at most 1000 | 47.835 | ns | slow_cold | 37.165 | 47.835 | met on the schematic | extracted TIA |
| settling after a supply ramp with enable high, 155 Mb/s mode | at most 1000 | 65.209 | ns | slow_hot_bcs | 45.288 | 65.209 | met on the schematic | extracted TIA |
| model against the extracted 622 Mb/s bandwidth | at most 10 | 4.2786 | % | slow_cold | 1.0198 | 4.2786 | met on the schematic | model fitted to the extracted TIA |
| horizontal eye of the model over a long PRBS7 record, 622 Mb/s mode | at least 0.75 | 0.97101 | UI | tt | 0.97101 | 0.97101 | met on the schematic (stretch) | model fitted to the extracted TIA |
| self-checking sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| sequencer outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer |
| setup slack at the slow corner, 5% derate | at least 0 | 5.213 | ns | tt | 5.213 | 5.213 | met | routed sequencer |
| hold slack at the slow corner, 5% derate | at least 0 | 0.376 | ns | tt | 0.376 | 0.376 | met | routed sequencer |
| setup slack at the fast corner, 5% derate | at least 0 | 5.806 | ns | tt | 5.806 | 5.806 | met | routed sequencer |
| hold slack at the fast corner, 5% derate | at least 0 | 0.129 | ns | tt | 0.129 | 0.129 | met | routed sequencer |
| start of the PRBS7 record after the fall of acq, 622 Mb/s bench | at least 50 | 98.517 | ns | slow_hot_bcs | 98.517 | 98.56 | met on the schematic | extracted TIA |
| start of the PRBS7 record after the fall of acq, 155 Mb/s bench | at least 50 | 98.518 | ns | slow_hot_bcs | 98.518 | 98.561 | met on the schematic | extracted TIA |
| bit errors over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 622 Mb/s mode | at most 0 |  |  |  |  |  | not measured | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 622 Mb/s mode | at least 0.7 |  | UI |  |  |  | not measured | extracted TIA |
| bit errors over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 155 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 155 Mb/s mode | at least 0.7 | 0.53139 | UI | fast_hot | 0.53139 | 0.91612 | missed on the schematic | extracted TIA |
| bit errors over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 622 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 622 Mb/s mode | at least 0.6 | 0.64821 | UI | fast_cold_wcs | 0.64821 | 0.76703 | met on the schematic | extracted TIA |
| bit errors over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 155 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 155 Mb/s mode | at least 0.6 | 0.82055 | UI | slow_hot_bcs | 0.82055 | 0.959 | met on the schematic | extracted TIA |
| least photocurrent with a second TIA operating point, 622 Mb/s mode | at least 200 | 1252.5 | uA | slow_cold | 1252.5 | 2835.6 | met on the schematic | extracted TIA |
| least photocurrent with a second TIA operating point, 155 Mb/s mode | at least 200 | 403.93 | uA | slow_cold | 403.93 | 1288.2 | met on the schematic | extracted TIA |
| top of the average photocurrent that the offset loop holds, 622 Mb/s mode | at least 100 | 13.17 | uA | fast_hot | 13.17 | 27.9 | missed on the schematic | extracted TIA |
| top of the average photocurrent that the offset loop holds, 155 Mb/s mode | at least 100 | 13.662 | uA | slow_hot_bcs | 13.662 | 21.513 | missed on the schematic | extracted TIA |
| saturation margin of the main correction device at the nominal input, 622 Mb/s mode | at least 50 | 91.613 | mV | fast_hot | 91.613 | 222.74 | met on the schematic | extracted TIA |
| saturation margin of the main correction device at the nominal input, 155 Mb/s mode | at least 50 | 92.93 | mV | fast_hot | 92.93 | 245.48 | met on the schematic | extracted TIA |
| input-referred noise, 155 Mb/s mode, with the project's margin | at most 95 | 81.787 | nA | tt | 81.787 | 81.787 | met on the schematic | extracted TIA |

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
