Design review
=============

The architecture was reviewed before design by readers who had no part in it. They worked concrete cases from the
kit's figures without simulation and reported faults only where they could show a failing case. A second reading of
the plan added cases R13 to R17, and the cases from R18 on were found in design and layout.
Each finding below gives its failing case, its severity, the fix taken in the design, and the test or run that
covers it. "Sign-off" means a row of ``signoff/thrurx.toml`` run by ``signoff run`` in CI. A run that belongs to a
later part says so and is listed in ``signoff/pending``. R24 to R30 were found when the sign-off grew from three to
five corners, by a review of the signed-off design and in the repairs that followed. R31 to R38 come from a review
of the sequencer's power-down draw and bench, the benches' timing and the TIA's power wiring, R39 to R43 from
runs over the input range and the plan's second review, and R44 from a run of the output's limiting.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - A passive RC offset loop must carry the correction pair's standing gate voltage as the average of the
       limited output, which skews the duty cycle by 0.3 to 0.85 UI.
     - high
     - Active-RC integrator between the limiter and a low-transconductance correction pair. The standing error at
       the limiter output is the integrator's input error, 8 mV against 0.7 V of limited swing.
     - Sign-off rows eye_622, eye_155 (tt) and errors_622, errors_155 (every corner), and the stretch row
       model_eye_622: 10,000 bits of PRBS7 on the model with the offset loop closed and the input-referred noise
       added.
   * - R2
     - With its gates at the limiter's common mode the correction pair sits in triode in the 622 mode at fast_hot.
     - high
     - The integrator sets its own output common mode from a replica of the correction device above its tail, so
       the device keeps 90 mV or more of saturation margin at the five sign-off corners. At the ff_wcs_hot_low and
       ff_wcs_hot_high crossings the margin falls to 7 and 8 mV in the 622 mode, because the wcs resistors raise the
       replica's drop while fast hot devices lower V*.
     - ``dc_loop`` prints the pair's gate-source, drain-source and saturation margin (``corr_sat_*_mv``) and its
       tail voltage at every corner. Rows offset_pm_* and wake_* at fast_hot. ``make crossings``, outside CI, for
       the crossings (doc/crossings.rst).
   * - R3
     - At slow_cold an NMOS array switch at a V* near 0.6 V has too little overdrive from a 1.14 V gate.
     - high
     - V* taken per corner (0.51 to 0.65 V). Switches 20 um by 0.5 um at the output end of their segments, 1.3 kohm
       against a 48 kohm segment at slow_cold. The fixed segment holds most of the conductance and at most two
       switches are closed.
     - ``tia_ac`` prints the switch's gate-source voltage, threshold and overdrive (154 mV at slow_cold). Rows
       zt_622, zt_match, bw_622 and tia_pm_622 at slow_cold.
   * - R4
     - Acquisition budgeted at tt and small signal leaves 6 to 18 mV at release at 155 slow_cold.
     - high
     - Fast resistance chosen at 155 slow_cold (unity gain 9 MHz there), integrator shorted in power-down, N_ACQ
       set from the wake runs. See also R18.
     - Rows wake_622, wake_155 at every corner and wake_*_mismatch over 20 samples.
   * - R5
     - A 10 uA reference cannot recharge the tail lines within the wake-up window.
     - high
     - The mirror line stays biased through power-down from the bench reference. Tails are cut by series switches,
       and cancelling capacitors hold the line when the switches close.
     - Rows wake_* and powerdown_*.
   * - R6
     - A supply ramp with enable high spends acquisition before the rails are up.
     - high
     - The bench holds reset until both rails are within 5%, and start-up is measured from its release.
     - Rows startup_622, startup_155 at every corner.
   * - R7
     - A mode change while enabled runs one mode's code at the other mode's supply.
     - medium
     - The sequencer latches mode when en rises and ignores changes while enabled. thrurx takes the latched copy.
     - Row logic_bench: the self-checking testbench (``make logic``) toggles mode while enabled in both modes and
       compares mode_q and therm with its reference model on every clock.
   * - R8
     - The power-down bench would measure the fixtures' current.
     - medium
     - ``powerdown`` measures thrurx's own vdda pin and the gate drivers' vddd rail. Fixtures have their own
       supplies.
     - Rows powerdown_622, powerdown_155.
   * - R9
     - The header widths did not fit the power-down leakage budget at fast_hot.
     - medium
     - Headers of 240 um (TIA and replica) and 96 um (limiter stage 1). Tailed stages are cut by series switches.
     - Rows powerdown_622, powerdown_155 (1.77 and 1.41 uA at fast_hot, the sequencer's power-down draw with the
       clock running included).
   * - R10
     - One MIM pole integrates too much noise at 155 Mb/s.
     - medium
     - Second-order band limit from the banks on limiter stages 1 and 2.
     - Row noise_155.
   * - R11
     - Acquiring on live data freezes a pattern-dependent offset.
     - medium
     - The input must hold its mean current until acq falls (a burst preamble), stated in the datasheet.
     - The run ``make preamble-case`` at tt on the extracted TIA, once outside CI on the five-corner design: neither
       mode makes an error after release (least margin 304 mV at 622 Mb/s and 135 mV at 155 Mb/s), with eyes of 0.88
       and 0.89 UI over the last microsecond of the 3.0 us record. Before the offset loop moved to the stage-2
       outputs, the 155 Mb/s mode had not recovered within 3.0 us. Figures in the datasheet's port rules.
   * - R12
     - rhigh's spread would push the 155 Mb/s pole out of its window.
     - note
     - The band-limiting loads are rppd.
     - Row bw_155 at every corner (96 to 145 MHz on the extracted TIA).
   * - R13
     - A preamble held at a one or a zero acquires the wrong threshold, and the start of every burst is lost.
     - high
     - Port rule: until acq falls the input sits at the mean current of the coming data (10 uA), not at a one or
       zero level. It is in the datasheet's port rules, and every bench holds the mean before its data.
     - Benches ``wake`` and ``rx_prbs`` hold 10 uA before the data. The run ``make preamble-level`` at tt on the
       extracted TIA, once outside CI on the five-corner design, holds a one: no error after release in either
       mode (least margin 302 and 119 mV), and eyes of 0.91 and 0.85 UI 6 to 7 us later. Before the offset loop
       moved to the stage-2 outputs the same run gave errors for 570 ns at 622 Mb/s.
   * - R14
     - Power-down needed the clock: with enable dropped and the clock stopped, en stayed high. With the clock
       running, the registers drew about 15 uA in power-down.
     - high
     - enable low clears every register asynchronously, so en falls with no clock edge. A latch-based gate stops
       the sequencer's clock while enable is low.
     - Row logic_bench: the testbench stops the clock in power-down and drops enable with the clock stopped, and
       checks the power-down values at once. The clock left running in power-down is R31.
   * - R15
     - Mode and enable raised on one clock edge latched the old mode for a whole burst.
     - medium
     - mode is quasi-static by port rule (it may change only while enable is low, no later than enable rises) and
       is sampled without a synchroniser on the edge at which en rises, at least one clock period after enable
       rose. No extra cycle is added to the wake-up time.
     - Row logic_bench: the testbench raises mode with enable in both directions, and raises enable at five
       phases of the clock in each mode. The setup of mode to that edge is timed by the flow (rows flow_setup_*).
   * - R16
     - With vdda high and vddd low the released transmission gate leaks into the integrator and raises the
       high-pass corner.
     - medium
     - The PMOS gates of the switches take acqb from a vdda-domain inverter, so an open PMOS sees no forward drive.
       Each fast path is a T switch whose midpoints are shorted together after release, so what the outer gates
       leak flows between la_p and la_n and not into the summing nodes.
     - ``make rail-skew``, outside CI: rx_ac and rx_prbs at ff, 85 C, vdda 1.26 V and 0.945 V with vddd 1.14 V.
       Figures in doc/crossings.rst.
   * - R17
     - The wake bench did not fix the phase of enable against the clock, which is worth one clock period.
     - medium
     - ``wake`` raises enable 0.5 ns after a clock edge, so the synchroniser's first stage misses it and every
       wake-up figure holds the full synchroniser delay (25.5 ns from enable to en).
     - Rows wake_* and wake_*_mismatch.
   * - R18
     - Found in design: with the 155 mode's fast resistance the 622 mode lost its virtual ground during
       acquisition and cycled between the ends of the correction range (8.6 mV left at release, 3.7 us wake-up).
     - high
     - Fast resistance four times larger in the 622 mode by a bypassed resistor, and 120 uA in the integrator
       amplifier. The bypassed resistor went with R25.
     - Rows wake_622 and offset_pm_acq_622.
   * - R19
     - Acquisition settled about 30 ns after en at every corner, but the release of acq kicked the TIA output by
       0.6 mV (slow_cold) to 1.5 mV (fast_hot) for under a nanosecond. Wherever the kick crossed the 1 mV band the
       wake-up figure jumped from about 50 ns to the release instant (129 ns), and it did at five of the six
       crossings.
     - medium
     - The nmos half of each acquisition switch let go 0.15 ns before the pmos half. 75 kohm in the acq and acqb
       lines of the switches stretch the release edge to a few nanoseconds, which cut the kick to 0.1 mV or less.
       N_ACQ is 10, set from the slowest acquisition over the corners, the crossings and the mismatch samples
       (design notes, Acquisition count).
     - ``wake`` prints kick_*_mv and acq_*_ns at every corner and sample (0.13 mV at most over 20 samples). Rows
       wake_* and wake_*_mismatch. ``make crossings``, outside CI.
   * - R20
     - The output swing at the sampler fell to +-87 mV in the 155 mode at fast_hot, against about +-145 mV at tt
       and the 200 mV peak-to-peak planned, and the 622 mode overshot by about 20% at slow_cold. Neither was printed.
     - medium
     - No change to the circuit, because the eye and error rows hold at every corner. The sampler's input range
       (levels, peaks and common mode in each mode) is given in the datasheet from the run that prints them.
     - ``rx_prbs`` prints swing_*_mv, overshoot_*_pct and cm_min_*_mv, cm_max_*_mv at every corner. Rows eye_*
       and errors_*.
   * - R21
     - A switched segment written as one rhigh of the merged resistance (l = 24.76 um) does not match eight drawn
       units of 3 um, because signoff's LVS merges series resistors and compares lengths within 1%.
     - high
     - spice/tia.sp is written device for device as drawn, eight units a segment. The transimpedance did not move
       (65.24 and 64.96 dBohm at tt).
     - lvs of ``signoff/tia.toml`` in CI, and its planted fault (one fixed unit 10% short).
   * - R22
     - Found in layout: with the extracted TIA the 155 Mb/s band fell to 89.4 MHz at slow_cold against the 90 MHz
       limit, from the capacitance of the switch nodes and the tia_fb bus.
     - high
     - Both limiter banks 5% smaller, which moved the band to 92 to 154 MHz over the corners. noise_155 rose to
       98.6 nA against 100 nA.
     - Rows bw_155 (every corner) and noise_155 (tt), on the extracted TIA.
   * - R23
     - Found in a scratch Icarus run: with enable low from time zero, clear_n never falls after the simulation
       starts, so the sequencer's registers stay unknown. After the first enable only en becomes known, and acq,
       mode_q and therm stay unknown for the whole first burst, because the counter and the mode latch start
       unknown.
     - medium
     - First fixed by writing clear_n as always_comb, which hid the race (R35). clear_n is now a plain AND, and the
       benches drive rst_n and enable from unknown after time zero (design notes, Registers cleared by a race at
       time zero).
     - Row logic_reset: the reset test drives reset, enable and mode in all combinations, clocked and unclocked,
       and counts every unknown output, at three parameter points.
   * - R24
     - At slow_hot_bcs (ss, bcs, 85 C, rails -5%) the rhigh array is at its lowest and the TIA's loop gain in the
       155 mode about 1.3, so zt_155 was 59.22 dBohm and zt_match 1.72 dB. The 155 code was already the fixed
       segment alone.
     - high
     - The fixed segment is one unit beside two in series (3.07 kohm), with codes 1 (155) and 4 (622), which
       raises both modes and centres their difference between slow_hot_bcs and fast_cold_wcs (design notes,
       Transimpedance short in the 155 mode at slow_hot_bcs).
     - Rows zt_622, zt_155 and zt_match at the five corners. ``make crossings``, outside CI.
   * - R25
     - The acquisition loop held the whole limiter, so its crossing in the 155 mode spread 14 to 1 with the
       limiter's gain (2.8 MHz at slow_hot_bcs, 40 MHz at fast_cold_wcs). Margin was 41.8 deg at fast_cold_wcs,
       and at slow_hot_bcs the acquisition had not settled at release.
     - high
     - The integrator takes the limiter's stage-2 outputs. Its fast resistors and the correction pair's source
       resistors are rhigh, the fast switches are four times wider, one fast resistor serves both modes and the
       integrator capacitors are 2 pF. The crossing spreads 5.3 to 1 in the 155 mode (design notes, Acquisition
       margin at fast_cold_wcs).
     - Rows offset_pm_acq_*, offset_pm_rel_*, hp_*, wake_* and wake_*_mismatch. ``dc_loop`` prints the crossings
       (``ugf_*_mhz``) and ``wake`` the acquisition times and settled flags at every corner and sample.
   * - R26
     - noise_155 was 98.6 nA against 100 nA. The replica's feedback unit and input device gave 35% of the output
       noise power, and the replica in all 46%.
     - medium
     - The replica's feedback is two units in parallel (the 622 feedback) with a 350 fF dummy input, which halves
       its feedback's noise power at the same main feedback. The higher 155 feedback of R24 lowers every source
       after it (design notes, Replica noise).
     - Row noise_155 at tt, and the noise contributions in the design notes.
   * - R27
     - Found in design: the integrator's summing nodes sit at the stage-2 common mode, 0.91 V at fast_hot 622,
       where its single-stage amplifier has a gain of 3. With equal correction halves it had to hold 57 mV of
       standing output, and the acquisition at fast_hot 622 drifted and did not settle (wake_622 159 ns, 1.7 mV
       kick).
     - high
     - The correction pair is 2:1 on the equal feedback of main and replica, so it sinks the 10 uA average with
       equal gates and the integrator needs no standing output. The pair then passes common mode, so the
       integrator's reference gives 12.5% of the 155 Mb/s noise power, and an average far from 10 uA needs a
       standing output again (design notes, Integrator amplifier at the stage-2 common mode).
     - Rows wake_* at every corner and wake_*_mismatch, with ``acq_*_settled`` printed. Row noise_155.
   * - R28
     - The higher 155 feedback and the offset loop's resistors on the stage-2 outputs took bw_155 to 87.7 MHz at
       slow_cold.
     - high
     - Both limiter banks 8% smaller (1.01 and 0.57 pF). The band spreads 1.71 to 1 over the corners against the
       window's 1.78 to 1, so about 2% of margin stays at each edge.
     - Row bw_155 at the five corners. ``make crossings``, outside CI.
   * - R29
     - The sign-off ran three corners, and the crossings run six of the sixteen extreme combinations of MOS,
       passives, temperature and rails, so MOS and passives at opposite ends were never run.
     - medium
     - Five locked corners in the sign-off, and ``make crossings`` runs the other twelve extreme combinations and
       both rail skews.
     - doc/crossings.rst, from one run of ``make crossings`` outside CI.
   * - R30
     - Found in the flow: with the new codes clock-tree synthesis placed a load cell whose output has no net, and
       the timing script counted it as a driver without extracted parasitics, which failed the flow bench.
     - low
     - A driver with no net is left out of that count.
     - Rows flow_*.
   * - R31
     - The datasheet lets the clock run in power-down, but clock-tree synthesis buffered clk ahead of the gate and
       added delay buffers there, so the flow's power report gave 15 to 19 uW in that state (slow and typical
       libraries). The powerdown bench took only the report's leakage column (46 nA).
     - high
     - The gate sits at the clock root: its latch is opened by !clk & enable and cleared by enable, the flow maps it
       cell for cell and builds the tree behind it only, and the flow fails if clk drives any other cell. The
       include holds the report's Total for each state, power-down as the larger of the slow and fast libraries
       (design notes, Clock buffers running in power-down, Gate latch on the free-running clock).
     - Rows powerdown_622 and powerdown_155 draw the sequencer's power-down current with the clock running from
       benches/sequencer_power.inc, which the flow bench holds to a fresh report within 10%. Rows flow_*.
       tests/test_flowreport.py reads reports whose Total differs from their leakage.
   * - R32
     - ``make logic`` ran at one parameter point. At the codes 2 and 0 it was written for, a sequencer that loads
       its word only in the 622 Mb/s mode, or forces the 155 Mb/s word to zero, passed with 0 failures. At today's
       codes 4 and 1 only bit 0 of therm caught them.
     - medium
     - The testbench and the reset test run at the codes of benches/sequence.inc, at codes 15 and 7 with
       N_ACQ = 16, and at codes 9 and 3 with N_ACQ = 1. N_ACQ below 1 stops elaboration.
     - Rows logic_bench and logic_reset, each point printing its own figures. Planted faults word_622_only and
       zero_155_word. tests/test_sequencer_build.py builds at N_ACQ = 0 (refused) and 1.
   * - R33
     - The PRBS7 start (460 ns), the eye windows (465 and 470 ns), the clock length (40 cycles) and the port-rule
       preamble (362.2 ns) were typed in, although they follow from N_ACQ. With N_ACQ of 18 or more the data and
       the eye window fall inside acquisition, and nothing fails.
     - medium
     - rxmeasure/timeline.py derives them from benches/sequence.inc, and the decks, the Makefile and the
       measurements take them from it (design notes, Instants typed in that follow from the acquisition count).
     - Rows data_after_release_622 and data_after_release_155 (rx_prbs measures the fall of acq), and
       tests/test_timeline.py. One run of rx_prbs at tt with N_ACQ = 18, outside CI: 0 errors, data 95.7 ns after
       release.
   * - R34
     - The SDC timed enable as synchronous, 0.5 to 3 ns after a clock edge, while the RTL takes it in
       asynchronously.
     - low
     - enable and rst_n are false paths, and the gating check on the clock gate's AND, launched by its latch, stays
       timed. mode, which changes only while enable is low, is bounded by one period. The datasheet states that
       enable and rst_n are asynchronous.
     - Rows flow_setup_* and flow_hold_*, and the flow's check_setup, which must report no unconstrained path.
   * - R35
     - The reset test passed because clear_n was written as always_comb to give Icarus an event at time zero, so
       it checked the simulator and not the design.
     - medium
     - clear_n is a plain assignment, and both logic benches drive rst_n and enable from unknown after time zero.
     - Row logic_reset at three parameter points.
   * - R36
     - The TIA's header drain reached vtop through one 0.3 um metal2 riser and one Via2 carrying about 2.4 mA, four
       and six times the kit's limits (process specification, section 2.15). vtop ran on 0.3 um metal3 with one
       cut a load, the stages returned through the tap strip to a 0.2 um vss pin, vdda was a point pin, and the
       farthest load sat about 40 mV below the header's drain. Extraction is capacitance only, so no check saw it.
     - high
     - Every power path and cut array is sized from its largest current over the five corners, vdda and vss have
       pin straps, and the estimated drop from the header to the loads is 0.6 mV at fast_hot (design notes, Power
       wiring).
     - The current-density table in the design notes, from an operating-point run outside CI. drc and lvs of
       ``signoff/tia.toml``, and every row on the extracted TIA.
   * - R37
     - The main loads were 2 um rppd and the replica's 1 um, so their ratio hung on the width bias (about 1.5%),
       which no corner shows.
     - low
     - Each main load is two of the replica's units, drawn on either side of it. The local feedback resistors are
       folds of the same unit, side by side but not interleaved, because interleaving them doubled the wiring on d1
       and d2 (design notes, Interleaved feedback resistors on the stage nodes).
     - lvs of ``signoff/tia.toml``. Rows zt_*, tia_pm_* and replica_pm_*.
   * - R38
     - The datasheet gave 23 fF of wiring on pd_in, but the 120 nodes inside the switched segments carry another
       78 fF, which pd_in sees through the rhigh units below about 300 MHz.
     - low
     - The input capacitance is stated at 100 MHz and 1 GHz in both modes.
     - ``tia_ac`` prints cin_*_ff at every corner on the extracted TIA. Figures in the datasheet.
   * - R39
     - At a quarter of the input (5 uA pp on 2.5 uA) the 622 Mb/s output at fast_hot sat between -245 and -2 mV and
       never crossed zero, and the 155 Mb/s eye was 0.56 UI, because the 2:1 correction pair needs a standing
       integrator output away from a 10 uA average and the single-stage integrator has a gain of 3 there.
     - high
     - The third recorded attempt (doc/attempts/input_range_3.rst): a correction pair returned to vdda with a
       170 uA tail, a 10 uA base current into pd_in and a two-stage integrator whose common mode settles through
       cross-wired fast resistors (design notes, Offset loop).
     - Rows errors_quarter_* and eye_quarter_* (``rx_quarter_622`` and ``rx_quarter_155``, every corner): 0 errors
       and eyes of 0.900 UI or more at the five corners.
   * - R40
     - At ten times the input (200 uA pp on 100 uA) the 622 Mb/s output at slow_cold stuck at -325 mV after 206 ns
       of data, the 155 Mb/s output made 57 errors at slow_cold and 26 at slow_hot_bcs, and the 155 Mb/s eye at tt
       was 0.51 UI. The 70 uA that the correction cannot hold reached the TIA's second operating point (R43).
     - high
     - The TIA's overload clamp (R43), then the wider correction (R42).
     - Rows errors_ten_* and eye_ten_* (``rx_ten_622`` and ``rx_ten_155``, every corner): 0 errors and eyes of
       0.842 UI or more at the five corners.
   * - R41
     - The main correction device had 7 and 8 mV of saturation margin at the ff_wcs_hot_low and ff_wcs_hot_high
       crossings, and one of 20 mismatch samples there put it 51 mV into triode.
     - medium
     - The correction of the third attempt (R39) keeps 166 mV or more at the five sign-off corners and 117 mV or
       more at the crossings.
     - Rows corr_saturation_622 and corr_saturation_155 (``dc_loop``, every corner), met. The same rows are in
       runs/crossings.toml (``make crossings``, outside CI, doc/crossings.rst). At fast_cold_wcs, the
       corner where the margin is least, 20 fixed-seed mismatch samples of ``dc_loop`` (``signoff sim
       signoff/thrurx.toml dc_loop --corner fast_cold_wcs --samples 20``, outside CI) gave 114.4 to 224.7 mV in the
       622 Mb/s mode and 148.1 to 315.6 mV in the 155 Mb/s mode, and one sample found no operating point. In 4
       samples the bench's loop-gain measurement refused the cut loop of the 155 Mb/s mode (a loop gain at 10 Hz
       that is not positive), and the other 15 gave acquisition margins of 47.7 to 58.2 deg there.
   * - R42
     - Plan review, finding 16: a 100 uA average at ten times the input leaves 70 uA on a 30 uA correction, so the
       threshold sits at 0.85 of each edge.
     - high
     - The third recorded attempt (R39), and the limiter gain added before the stage-2 outputs in the 155 Mb/s
       mode (R44), which lifted the range at slow_hot_bcs from 66.4 to 102.3 uA.
     - Rows correction_range_622 and correction_range_155 (``dc_range``, every corner): 120.4 uA or more at
       622 Mb/s and 102.3 uA or more at 155 Mb/s. noise_155 is 81.0 nA at tt against the project's 95 nA (row
       noise_155_margin).
   * - R43
     - Plan review, finding 17: the TIA's branch where stage 1 goes into triode lay 0.16 V from the feedback line at
       slow_cold 155, so 52 uA gave a second operating point with the input near 0.8 V.
     - high
     - An overload clamp on pd_in, a 4 um device driven by a detector on stage 1, with its twin on the replica. It
       starts above the linear range, at 41 uA (slow_cold 155) to 229 uA (fast_hot 622), and moved noise_155 by
       0.2 nA (design notes, TIA).
     - Rows tia_branch_622 and tia_branch_155 (``tia_branch``, an open-loop sweep of the extracted TIA): a second
       operating point needs 404 uA or more at the five corners. Rows errors_ten_* at slow_cold.
   * - R44
     - The nominal input left the 155 Mb/s output at 0.42 of its limited level at slow_hot_bcs, 0.72 at fast_hot.
     - high
     - Mode-switched loads and smaller 155 Mb/s tails in every stage (design notes).
     - Rows limiting_622, limiting_155 (rx_ten_*, every corner).

Planted faults
--------------

Each fault is a slip that a designer could make, kept as a patch in tests/faults/ and planted in a copy of the
project by ``signoff run``. The figures are those of the CI run on a clean clone, except the model's, which come from
``signoff sim signoff/thrurx.toml model --corner tt`` on a patched copy, run once outside CI.

.. list-table::
   :header-rows: 1
   :widths: 22 30 14 34

   * - Patch
     - Fault
     - Caught by
     - Effect
   * - acq_polarity.patch
     - the offset loop's slowed switch lines take acqb and acq the wrong way round, so the fast resistors are in
       after release
     - row hp_622
     - high-pass corner 6.21 to 7.05 MHz against 100 kHz
   * - stage1_bank_inverted.patch
     - the limiter's stage-1 MIM bank switched by the inverted mode, so it is closed at 622 Mb/s
     - row bw_622
     - bw_622 292 to 403 MHz against 430 MHz. At tt the model's fitted stage-1 pole falls from 1866 to 503 MHz and
       its printed bw_622 from 554.5 to 370.8 MHz (-33%), 7.4% from the faulted receiver.
   * - short_rhigh_unit.patch (``signoff/tia.toml``)
     - one fixed rhigh unit of the TIA drawn 10% short
     - lvs
     - the drawn resistor no longer matches the schematic
   * - early_release.patch
     - the acquisition counter releases acq one clock cycle early
     - row logic_bench
     - 49, 49 and 261 failures in the sequencer's testbench at its three points
   * - word_622_only.patch
     - the sequencer loads its mode and word only in the 622 Mb/s mode
     - row logic_bench
     - 397, 553 and 163 failures at the three points
   * - zero_155_word.patch
     - the sequencer loads an all-zero word in the 155 Mb/s mode
     - row logic_bench
     - 397, 553 and 163 failures at the three points
