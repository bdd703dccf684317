thrurx datasheet
================

thrurx is a receiver front end for a short-reach optical link in IHP SG13G2. A photodiode current of 20 uA
peak-to-peak on a 10 uA mean is amplified to limited differential data for an on-chip sampler, at 622.08 Mb/s with
vdda at 1.2 V or at 155.52 Mb/s with vdda at 0.9 V. The transimpedance is held at 60 dBohm or more in both modes by
re-setting the TIA's feedback array, and the band is narrowed at the low rate by MIM banks in the limiting
amplifier. Between bursts the receiver is powered down, and the wake sequencer brings it back in under 200 ns.

Every figure in this document comes from ``signoff run signoff/thrurx.toml`` unless it names another run. That run
simulates the TIA as drawn and extracted (capacitance only), and the offset loop, limiting amplifier, output buffer
and bias from their schematics with estimated wire loads between the blocks. The results of every row are listed
under Results below and in the README's table.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Function
   * - pd_in
     - vdda
     - photodiode current, flowing into the pin
   * - out_p, out_n
     - vdda
     - limited data to the sampler pair, out_p high for light, at a common mode that keeps the pair on
   * - en
     - vddd
     - 1 powers the receiver, 0 is power-down
   * - acq
     - vddd
     - 1 selects fast acquisition of the offset loop
   * - mode
     - vddd
     - 1 selects 622 Mb/s, 0 selects 155 Mb/s
   * - t1 ... t15
     - vddd
     - thermometer word of the feedback array, 1 closes a segment
   * - ibias
     - bench
     - 10 uA reference current into the pin, sunk by an NMOS diode
   * - vdda, vss
     - supply
     - analog rail and ground

thrurx has no vddd pin. Nothing inside it draws from the digital rail, and the gate drivers of en, acq, mode and
t1 to t15 sit on vddd beside it. The sequencer's ports are:

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - clk
     - 77.76 MHz reference clock
   * - rst_n
     - asynchronous reset, active low, released through the synchroniser
   * - enable
     - asynchronous request from the link controller, 1 wakes the receiver and 0 powers it down at once
   * - mode
     - mode request from the link controller, quasi-static (see the port rules)
   * - en, acq, mode_q, therm[14:0]
     - registered outputs to thrurx (mode_q drives mode, therm drives t1 to t15)

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - vdda
     - Feedback code
     - Cap banks
     - Tails
     - Power at tt
   * - 622 Mb/s
     - 1.2 V +-5%
     - 4 (four segments closed)
     - open
     - full
     - 7.39 mW
   * - 155 Mb/s
     - 0.9 V +-5%
     - 1 (one segment closed)
     - closed
     - half
     - 3.20 mW

The codes are set once at the typical corner with the acquisition count in ``benches/sequence.inc``, from which make
builds the sequencer for the co-simulation, the logic bench and the flow. The power figures include the gate drivers
on vddd and the sequencer's own logic. The sequencer runs co-simulated and draws nothing in ngspice, so its share is
taken from the flow's power report (see Sequencer) and drawn from each receiver's vddd rail in the benches.

Operation
---------

The controller sets vdda for the mode while enable is low, sets mode, and raises enable. The sequencer synchronises
enable in two flip-flops, latches mode, drives the mode's code as a thermometer word, and holds acq high for
N_ACQ = 10 clock periods (128.6 ns). While acq is high the offset loop runs through its fast resistors and nulls the
average of the limiter's stage-2 outputs. At release the fast resistors are switched out, and the high-pass corner
falls below 60 kHz. Wake-up, from enable to a TIA output within 1 mV of its final value, takes at most 117 ns at
the five corners and 125 ns over the 20 mismatch samples at tt.

Acquisition and release are measured by ``wake`` from the receiver's own en and acq pins, after the gate drivers.
The acquisition time runs from the 50% rise of en to the last instant before release at which the TIA output
(tia_out - ref_out) lies more than 0.5 mV from its value at release. It is counted as settled only if that band is
entered at least two clock periods before release and the output drifts by less than 0.125 mV over those two
periods. Otherwise the figure is the whole interval from en to release and ``acq_*_settled`` is 0. The kick is the
largest deviation of the TIA output after the falling 50% point of acq, against its value at that instant.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_bcs
     - fast_cold_wcs
   * - acquisition from en, 622 Mb/s
     - 72.7 ns
     - not settled
     - 61.9 ns
     - 80.1 ns
     - 75.5 ns
   * - acquisition from en, 155 Mb/s
     - not settled
     - not settled
     - 76.8 ns
     - 43.8 ns
     - not settled
   * - kick at release, 622 Mb/s
     - 0.26 mV
     - 0.25 mV
     - 0.27 mV
     - 0.21 mV
     - 0.53 mV
   * - kick at release, 155 Mb/s
     - 0.16 mV
     - 0.27 mV
     - 0.16 mV
     - 0.19 mV
     - 0.22 mV

Where the table says not settled, the TIA output lies within 0.5 mV of its value at release but still drifts by more
than 0.125 mV over the last two clock periods before it, because the integrator's summing nodes start from vdda at
wake-up and their common mode is still settling through the fast resistors (design notes, Offset loop). The
wake-up rows count the 1 mV band and are met there. Over the 20 mismatch samples at tt the kick is at most 0.47 mV.
N_ACQ = 10 releases the loop 128.6 ns after en. At the crossings of doc/crossings.rst wake-up takes at most
123 ns. The
acq and acqb lines of the offset loop's switches pass through 75 kohm, which stretches the release edge to a few
nanoseconds so that the switches' charge does not kick the TIA output.

The following rules apply at the ports:

* rst_n must be held low until both rails are within 5% of their value.
* vdda may change only while enable is low.
* mode may change only while enable is low, and no later than enable rises. It is sampled without a synchroniser
  on the clock edge at which en rises, which comes at least one clock period after enable rose.
* The clock must run from the rise of enable until acq falls (N_ACQ + 2 periods). It may stop after that and in
  power-down. The sequencer gates its own clock at the root while enable is low, and then draws 9 nA with the
  clock running (typical library) and at most 43 nA at either end of the kit's libraries, running or stopped
  (see Sequencer).
* enable low powers the receiver down at once, with or without the clock.
* Until acq falls, the photocurrent must sit at the mean of the data that follows (10 uA for this link), for example
  a burst preamble at half power. A preamble held at a one or a zero level nulls the wrong threshold, and the error
  decays with the high-pass time constant of 4 us or more after release.
* ibias must be present in power-down too, because it holds the tail line biased for the next wake-up.

Two runs at tt test the preamble rule: ``make preamble-level`` holds the photocurrent at the one level (20 uA)
until acq falls and then sends PRBS7, and ``make preamble-case`` sends PRBS7 from the 50% point of enable on. Each
was run once, outside CI. The eye centre and the latency are found over the last microsecond of the record, and
every bit after the fall of acq is decided there against the sent bits. The recovery time runs from the fall of acq
to the last wrong decision, and the margin is the least distance of those decisions from the threshold.

.. list-table::
   :header-rows: 1

   * - Run
     - Mode
     - Record after release
     - Recovery
     - Margin
     - Eye, last microsecond
   * - one level until release
     - 622 Mb/s
     - 7.0 us
     - 0 (no error)
     - 302 mV
     - 0.91 UI
   * - one level until release
     - 155 Mb/s
     - 7.0 us
     - 0 (no error)
     - 119 mV
     - 0.85 UI
   * - PRBS7 from enable
     - 622 Mb/s
     - 3.0 us
     - 0 (no error)
     - 304 mV
     - 0.88 UI
   * - PRBS7 from enable
     - 155 Mb/s
     - 3.0 us
     - 0 (no error)
     - 135 mV
     - 0.89 UI

Both runs simulate the extracted TIA with N_ACQ = 10 and the offset loop on the limiter's stage-2 outputs, and each
was run once after the five-corner repairs, on the offset loop before its third input-range attempt; they have not
been run on the present loop. Neither makes an error after release in either mode, but the eyes over the
last microsecond (0.85 to 0.91 UI) stay below the 0.98 to 0.99 UI of rx_prbs, because the offset frozen at release
is still decaying with the high-pass time constant. Why the one-level run kept its decisions so far from the
threshold right after release was not examined. Before the repairs, the one level held gave errors for 570 ns at
622 Mb/s and a threshold 3 mV from the one level at 155 Mb/s, and PRBS7 from enable left the 155 Mb/s mode wrong by a
full level for the whole 3.0 us record. Both runs cover tt only, so the rule above stands.

Input range
-----------

The offset loop removes the average photocurrent at the TIA input, so that the decision threshold sits at the
middle of the data. Its correction pair sinks the average and a 10 uA base current from pd_in through its main
half and returns the rest of its 170 uA tail to vdda, so neither the replica nor the limiter's input common mode
sees the correction. A quarter of the nominal input (5 uA pp on 2.5 uA) and ten times the nominal input (200 uA pp
on 100 uA) are the ends of the range that a link's received power spans. The TIA's overload clamp keeps its second
operating point out of reach above the range.

All figures below come from ``signoff run signoff/thrurx.toml`` on a clean clone under ``.ci/run``. The
correction range is the average above which ``dc_range`` finds more than 250 nA left at the input. The residual
offset is what the loop leaves at the limiter's stage-2 outputs, which it nulls, referred to the input through
the transimpedance to those outputs at 1 MHz. The eyes come from ``rx_quarter_*`` and ``rx_ten_*`` (132 bits of PRBS7
after wake-up, the mean held before the data), and the second operating point from ``tia_branch``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_bcs
     - fast_cold_wcs
   * - top of the correction range, 622 / 155 Mb/s (uA)
     - 151.9 / 135.6
     - 167.9 / 143.3
     - 124.7 / 112.0
     - 119.9 / 66.4
     - 167.3 / 156.7
   * - transimpedance to the stage-2 outputs at 1 MHz, 622 / 155 Mb/s (kohm)
     - 24.1 / 11.6
     - 33.5 / 14.3
     - 13.6 / 7.1
     - 9.7 / 3.8
     - 44.9 / 24.5
   * - residual offset at a quarter of the input, 622 / 155 Mb/s (nA)
     - -2 / -12
     - -2 / -13
     - -2 / -17
     - -9 / -80
     - -0.3 / -3
   * - residual offset at the nominal input, 622 / 155 Mb/s (nA)
     - 2 / 0.8
     - 0.9 / -2
     - 7 / 9
     - 4 / -14
     - 1.5 / 1.7
   * - eye at a quarter of the input, 622 / 155 Mb/s (UI)
     - 0.985 / 0.987
     - 0.961 / 0.936
     - 0.994 / 0.990
     - 0.995 / 0.858
     - 0.975 / 0.985
   * - eye at ten times the input, 622 / 155 Mb/s (UI)
     - 0.912 / 0.890
     - 0.900 / 0.807
     - 0.941 / 0.964
     - 0.955 / 0.961
     - 0.856 / 0.851
   * - least current for a second TIA operating point, 622 / 155 Mb/s (uA)
     - 2053 / 779
     - 1253 / 404
     - 2836 / 1288
     - 1483 / 525
     - 2776 / 1171

Every case at a quarter and at ten times the input decides without error at the five corners, with eyes of 0.807 UI
or more. The correction range reaches 112 uA or more at every corner but slow_hot_bcs in the 155 Mb/s mode, where
the transimpedance from pd_in to the stage-2 outputs is a third of its value at tt and the loop's DC gain runs out
at 66.4 uA; correction_range_155 stands in signoff/pending there. The main correction device keeps 166 mV or more
of saturation margin at the nominal input at the five corners (``dc_loop``) and 117 mV or more at the crossings
(doc/crossings.rst). Over 20 fixed-seed mismatch samples at fast_cold_wcs, where the margin is least, it spreads
from 180.4 to 228.5 mV (622 Mb/s) and from 141.1 to 198.5 mV (155 Mb/s), from ``signoff sim signoff/thrurx.toml
dc_loop --corner fast_cold_wcs --samples 20``, run once outside CI.

Sequencer
---------

The wake sequencer (rtl/wake_sequencer.sv) is 59 cells of the kit's standard-cell library, 913 um2 of cells, after
the kit's stock OpenROAD flow (``make flow``). Its clock is gated at the root. The gate's latch is opened by
!clk & enable and cleared by enable, and an AND passes clk while the latch is set, so in power-down clk reaches only
two gate inputs whose outputs stay low. The flow maps the gate cell for cell (flow/clock_gate_map.v), builds the
clock tree behind it only, times the AND as a clock gate with 0.1 ns of setup and hold, and fails if clk drives any
other cell. The kit's own gate cells are marked dont_use in its Liberty and platform. enable and rst_n are
asynchronous: both clear every register at once, and the release is synchronised by the two-stage synchroniser,
which also absorbs a short first edge of the gated clock.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - self-checking testbench against a reference model of the sequence, at codes 4 and 1 with N_ACQ = 10, codes
       15 and 7 with N_ACQ = 16, and codes 9 and 3 with N_ACQ = 1 (4728, 5928 and 2928 output checks)
     - 0 failures at each point
     - ``make logic`` (bench logic)
   * - reset test in Icarus, 8 sequencers over enable, mode and a running or stopped clock, with rst_n and enable
       driven from unknown after time zero, at the same three points (3680, 4832 and 1952 checks)
     - 0 unknown outputs at each point
     - ``make logic`` (bench logic)
   * - violations of the routed block (detailed routing, antenna, the kit's KLayout rules, electrical rules)
     - 0
     - ``make flow`` (bench flow)
   * - setup and hold slack at 77.76 MHz, slow corner (1.08 V, 125 C), 5% derate
     - 5.21 ns and 0.38 ns
     - ``make flow`` (bench flow)
   * - setup and hold slack at 77.76 MHz, fast corner (1.32 V, -40 C), 5% derate
     - 5.81 ns and 0.13 ns
     - ``make flow`` (bench flow)
   * - supply current awake at 77.76 MHz (typical library)
     - 47.7 uA (57.2 uW at 1.2 V)
     - ``make sequencer-power``
   * - supply current in power-down, clock running at 77.76 MHz
     - 9 nA on the typical library, 43 nA on the slow library (125 C), 19 nA on the fast library (-40 C)
     - ``make sequencer-power``
   * - supply current in power-down, clock stopped
     - 43 nA on the slow library, 19 nA on the fast library
     - ``make sequencer-power``

Every power figure is the Total of OpenROAD's report_power on the routed block with its extracted wiring, over the
library's supply. The powerdown rows are at fast_hot (ff, 85 C), for which the kit has no library, so the bench
takes the larger of the slow and fast libraries' figures with the clock running (43 nA). The gate drivers in that
bench leak about twelve times the slow library's figure at fast_hot, so the sequencer's own share there may be
about 0.5 uA, still well inside the 10 uA limit. The report leaves out the charge of the clk input net (about 12 fF
of wire and two gate inputs, some 1.3 uW at 77.76 MHz), which the clock's driver supplies. In power-down the
latch is held clear, which report_power's activity propagation does not follow, so its output is set low in the
power script. The awake figure assumes a running clock, although the benches stop it after acquisition.

The testbench runs both modes with enable raised at five phases of the clock, mode toggled while enabled and raised
with enable, enable dropped during acquisition and after release, reset in mid-burst, and the clock stopped in
power-down. Each corner of the flow is timed in its own OpenSTA run with only its library loaded. The kit's
KLayout deck runs without its global density rules, which a bare block breaks and the chip's metal fill meets, so
density is not checked here. ``make sequencer-power`` writes the power figures to ``benches/sequencer_power.inc``,
and the flow bench fails when a fresh report differs from that file by more than 10%.

Model
-----

``model/thrurx.va`` is a Verilog-A model of one receiver mode for OpenVAF: a two-pole TIA, the poles of the two
banked limiter stages, tanh limiting in the limiter and the buffer, the output common mode, and the offset loop as an
integrator that runs at its acquisition rate while acq is high. The bench ``model`` fits its parameters at each
corner to block responses inside an AC run of the extracted receiver, and compares the model's band with that run.
The equations, parameters and fits are given in doc/model.rst.

.. list-table::
   :header-rows: 1

   * - Figure (model bench)
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_bcs
     - fast_cold_wcs
   * - bw_622, model against the extracted receiver (MHz)
     - 587.7 against 590.6
     - 500.9 against 508.9
     - 673.3 against 671.3
     - 552.7 against 540.8
     - 594.5 against 610.2
   * - bw_622_err_pct (at most 10)
     - 0.49
     - 1.58
     - 0.29
     - 2.19
     - 2.57
   * - bw_155, model against the extracted receiver (MHz, not judged)
     - 123.4 against 118.0
     - 98.0 against 91.3
     - 154.0 against 151.4
     - 132.3 against 129.6
     - 113.7 against 107.2

At tt the bench runs 10,000 bits of PRBS7 at 622.08 Mb/s through the model with acquisition, release and the
receiver's input-referred noise added as a fixed-seed source shaped to the density of a .noise run of the extracted
receiver. The horizontal eye is 0.971 UI with no error, against the stretch row's 0.75 UI. Records of this length
are run on the model only. The model has no limit on the correction range, no release kick and no overshoot.

Output
------

``rx_prbs`` measures the output at the sampler after wake-up. The swing is the level of out_p - out_n at the eye
centre of bits that end a run of three or more equal bits, averaged over the record, and given as the smaller of the
high and low magnitudes. The overshoot is the largest excursion of each polarity beyond its own settled level, as a
share of that level. The common mode (out_p + out_n) / 2 is taken from the start of the eye window to the end of
the record. The eye window and the PRBS7 start follow from N_ACQ (rxmeasure/timeline.py): with N_ACQ = 10 the data
starts at 460 ns, 98.5 ns after acq falls, and the windows at 465 ns (622 Mb/s) and 470 ns (155 Mb/s).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_bcs
     - fast_cold_wcs
   * - swing, 622 Mb/s
     - 312 mV
     - 325 mV
     - 289 mV
     - 247 mV
     - 358 mV
   * - overshoot, 622 Mb/s
     - 17.1%
     - 22.8%
     - 4.7%
     - 0.3%
     - 27.1%
   * - common mode, 622 Mb/s
     - 1013 to 1097 mV
     - 934 to 1053 mV
     - 1103 to 1133 mV
     - 1004 to 1018 mV
     - 1023 to 1174 mV
   * - swing, 155 Mb/s
     - 142 mV
     - 148 mV
     - 102 mV
     - 54 mV
     - 167 mV
   * - overshoot, 155 Mb/s
     - 0.2%
     - 0.2%
     - 0.5%
     - 0.5%
     - 2.2%
   * - common mode, 155 Mb/s
     - 828 to 831 mV
     - 781 to 786 mV
     - 875 to 876 mV
     - 792 to 793 mV
     - 858 to 871 mV

The 155 Mb/s swing at slow_hot_bcs (107 mV peak-to-peak) is below the 200 mV peak-to-peak planned for every corner,
and at fast_hot (204 mV) only just above it. At slow_hot_bcs the limiter's gain in the 155 Mb/s mode is at its lowest
(6.8, from the bcs loads and the slow devices at 85 C and 0.855 V), and the 20 uA peak-to-peak input does not drive
it into limiting. The eye and error rows are met there. The common mode
moves with the data edges in the 622 Mb/s mode, and it stays above the 0.65 V that the sampler pair needs.

The sampler's input pair must therefore accept the following range, taken from the same run at the five corners:

.. list-table::
   :header-rows: 1

   * - Quantity
     - 622 Mb/s
     - 155 Mb/s
   * - settled differential level, least
     - +-247 mV
     - +-54 mV
   * - largest differential peak (level with overshoot)
     - +-456 mV
     - +-170 mV
   * - common mode
     - 0.93 to 1.17 V
     - 0.78 to 0.88 V

Results
-------

The table gives every row of the specification from the sign-off run, with the bench that printed it and what that
bench simulated. Mismatch rows are run over 20 fixed-seed samples at tt. The logic and flow rows have no process
corner and are printed under tt, and the flow times the sequencer at its own slow and fast corners (see Sequencer).
It is written by
``python3 doc/results.py build/signoff/thrurx doc/results.rst`` after the run.

.. include:: results.rst

Curves
------

.. figure:: response.png

   Transimpedance from pd_in to out_p - out_n with the offset loop released, in both modes at the five corners
   (rx_ac). The band is 509 to 671 MHz at 622 Mb/s and 91 to 151 MHz at 155 Mb/s, and the high-pass corner is
   12 to 60 kHz. The released offset loop leaves up to 1.8 dB of peaking between 150 and 320 kHz, above the
   high-pass corner.

.. figure:: eye.png

   PRBS7 at the outputs after wake-up at tt (rx_prbs), noiseless transistor simulation. The horizontal eye is
   0.99 UI in both modes.

.. figure:: wake.png

   Wake-up of the TIA output (tia_out - ref_out, less its value 5 us after enable) from the 50% point of enable,
   at the five corners (wake). The shaded band is the 1 mV that ends the wake-up time, and the vertical line
   is the release of the offset loop, 154 ns after enable.

The curves are drawn by ``PYTHONPATH=. python3 doc/plots.py build/signoff/thrurx`` from the data files of the sign-off run.

Layout
------

The TIA is drawn by ``layout/tia.py``, which places the kit's device cells and joins them with straight metal. The
feedback array is one row of 127 rhigh units of 1 um by 3 um at a pitch of 1.36 um. Each switched segment is eight
adjacent units in series, with its switch above the segment's output end on the tia_fb bus. The five units at the
centre of the row alternate fixed and replica units (a unit of the fixed segment's series pair, a replica unit, the
fixed segment's single unit, a replica unit, the other unit of the series pair), so both sit on the row's centre, and
a shorted dummy closes each end. The
amplifier sits below the row, with the main stages on the left, the replica's on the right and XM1 beside XM1R.
The rppd loads are placed below the stages, each main load as two of the replica's 1 um units drawn on either side
of the replica's own unit. The local feedback resistors are folds of the same unit, the main ones left of the header
and the replica's right of it, and the header sits at the bottom, away from pd_in.

Every power path is sized from its largest current over the five corners (3.28 mA through the header at fast_hot in
the 622 Mb/s mode) with the current-density limits of the SG13G2 process specification, section 2.15. vdda enters
on a 13.2 by 3.0 um metal2 pin strap under the header, and vss leaves on a 24.0 by 2.4 um metal3 pin strap over
the stages. The estimated drop from the header's drain to the loads is 0.6 mV at fast_hot, against the header's own
20 mV. Extraction here is capacitance only, so these figures are estimates from the kit's sheet and cut
resistances, and the design notes give the table of paths, currents and limits.

.. figure:: tia_layout.png

   The drawn TIA, 177 um by 57 um, with the array and its switches across the top and the amplifier below. The
   picture is drawn from build/layout/tia.gds by ``make picture``.

``signoff run signoff/tia.toml`` judges the drawn TIA alone, with the limiting amplifier and bias of the schematic
as its load in tia_ac:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no errors in the kit's KLayout decks
   * - lvs
     - 173 devices and 24 ports match
   * - pex
     - 255 devices and 369 fF of wiring capacitance, of which 24 fF is on pd_in
   * - zt_622 (at least 60 dBohm)
     - 66.29 dBohm at tt, 68.68 at slow_cold, 62.64 at fast_hot, 62.04 at slow_hot_bcs, 69.02 at fast_cold_wcs
   * - planted fault (one fixed unit 10% short)
     - caught by lvs

The dummies are shorted and tied to vss, so LVS drops them, and the schematic does not list them.

The capacitance that the photodiode sees at pd_in, beside the feedback network, is printed by ``tia_ac`` on the
extracted TIA with the loop opened (tia_fb held at the level of tia_out), as the imaginary part of the input
admittance over 2 pi f. Below a few hundred megahertz pd_in also sees the nodes inside the switched segments through
the rhigh units, so the figure at 100 MHz is the larger. The 350 fF of photodiode and pad come on top.

.. list-table::
   :header-rows: 1

   * - Input capacitance (tia_ac)
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_bcs
     - fast_cold_wcs
   * - 622 Mb/s, 100 MHz
     - 319 fF
     - 303 fF
     - 334 fF
     - 331 fF
     - 307 fF
   * - 622 Mb/s, 1 GHz
     - 140 fF
     - 136 fF
     - 153 fF
     - 148 fF
     - 141 fF
   * - 155 Mb/s, 100 MHz
     - 366 fF
     - 344 fF
     - 386 fF
     - 383 fF
     - 348 fF
   * - 155 Mb/s, 1 GHz
     - 138 fF
     - 132 fF
     - 154 fF
     - 149 fF
     - 138 fF

Changes from the 65 nm original
-------------------------------

The technique comes from K. Park, B. C. Kim, B. Jung and W.-S. Oh, "A 1-13 Gbps tunable optical receiver with
supply voltage scaling", IEICE Electronics Express. thrurx keeps its idea, a supply that falls with the bit rate and
a switched feedback array that holds the transimpedance (Section 2 of that letter), and changes the following.

* The process is IHP SG13G2, built from its 1.2 V MOS devices, rhigh and rppd resistors and MIM capacitors, in
  place of a 65 nm CMOS process. The supply scales from 1.2 V to 0.9 V, each +-5%, where the original spans 1.2 V
  to 0.8 V.
* There are two fixed rates (622.08 Mb/s and 155.52 Mb/s) instead of a range of 1 to 13 Gb/s. The 130 nm devices
  are slower, the link needs only two rates, and each rate gets a supply, a code and a band that are checked at
  every corner.
* The feedback array is one fixed segment of one rhigh unit beside two in series (3.07 kohm) and fifteen switched
  segments of eight units in series (36.8 kohm each), where the original has sixteen equal 10 kohm segments for
  0.65 to 10 kohm (Section 2). The code is 4 at 622 Mb/s (2.3 kohm) and 1 at 155 Mb/s (2.83 kohm). The NMOS switches
  must close with a 1.14 V gate at an output level near 0.65 V at slow_cold, so they are long devices, the fixed
  segment holds most of the conductance, and at most four switches are closed.
* The TIA's three common-source stages take local resistive feedback on stages 2 and 3 instead of the original's
  active feedback stage. It lowers the loop gain to about 20 dB for 63 deg of margin with 0.35 pF at the input,
  with no device added to the signal path.
* The band is narrowed by switched MIM banks on the first two limiter stages in the 155 Mb/s mode. At a fixed
  60 dBohm the lower supply alone does not narrow the band enough for the noise limit, and the original's
  alternative of a larger feedback resistance (Section 2) would raise the transimpedance instead.
* The DC-offset cancellation buffer becomes an offset loop: a two-stage active-RC integrator on the limiter's
  stage-2 outputs drives a correction pair whose main half sinks the average from the TIA input and whose other half
  returns to vdda, with fast resistors switched in while acq is high and released after N_ACQ clock periods. The link powers down between bursts and must wake in 200 ns, so the loop must acquire fast and
  then hold a corner below 100 kHz.
* The wake sequencer, the power-down switches and the vdda-domain gate drivers are added. The original sets its
  supply and code from outside the chip (Section 4).
* The output driver sets the common mode of an on-chip sampler pair instead of driving a 50 ohm load.

The original reports under 5 pJ/bit at every rate once supply and feedback are scaled, against 63.4 pJ/bit at
1 Gb/s without scaling (Section 3). thrurx takes 11.9 pJ/bit at 622 Mb/s (7.39 mW) and 20.6 pJ/bit at 155 Mb/s
(3.20 mW) at tt, the sequencer included. Run from 1.2 V with full tails, the low rate would cost the 622 Mb/s
mode's power, or 47.5 pJ/bit (an estimate from the 622 Mb/s figure, not a simulation), so scaling saves a factor of
2.3. The energy per bit stays above the original's because both rates lie below the original's range with blocks of
the same kind, and because the 155 Mb/s mode's power falls to 42% of the 622 Mb/s mode's while its rate falls to
25%.
