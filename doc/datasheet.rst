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
     - Limiter and buffer loads
     - Stage-2, stage-3 and buffer tails
     - Power at tt
   * - 622 Mb/s
     - 1.2 V +-5%
     - 4 (four segments closed)
     - open
     - 650 ohm, 980 ohm, 1 kohm, 1 kohm
     - 800, 800 and 300 uA
     - 7.39 mW
   * - 155 Mb/s
     - 0.9 V +-5%
     - 1 (one segment closed)
     - closed
     - 880 ohm, 2.6 kohm, 3.6 kohm, 3 kohm
     - 150, 150 and 50 uA
     - 2.67 mW

The codes are set once at the typical corner with the acquisition count in ``benches/sequence.inc``, from which make
builds the sequencer for the co-simulation, the logic bench and the flow. In the 155 Mb/s mode a PMOS switch opens
in each load of the three limiter stages and the buffer and adds an rppd segment, while the stage-2, stage-3 and
buffer tails drop to a fraction of their 622 Mb/s current. Each stage then keeps the drop that the 0.855 V rail
allows, and its pair runs nearer weak inversion, so the output stays limited at the lower supply (see Output). The
power figures include the gate drivers on vddd and the sequencer's own logic. The sequencer runs co-simulated and
draws nothing in ngspice, so its share is taken from the flow's power report (see Sequencer) and drawn from each
receiver's vddd rail in the benches.

Operation
---------

The controller sets vdda for the mode while enable is low, sets mode, and raises enable. The sequencer synchronises
enable in two flip-flops, latches mode, drives the mode's code as a thermometer word, and holds acq high for
N_ACQ = 10 clock periods (128.6 ns). While acq is high the offset loop runs through its fast resistors and nulls the
average of the limiter's stage-2 outputs. At release the fast resistors are switched out, and the high-pass corner
falls below 60 kHz. Wake-up, from enable to a TIA output within 1 mV of its final value, takes at most 107 ns at
the five corners and 106 ns over the 20 mismatch samples at tt.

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
     - 72.4 ns
     - not settled
     - 61.5 ns
     - 78.1 ns
     - 75.5 ns
   * - acquisition from en, 155 Mb/s
     - 70.6 ns
     - 75.0 ns
     - 68.1 ns
     - 39.8 ns
     - not settled
   * - kick at release, 622 Mb/s
     - 0.26 mV
     - 0.25 mV
     - 0.27 mV
     - 0.21 mV
     - 0.53 mV
   * - kick at release, 155 Mb/s
     - 0.14 mV
     - 0.27 mV
     - 0.18 mV
     - 0.17 mV
     - 0.26 mV

Where the table says not settled, the TIA output lies within 0.5 mV of its value at release but still drifts by more
than 0.125 mV over the last two clock periods before it, because the integrator's summing nodes start from vdda at
wake-up and their common mode is still settling through the fast resistors (design notes, Offset loop). The
wake-up rows count the 1 mV band and are met there. Over the 20 mismatch samples at tt the kick is at most 0.47 mV.
N_ACQ = 10 releases the loop 128.6 ns after en. At the crossings of doc/crossings.rst wake-up takes at most
114 ns. The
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
     - 152.2 / 140.7
     - 168.3 / 149.5
     - 124.7 / 117.8
     - 120.4 / 102.3
     - 167.1 / 162.5
   * - transimpedance to the stage-2 outputs at 1 MHz, 622 / 155 Mb/s (kohm)
     - 24.5 / 18.9
     - 34.3 / 23.8
     - 13.7 / 11.5
     - 10.3 / 6.3
     - 44.4 / 39.6
   * - residual offset at a quarter of the input, 622 / 155 Mb/s (nA)
     - -2 / -7
     - -2 / -8
     - -2 / -10
     - -9 / -48
     - -0.3 / -2
   * - residual offset at the nominal input, 622 / 155 Mb/s (nA)
     - 2 / 0.5
     - 0.9 / -1.4
     - 7 / 6
     - 4 / -8
     - 1.5 / 1.0
   * - eye at a quarter of the input, 622 / 155 Mb/s (UI)
     - 0.986 / 0.991
     - 0.962 / 0.982
     - 0.993 / 0.991
     - 0.994 / 0.900
     - 0.976 / 0.980
   * - eye at ten times the input, 622 / 155 Mb/s (UI)
     - 0.910 / 0.934
     - 0.900 / 0.842
     - 0.940 / 0.991
     - 0.952 / 0.970
     - 0.856 / 0.927
   * - least current for a second TIA operating point, 622 / 155 Mb/s (uA)
     - 2053 / 779
     - 1253 / 404
     - 2836 / 1288
     - 1483 / 525
     - 2776 / 1171

Every case at a quarter and at ten times the input decides without error at the five corners, with eyes of 0.842 UI
or more. These cases were run without mismatch. Over 30 fixed-seed mismatch samples at slow_hot_bcs in the 155 Mb/s
mode, at a quarter of the input, the eye falls below 0.7 UI on 2 samples (0.49 and 0.58 UI) and the output never
crosses zero on 4 others (``signoff sim`` of ``rx_quarter_155`` with a 30-sample row, run once outside CI). In the
two samples that were probed (their decks rerun with those nodes saved), the stage-2 outputs that the loop nulls sit
16 and 35 mV off while the integrator's summing nodes lie within 2 mV of each other, so the two 8.7 Mohm input
resistors carry currents about 2 to 4 nA apart into the summing nodes. Stage 3 and the buffer add little to that
offset. The correction range reaches 102 uA or more at every corner in both modes. It is least at slow_hot_bcs in
the 155 Mb/s mode, where the transimpedance from pd_in to the stage-2 outputs is a third of its value at tt. The
main correction device keeps 166 mV or more of saturation margin at the nominal input at the five corners
(``dc_loop``) and 117 mV or more at the crossings (doc/crossings.rst). Over 20 fixed-seed mismatch samples at
fast_cold_wcs, where the margin is least, it spreads from 114.4 to 224.7 mV (622 Mb/s) and from 148.1 to 315.6 mV
(155 Mb/s), from ``signoff sim signoff/thrurx.toml dc_loop --corner fast_cold_wcs --samples 20``, run once outside
CI. In one of those samples ngspice found no operating point (its own and its transient one both failed), so it
gives no figure.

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
     - 554.5 against 552.5
     - 470.1 against 475.7
     - 634.0 against 624.6
     - 519.7 against 506.7
     - 560.2 against 569.1
   * - bw_622_err_pct (at most 10)
     - 0.35
     - 1.18
     - 1.49
     - 2.57
     - 1.56
   * - bw_155, model against the extracted receiver (MHz, not judged)
     - 125.6 against 118.8
     - 104.3 against 96.1
     - 147.9 against 144.6
     - 131.1 against 127.7
     - 119.3 against 111.4

At tt the bench runs 10,000 bits of PRBS7 at 622.08 Mb/s through the model with acquisition, release and the
receiver's input-referred noise added as a fixed-seed source shaped to the density of a .noise run of the extracted
receiver. The horizontal eye is 0.970 UI with no error, against the stretch row's 0.75 UI. Records of this length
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
     - 315 mV
     - 330 mV
     - 294 mV
     - 271 mV
     - 356 mV
   * - overshoot, 622 Mb/s
     - 19.7%
     - 24.9%
     - 7.5%
     - 2.5%
     - 26.3%
   * - common mode, 622 Mb/s
     - 1003 to 1104 mV
     - 923 to 1062 mV
     - 1097 to 1137 mV
     - 995 to 1017 mV
     - 1023 to 1186 mV
   * - swing, 155 Mb/s
     - 150 mV
     - 154 mV
     - 144 mV
     - 126 mV
     - 172 mV
   * - overshoot, 155 Mb/s
     - 10.9%
     - 13.8%
     - 3.2%
     - 0.1%
     - 16.1%
   * - common mode, 155 Mb/s
     - 810 to 852 mV
     - 759 to 812 mV
     - 866 to 887 mV
     - 788 to 796 mV
     - 836 to 903 mV
   * - limiting ratio, 622 Mb/s
     - 0.984
     - 0.992
     - 0.963
     - 0.940
     - 0.994
   * - limiting ratio, 155 Mb/s
     - 0.997
     - 0.998
     - 0.987
     - 0.954
     - 0.998

The output is limited at the nominal input in both modes. The limiting ratio, printed by ``rx_ten_622`` and
``rx_ten_155``, is the settled level at the nominal input over the settled level at ten times the input, taken for
each polarity with the measure above and given for the worse one. Each of those benches runs a second receiver at
the nominal input beside the one at ten times it, in the same mode and run. The rows limiting_622 and limiting_155
ask for 0.89 or more (within 1 dB of the limited level) at every corner. The ratio is least at slow_hot_bcs, where
the bcs loads and the slow devices at 85 C give the least gain. The overshoot comes from the buffer's tail node,
which follows the stage-3 swing, and settles well inside a bit. The common mode moves with the data edges, and it
stays above the 0.65 V that the sampler pair needs.

The sampler's input pair must therefore accept the following range, taken from the same run at the five corners:

.. list-table::
   :header-rows: 1

   * - Quantity
     - 622 Mb/s
     - 155 Mb/s
   * - settled differential level, least
     - +-271 mV
     - +-126 mV
   * - largest differential peak (level with overshoot)
     - +-449 mV
     - +-199 mV
   * - common mode
     - 0.92 to 1.19 V
     - 0.76 to 0.90 V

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
   (rx_ac). The band is 476 to 625 MHz at 622 Mb/s and 96 to 145 MHz at 155 Mb/s, and the high-pass corner is
   19 to 60 kHz. The released offset loop leaves up to 1.8 dB of peaking between 170 and 320 kHz, above the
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
* The limiter's three stages and the output buffer switch to longer loads and smaller tails in the 155 Mb/s mode,
  so that the output stays limited at 0.9 V. The original's limiting amplifier is a chain of common-source stages
  with active feedback (Section 2), and only its supply and the TIA's feedback change with the rate.

The original reports under 5 pJ/bit at every rate once supply and feedback are scaled, against 63.4 pJ/bit at
1 Gb/s without scaling (Section 3). thrurx takes 11.9 pJ/bit at 622 Mb/s (7.39 mW) and 17.2 pJ/bit at 155 Mb/s
(2.67 mW) at tt, the sequencer included. Run from 1.2 V with full tails, the low rate would cost the 622 Mb/s
mode's power, or 47.5 pJ/bit (an estimate from the 622 Mb/s figure, not a simulation), so scaling saves a factor of
2.8. The energy per bit stays above the original's because both rates lie below the original's range with blocks of
the same kind, and because the 155 Mb/s mode's power falls to 36% of the 622 Mb/s mode's while its rate falls to
25%.
