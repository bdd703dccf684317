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
| TIA: three common-source stages, feedback array of one fixed and fifteen switched rhigh segments, half-current replica | spice/tia.sp |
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

The table below is copied from `build/signoff/thrurx/spec/table.md` of a whole `signoff run
signoff/thrurx.toml` on a clean clone under `.ci/run` (17 minutes for the whole of CI on 8 cores with an empty
HOME), which ended with SIGNOFF PASS. It covers the five corners tt, slow_cold (ss, wcs passives, 0 C, supplies -5%), fast_hot (ff, bcs,
85 C, supplies +5%), slow_hot_bcs (ss, bcs, 85 C, supplies -5%) and fast_cold_wcs (ff, wcs, 0 C, supplies +5%), with
the mismatch rows over 20 fixed-seed samples at tt. The last column is added here. Every row on transistors
simulates the TIA as drawn by `layout/tia.py` and extracted (capacitance only), with the offset loop, limiting
amplifier, output buffer and bias from their schematics and the estimated wire loads between blocks. signoff's
status names the schematic because those four blocks are not drawn. The model rows come from the Verilog-A model
fitted at each corner to that receiver, the sequencer's bench rows from its RTL in Icarus, and the flow rows from
the routed sequencer (timed at the flow's own slow and fast corners, printed under tt). `signoff run
signoff/tia.toml` signs off the drawn TIA alone (DRC, LVS, extraction and zt_622 at the five corners), and
doc/tia_layout.png shows it. The bench of each row is the part of its figure before the dot, defined in
benches/receiver.toml or signoff/thrurx.toml. The last two rows are the project's own and hold the PRBS7 bench's
data clear of acquisition. The datasheet gives the same rows at each corner. Rows that stand open
are listed in signoff/pending with their reasons, and it lists none after this run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| TIA transimpedance at 1 MHz, 622 Mb/s mode | at least 60 | 62.042 | dBohm | slow_hot_bcs | 62.042 | 69.023 | met on the schematic | extracted TIA |
| TIA transimpedance at 1 MHz, 155 Mb/s mode | at least 60 | 61.299 | dBohm | slow_hot_bcs | 61.299 | 70.157 | met on the schematic | extracted TIA |
| transimpedance difference between the modes | at most 2 | 1.1337 | dB | fast_cold_wcs | 0.098229 | 1.1337 | met on the schematic | extracted TIA |
| -3 dB bandwidth, 622 Mb/s mode | at least 430 | 513.6 | MHz | slow_cold | 513.6 | 696.12 | met on the schematic | extracted TIA |
| -3 dB bandwidth, 155 Mb/s mode | at least 90, at most 160 | 92.193 | MHz | slow_cold | 92.193 | 157.26 | met on the schematic | extracted TIA |
| high-pass corner after release, 622 Mb/s mode | at most 100 | 23.582 | kHz | fast_cold_wcs | 14.371 | 23.582 | met on the schematic | extracted TIA |
| high-pass corner after release, 155 Mb/s mode | at most 100 | 12.588 | kHz | fast_cold_wcs | 5.0759 | 12.588 | met on the schematic | extracted TIA |
| input-referred noise, 155 Mb/s mode | at most 100 | 81.608 | nA | tt | 81.608 | 81.608 | met on the schematic | extracted TIA |
| input-referred noise, 622 Mb/s mode | at most 250 | 176.38 | nA | tt | 176.38 | 176.38 | met on the schematic (stretch) | extracted TIA |
| wake-up from enable, 622 Mb/s mode | at most 200 | 57.937 | ns | slow_cold | 47.76 | 57.937 | met on the schematic | extracted TIA |
| wake-up from enable, 155 Mb/s mode | at most 200 | 73.429 | ns | slow_hot_bcs | 54.88 | 73.429 | met on the schematic | extracted TIA |
| wake-up from enable over mismatch, 622 Mb/s mode | at most 200 | 55.705 | ns | tt sample 6 | 50.895 | 55.705 | met on the schematic | extracted TIA |
| wake-up from enable over mismatch, 155 Mb/s mode | at most 200 | 73.841 | ns | tt sample 1 | 59.717 | 73.841 | met on the schematic | extracted TIA |
| power from both rails, 622 Mb/s mode | at most 14 | 7.1897 | mW | tt | 7.1897 | 7.1897 | met on the schematic | extracted TIA |
| power from both rails, 155 Mb/s mode | at most 5.5 | 3.0027 | mW | tt | 3.0027 | 3.0027 | met on the schematic | extracted TIA |
| power-down current from both rails, 622 Mb/s supplies | at most 10 | 1.7683 | uA | fast_hot | 1.7683 | 1.7683 | met on the schematic | extracted TIA |
| power-down current from both rails, 155 Mb/s supplies | at most 10 | 1.4099 | uA | fast_hot | 1.4099 | 1.4099 | met on the schematic | extracted TIA |
| horizontal eye of a PRBS7 record, 622 Mb/s mode | at least 0.7 | 0.99094 | UI | tt | 0.99094 | 0.99094 | met on the schematic | extracted TIA |
| horizontal eye of a PRBS7 record, 155 Mb/s mode | at least 0.7 | 0.98057 | UI | tt | 0.98057 | 0.98057 | met on the schematic | extracted TIA |
| bit errors over a PRBS7 record, 622 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| bit errors over a PRBS7 record, 155 Mb/s mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted TIA |
| TIA loop phase margin, 622 Mb/s mode | at least 45 | 58 | deg | fast_cold_wcs | 58 | 73.233 | met on the schematic | extracted TIA |
| TIA loop phase margin, 155 Mb/s mode | at least 45 | 84.518 | deg | fast_cold_wcs | 84.518 | 112.98 | met on the schematic | extracted TIA |
| replica TIA loop phase margin, 622 Mb/s mode | at least 45 | 59.608 | deg | fast_hot | 59.608 | 76.756 | met on the schematic | extracted TIA |
| replica TIA loop phase margin, 155 Mb/s mode | at least 45 | 81.439 | deg | fast_hot | 81.439 | 106.6 | met on the schematic | extracted TIA |
| offset loop phase margin in acquisition, 622 Mb/s mode | at least 45 | 64.41 | deg | fast_cold_wcs | 64.41 | 81.239 | met on the schematic | extracted TIA |
| offset loop phase margin in acquisition, 155 Mb/s mode | at least 45 | 63.774 | deg | fast_cold_wcs | 63.774 | 98.32 | met on the schematic | extracted TIA |
| offset loop phase margin after release, 622 Mb/s mode | at least 45 | 85.346 | deg | fast_cold_wcs | 85.346 | 100.84 | met on the schematic | extracted TIA |
| offset loop phase margin after release, 155 Mb/s mode | at least 45 | 89.04 | deg | fast_cold_wcs | 89.04 | 105.2 | met on the schematic | extracted TIA |
| settling after a supply ramp with enable high, 622 Mb/s mode | at most 1000 | 47.832 | ns | slow_cold | 37.186 | 47.832 | met on the schematic | extracted TIA |
| settling after a supply ramp with enable high, 155 Mb/s mode | at most 1000 | 65.193 | ns | slow_hot_bcs | 45.321 | 65.193 | met on the schematic | extracted TIA |
| model against the extracted 622 Mb/s bandwidth | at most 10 | 4.4428 | % | slow_cold | 1.1541 | 4.4428 | met on the schematic | model fitted to the extracted TIA |
| horizontal eye of the model over a long PRBS7 record, 622 Mb/s mode | at least 0.75 | 0.97133 | UI | tt | 0.97133 | 0.97133 | met on the schematic (stretch) | model fitted to the extracted TIA |
| self-checking sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| sequencer outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer |
| setup slack at the slow corner, 5% derate | at least 0 | 5.213 | ns | tt | 5.213 | 5.213 | met | routed sequencer |
| hold slack at the slow corner, 5% derate | at least 0 | 0.376 | ns | tt | 0.376 | 0.376 | met | routed sequencer |
| setup slack at the fast corner, 5% derate | at least 0 | 5.806 | ns | tt | 5.806 | 5.806 | met | routed sequencer |
| hold slack at the fast corner, 5% derate | at least 0 | 0.129 | ns | tt | 0.129 | 0.129 | met | routed sequencer |
| start of the PRBS7 record after the fall of acq, 622 Mb/s bench | at least 50 | 98.52 | ns | slow_cold | 98.52 | 98.549 | met on the schematic | extracted TIA |
| start of the PRBS7 record after the fall of acq, 155 Mb/s bench | at least 50 | 98.52 | ns | slow_cold | 98.52 | 98.55 | met on the schematic | extracted TIA |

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
