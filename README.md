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
| limiting amplifier: three stages, MIM banks on stages 1 and 2, loads and tails switched with the mode | spice/limiting_amp.sp |
| output buffer: drives the sampler pair and sets its common mode, load and tail switched with the mode | spice/output_buffer.sp |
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

The table below is copied from `build/signoff/thrurx/spec/table.md` of a whole `signoff run signoff/thrurx.toml` on a
clean clone under `.ci/run` (the whole of CI runs in under 30 minutes on 8 cores with an empty HOME), which ended
with SIGNOFF PASS. It covers the five corners tt, slow_cold (ss, wcs passives, 0 C, supplies -5%), fast_hot (ff, bcs,
85 C, supplies +5%), slow_hot_bcs (ss, bcs, 85 C, supplies -5%) and fast_cold_wcs (ff, wcs, 0 C, supplies +5%), with
the mismatch rows over 20 fixed-seed samples at tt. The last column is added here. Every row on transistors simulates
the TIA as drawn by `layout/tia.py` and extracted (capacitance only), with the offset loop, limiting amplifier,
output buffer and bias from their schematics and the estimated wire loads between blocks. signoff's status names the
schematic because those four blocks are not drawn. The model rows come from the Verilog-A model fitted at each corner
to that receiver, the sequencer's bench rows from its RTL in Icarus, and the flow rows from the routed sequencer
(timed at the flow's own slow and fast corners, printed under tt). `signoff run signoff/tia.toml` signs off the drawn
TIA alone (DRC, LVS, extraction and zt_622 at the five corners), and doc/tia_layout.png shows it. The bench of each
row is the part of its figure before the dot, defined in benches/receiver.toml or signoff/thrurx.toml. The rows after
the model's and the sequencer's are the project's own: the PRBS7 bench's data clear of acquisition, the TIA's second
operating point out of reach up to 200 uA, the input range at a quarter and ten times the nominal input, the output's
limiting (its settled level at the nominal input against that at ten times it), the offset loop's correction range,
the correction device's saturation margin, and 5 nA of margin on noise_155. The datasheet gives every row at each
corner.

No row stands open in signoff/pending. The input-range rows are run without mismatch. Over 30 fixed-seed mismatch
samples at slow_hot_bcs in the 155 Mb/s mode, a run outside CI, a quarter of the input leaves the output without a
zero crossing in 4 samples, because the offset loop's input leaves the stage-2 outputs up to 35 mV off (datasheet,
Input range). No row holds that case.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| TIA transimpedance at 1 MHz, 622 Mb/s mode | at least 60 | 62.038 | dBohm | slow_hot_bcs | 62.038 | 69.023 | met on the schematic | extracted TIA |
| TIA transimpedance at 1 MHz, 155 Mb/s mode | at least 60 | 61.274 | dBohm | slow_hot_bcs | 61.274 | 70.155 | met on the schematic | extracted TIA |
| transimpedance difference between the modes | at most 2 | 1.1326 | dB | fast_cold_wcs | 0.0913 | 1.1326 | met on the schematic | extracted TIA |
| -3 dB bandwidth, 622 Mb/s mode | at least 430 | 475.74 | MHz | slow_cold | 475.74 | 624.65 | met on the schematic | extracted TIA |
| -3 dB bandwidth, 155 Mb/s mode | at least 90, at most 160 | 96.09 | MHz | slow_cold | 96.09 | 144.63 | met on the schematic | extracted TIA |
| high-pass corner after release, 622 Mb/s mode | at most 100 | 59.153 | kHz | fast_cold_wcs | 33.095 | 59.153 | met on the schematic | extracted TIA |
| high-pass corner after release, 155 Mb/s mode | at most 100 | 51.687 | kHz | fast_cold_wcs | 18.992 | 51.687 | met on the schematic | extracted TIA |
| input-referred noise, 155 Mb/s mode | at most 100 | 81.035 | nA | tt | 81.035 | 81.035 | met on the schematic | extracted TIA |
| input-referred noise, 622 Mb/s mode | at most 250 | 174.06 | nA | tt | 174.06 | 174.06 | met on the schematic (stretch) | extracted TIA |
| wake-up from enable, 622 Mb/s mode | at most 200 | 106.67 | ns | slow_cold | 80.084 | 106.67 | met on the schematic | extracted TIA |
| wake-up from enable, 155 Mb/s mode | at most 200 | 103.82 | ns | fast_cold_wcs | 63.765 | 103.82 | met on the schematic | extracted TIA |
| wake-up from enable over mismatch, 622 Mb/s mode | at most 200 | 105.51 | ns | tt sample 5 | 76.431 | 105.51 | met on the schematic | extracted TIA |
| wake-up from enable over mismatch, 155 Mb/s mode | at most 200 | 102.17 | ns | tt sample 11 | 80.095 | 102.17 | met on the schematic | extracted TIA |
| power from both rails, 622 Mb/s mode | at most 14 | 7.3873 | mW | tt | 7.3873 | 7.3873 | met on the schematic | extracted TIA |
| power from both rails, 155 Mb/s mode | at most 5.5 | 2.6734 | mW | tt | 2.6734 | 2.6734 | met on the schematic | extracted TIA |
| power-down current from both rails, 622 Mb/s supplies | at most 10 | 4.2668 | uA | fast_hot | 4.2668 | 4.2668 | met on the schematic | extracted TIA |
| power-down current from both rails, 155 Mb/s supplies | at most 10 | 3.6119 | uA | fast_hot | 3.6119 | 3.6119 | met on the schematic | extracted TIA |
| horizontal eye of a PRBS7 record, 622 Mb/s mode | at least 0.7 | 0.98953 | UI | tt | 0.98953 | 0.98953 | met on the schematic | extracted TIA |
| horizontal eye of a PRBS7 record, 155 Mb/s mode | at least 0.7 | 0.98827 | UI | tt | 0.98827 | 0.98827 | met on the schematic | extracted TIA |
| bit errors over a PRBS7 record, 622 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| bit errors over a PRBS7 record, 155 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| TIA loop phase margin, 622 Mb/s mode | at least 45 | 57.116 | deg | fast_cold_wcs | 57.116 | 72.469 | met on the schematic | extracted TIA |
| TIA loop phase margin, 155 Mb/s mode | at least 45 | 84.036 | deg | fast_cold_wcs | 84.036 | 112.58 | met on the schematic | extracted TIA |
| replica TIA loop phase margin, 622 Mb/s mode | at least 45 | 57.035 | deg | fast_hot | 57.035 | 74.945 | met on the schematic | extracted TIA |
| replica TIA loop phase margin, 155 Mb/s mode | at least 45 | 79.935 | deg | fast_hot | 79.935 | 105.14 | met on the schematic | extracted TIA |
| offset loop phase margin in acquisition, 622 Mb/s mode | at least 45 | 65.49 | deg | fast_cold_wcs | 65.49 | 80.786 | met on the schematic | extracted TIA |
| offset loop phase margin in acquisition, 155 Mb/s mode | at least 45 | 53.916 | deg | fast_cold_wcs | 53.916 | 86.83 | met on the schematic | extracted TIA |
| offset loop phase margin after release, 622 Mb/s mode | at least 45 | 74.422 | deg | fast_cold_wcs | 74.422 | 86.34 | met on the schematic | extracted TIA |
| offset loop phase margin after release, 155 Mb/s mode | at least 45 | 76.575 | deg | fast_cold_wcs | 76.575 | 88.193 | met on the schematic | extracted TIA |
| settling after a supply ramp with enable high, 622 Mb/s mode | at most 1000 | 94.081 | ns | slow_cold | 70.635 | 94.081 | met on the schematic | extracted TIA |
| settling after a supply ramp with enable high, 155 Mb/s mode | at most 1000 | 91.307 | ns | fast_cold_wcs | 50.554 | 91.307 | met on the schematic | extracted TIA |
| model against the extracted 622 Mb/s bandwidth | at most 10 | 2.572 | % | slow_hot_bcs | 0.35469 | 2.572 | met on the schematic | model fitted to the extracted TIA |
| horizontal eye of the model over a long PRBS7 record, 622 Mb/s mode | at least 0.75 | 0.97039 | UI | tt | 0.97039 | 0.97039 | met on the schematic (stretch) | model fitted to the extracted TIA |
| self-checking sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| sequencer outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer |
| setup slack at the slow corner, 5% derate | at least 0 | 5.213 | ns | tt | 5.213 | 5.213 | met | routed sequencer |
| hold slack at the slow corner, 5% derate | at least 0 | 0.376 | ns | tt | 0.376 | 0.376 | met | routed sequencer |
| setup slack at the fast corner, 5% derate | at least 0 | 5.806 | ns | tt | 5.806 | 5.806 | met | routed sequencer |
| hold slack at the fast corner, 5% derate | at least 0 | 0.129 | ns | tt | 0.129 | 0.129 | met | routed sequencer |
| start of the PRBS7 record after the fall of acq, 622 Mb/s bench | at least 50 | 98.525 | ns | slow_hot_bcs | 98.525 | 98.564 | met on the schematic | extracted TIA |
| start of the PRBS7 record after the fall of acq, 155 Mb/s bench | at least 50 | 98.526 | ns | slow_hot_bcs | 98.526 | 98.564 | met on the schematic | extracted TIA |
| bit errors over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 622 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 622 Mb/s mode | at least 0.6 | 0.85579 | UI | fast_cold_wcs | 0.85579 | 0.95205 | met on the schematic | extracted TIA |
| bit errors over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 155 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at ten times the nominal input (200 uA pp on 100 uA), 155 Mb/s mode | at least 0.6 | 0.84163 | UI | slow_cold | 0.84163 | 0.99093 | met on the schematic | extracted TIA |
| settled output level at the nominal input (20 uA pp on 10 uA) over that at ten times it, worse polarity, 622 Mb/s mode | at least 0.89 | 0.94029 |  | slow_hot_bcs | 0.94029 | 0.99391 | met on the schematic | extracted TIA |
| settled output level at the nominal input (20 uA pp on 10 uA) over that at ten times it, worse polarity, 155 Mb/s mode | at least 0.89 | 0.95385 |  | slow_hot_bcs | 0.95385 | 0.99841 | met on the schematic | extracted TIA |
| bit errors over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 622 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 622 Mb/s mode | at least 0.7 | 0.96187 | UI | slow_cold | 0.96187 | 0.99369 | met on the schematic | extracted TIA |
| bit errors over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 155 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| horizontal eye over 132 bits of PRBS7 at a quarter of the nominal input (5 uA pp on 2.5 uA), 155 Mb/s mode | at least 0.7 | 0.89995 | UI | slow_hot_bcs | 0.89995 | 0.99103 | met on the schematic | extracted TIA |
| least photocurrent with a second TIA operating point, 622 Mb/s mode | at least 200 | 1252.5 | uA | slow_cold | 1252.5 | 2835.6 | met on the schematic | extracted TIA |
| least photocurrent with a second TIA operating point, 155 Mb/s mode | at least 200 | 403.93 | uA | slow_cold | 403.93 | 1288.2 | met on the schematic | extracted TIA |
| top of the average photocurrent that the offset loop holds, 622 Mb/s mode | at least 100 | 120.36 | uA | slow_hot_bcs | 120.36 | 168.33 | met on the schematic | extracted TIA |
| top of the average photocurrent that the offset loop holds, 155 Mb/s mode | at least 100 | 102.32 | uA | slow_hot_bcs | 102.32 | 162.46 | met on the schematic | extracted TIA |
| saturation margin of the main correction device at the nominal input, 622 Mb/s mode | at least 50 | 200.66 | mV | fast_cold_wcs | 200.66 | 310.35 | met on the schematic | extracted TIA |
| saturation margin of the main correction device at the nominal input, 155 Mb/s mode | at least 50 | 166.3 | mV | fast_cold_wcs | 166.3 | 276.46 | met on the schematic | extracted TIA |
| input-referred noise, 155 Mb/s mode, with the project's margin | at most 95 | 81.035 | nA | tt | 81.035 | 81.035 | met on the schematic | extracted TIA |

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
