Design notes
============

Each note records a design failure met while the first circuit was built, with its cause and the fix taken. The
figures come from scratch runs of single blocks at the named corner, or from ``signoff sim`` on the schematic.

TIA
---

Three plain stages oscillate
   Cause: a resistor-loaded stage whose output sits at its own input level has a gain of (gm/Id) times the drop
   across its load, about 4 at 1.2 V. Three such stages gave 38 dB of loop gain against a 200 MHz input pole and
   three stage poles near 1.5 GHz, with -30 deg of phase margin.
   Fix: stages 2 and 3 are shunted from drain to gate (2.2 and 3 kohm), which lowers the loop gain to about 20 dB
   and leaves the operating point where it was, and a 24 fF MIM across the array adds a zero to the loop. The plan called for
   plain resistor-loaded stages, and this is the change from it.

A second operating point with one local resistor
   Cause: with only stage 2 shunted, a large input drove stage 1 into triode and pulled d2 down through the shunt,
   so stage 3 turned off and its output rose. At slow_cold 155 the line in = out + 10 uA x Rf crossed that branch
   again, and the DC solution settled with the input at 0.80 V and no loop gain.
   Fix: stage 3 is shunted too, which holds d2 up. The least distance from the line to the branch, swept open-loop,
   is 0.16 V at slow_cold 155 against 0.06 V of largest photocurrent times Rf.

Narrow band in the 155 mode at slow_cold
   Cause: at 0.855 V the TIA's loop gain fell to 8 dB and its own band to 260 MHz, which took the receiver's
   155 Mb/s bandwidth to 86 MHz.
   Fix: weaker local feedback (2.2 and 3 kohm instead of 1.8 and 2.5 kohm) raised the TIA's band to 340 MHz at
   that corner, with 63 deg of margin left at fast_hot in the 622 mode.

Array segments written as single devices
   Cause: 120 rhigh units in the switched segments cost a quarter of the run time of the transient benches.
   Fix: each segment of eight units is written as one rhigh of the same resistance (within 1% at every corner).
   The layout will draw the eight units. Because the model lumps a resistor's parasitic capacitance at its
   terminals, the fifteen single devices put about 23 fF more on pd_in than the drawn units will, which errs on the
   slow and noisy side. The drawn array needed the units back in the schematic (see Layout).

Where the 155 Mb/s noise comes from
   The .noise contributions of rx_noise at tt on the schematic (96.0 nA in all, run once outside CI with a summary
   per device) put 71% of the output noise power in the TIA, 16% in the offset loop and 12% in the limiter. The
   largest single source is the replica's feedback unit XRFR (27%). It is one rhigh unit against the main TIA's two,
   so its current noise is half as large, but the replica's output is divided by half the transimpedance when it is
   referred to pd_in, which makes it twice the fixed segment's power. Next come the replica's input device (8%),
   the two units of the fixed segment (6.5% each), the main input device (5%), the reference half of the
   correction pair with its source resistor (7%) and the two halves of limiter stage 1 (3.5% each). Capacitance
   on pd_in only acts through the input devices' noise at the top of the band, which is why 60 fF more on pd_in
   moved the figure by 0.3 nA. The margin is spent by a wider band, not by the extracted wiring: the drawn TIA
   gave 96.5 nA, and the banks trimmed for it give 98.6 nA. These figures are those of the design before the
   replica's feedback was doubled (see the next notes).

Transimpedance short in the 155 mode at slow_hot_bcs
   Cause: the corner puts the rhigh array at its lowest (bcs, and -2300 ppm/K at 85 C) and the devices at their
   slowest at 0.855 V, where the TIA's loop gain falls to about 1.3, so the transimpedance is only 0.57 of the
   feedback resistance. ``signoff sim`` of tia_ac on the extracted TIA gave zt_155 59.22 dBohm and zt_match 1.72 dB
   there, while fast_cold_wcs put the 155 mode 0.33 dB above the 622 mode. The 155 code was already the fixed segment
   alone, so no code could raise it.
   Fix: the fixed segment is one unit beside two units in series (1.5 units of conductance, 3.07 kohm) in place of
   two units in parallel, and the codes are 1 in the 155 mode (2.83 kohm) and 4 in the 622 mode (2.3 kohm). Both
   modes gain transimpedance, the 155 mode 0.8 dB more than the 622 mode, which centres the mode difference between
   the two new corners. tia_ac on the extracted TIA then gave 62.04 and 61.31 dBohm at slow_hot_bcs and a mode
   difference of at most 1.14 dB (fast_cold_wcs) over the five corners. Four closed switches at 622 carry a quarter
   of the feedback conductance, and their on-resistance at slow_cold is 3.5% of a segment, so they move the
   transimpedance by under 0.1 dB.

Replica noise
   Cause: the replica's one feedback unit had twice the main feedback resistance, and its output is referred to pd_in
   through the main transimpedance, so its unit gave 27% of the 155 Mb/s noise power and the replica in all 46%,
   although the replica only supplies the limiter's reference level and the correction pair's return.
   Fix: the replica's feedback is two units in parallel (2.3 kohm, the 622 feedback), its dummy input capacitor 350
   fF and its feedback capacitor the twin of XCF, so it keeps the main TIA's time constants. Its feedback then gives half
   the noise power of before at the same main feedback. The correction pair's 2:1 ratio now puts the two halves into
   equal transimpedances, so the integrator's common mode is no longer rejected (see Offset loop).

Where the 155 Mb/s noise comes from, five corners
   The .noise contributions of the same scratch run on the schematic TIA, with the present circuit, total 81.5 nA
   against 81.6 nA on the extracted TIA in ``signoff sim`` of rx_noise. The TIA holds 59% of the output noise power,
   the offset loop 28% and the limiter 12%. The replica gives 29% in all, of which its two feedback units give 12.8%
   and its input device 7.3%. The fixed segment gives 13.7% (its single unit 9.2%) and the main input device 5.9%.
   The integrator's common-mode reference gives 12.5%, because the 2:1 correction pair on equal transimpedances
   passes common mode at two thirds of the differential gain. The correction pair with its tail gives 6.7%, the
   integrator's common-mode feedback 4.5%, and the two halves of limiter stage 1 3.3% each.

Load ratio left to the width bias
   Cause: the main loads were 2 um rppd and the replica's 1 um, so the main to replica ratio hung on the kit's width
   bias, which moves it by about 1.5%. No corner shows it, because the kit's rppd corners change only the sheet
   resistance. The local feedback resistors were split the same way.
   Fix: each load is two of the replica's 1 um by 7.74 um units in parallel, drawn on either side of the replica's
   unit. RL2 and RL3 are two folds in parallel and RL2R and RL3R one fold each, a fold being two 1 um half units in
   series (8.375 um for RL2, 11.475 um for RL3). The halves are shorter than half the old replica units because a
   fold carries the end resistance twice, so a fold keeps the replica's old 4.44 and 6.04 kohm in the kit's model at
   tt. The main loads and feedback resistors are 0.3% lower than before (1029, 2222 and 3018 ohm).

Second operating point under a large photocurrent
   Cause: with pd_in forced open-loop, the current that the array and the amplifier take from it, I(v), rises from
   zero near V* until the output reaches its floor. Beyond that, stage 1 goes into triode, d1 collapses and pulls
   d2 down through RL2, the output rises again and I(v) falls to a local minimum. Any photocurrent above that minimum
   can hold the loop on the upper branch, with pd_in near 0.8 V and no loop gain. ``signoff sim`` of tia_branch put
   the minimum at 131 uA (622 Mb/s) and 44.7 uA (155 Mb/s) at slow_cold, and at 88 to 292 uA in the 155 mode at the
   other corners, against the 200 uA of ten times the nominal input. At slow_cold 155 the output floor is 0.47 V and
   the feedback 3.74 kohm, so the feedback alone cannot take 200 uA with pd_in below vdda, and a second path is
   needed.
   Fix: an overload clamp XMK (4 um) from pd_in to vss, whose gate is held near vss by a detector on d1 (XMD, a fifth
   of the input device, against a 35 kohm rhigh pull-up from vtop). The clamp takes 1 uA once d1 has fallen 55 to
   123 mV below its level at zero input, at a photocurrent of 41 uA (slow_cold 155) to 229 uA (fast_hot 622) in
   scratch runs of the same sweep, which lies above the linear range at every corner. tia_branch then gives a local minimum of 1253 uA
   (622 Mb/s) and 404 uA (155 Mb/s) at slow_cold, where the clamp's gate reaches vtop, and a rising I(v) up to vdda
   at the other four corners, 525 uA or more at its end. The replica has its own detector, pull-up and clamp on r1
   and ref_in, of the same sizes, so ref_in carries the same added capacitance. Each detector draws 18 to 53 uA from
   vtop.
   Tried first: a diode-connected clamp from pd_in to d1, which conducts only once pd_in stands about 0.25 V above
   d1 at slow_cold, after the output has reached its floor. At 2 by 0.13 um ``signoff sim`` of tia_branch on the
   schematic gave 138 and 46.6 uA at slow_cold. At 20 by 0.5 um I(v) rose everywhere, but at slow_cold 155 only by
   0.01 uA/mV at 52 uA (tia_branch on the extracted TIA), and its gate-source capacitance from pd_in to d1, multiplied
   by the stage-1 gain, added 53 fF of input capacitance at 1 GHz. Other splits of RL2 and RL3 with that clamp (2.6 and 3 kohm, 2.2 and 2.5
   kohm, 2.6 and 2.5 kohm) moved that least slope by at most 0.1 uA/mV in scratch runs.
   Cost: ``signoff sim`` of tia_ac, tia_loop, rx_ac and rx_noise on the extracted TIA, against the drawing before
   the clamp, gave noise_155 81.79 nA at tt (81.61), bw_155 92.15 MHz at slow_cold (92.19) and 157.44 MHz at fast_hot
   (157.26), zt_155 61.27 dBohm at slow_hot_bcs (61.30), and least margins of 57.1 deg for the TIA at fast_cold_wcs
   (58.0) and 57.0 deg for the replica at fast_hot (59.6). tia_branch is a DC sweep, and extraction here is
   capacitance only, so its figures are the same on the schematic and on the extracted TIA.

Limiting amplifier and buffer
-----------------------------

Tails out of saturation at slow_cold 155
   Cause: the 1 um tails at the diode's current density need 0.17 to 0.18 V, and 0.13 um pairs left them 0.12 V.
   Fix: pairs at 0.3 um, wider tail switches, and loads sized from the slow_cold 155 tail voltage.

622 Mb/s band lost to Miller charge
   Cause: the wider pairs' gate-drain charge and the buffer's input loaded stages 2 and 3, and the band fell to
   530 to 600 MHz.
   Fix: cross-coupled cancelling capacitors of 24 and 20 fF on stages 2 and 3, and a smaller buffer pair.

Kick on the tail line at wake-up
   Cause: closing the tail switches moved the tails' gate charge onto nbias, which only the 10 uA diode holds. The
   line jumped by 69 mV and the supply current took 108 ns to settle.
   Fix: cancelling capacitors from nbias to pdn and to the node that drives m622.

155 Mb/s window too narrow for the corners
   Cause: with the banks sized for 120 MHz on the limiter alone, the whole receiver gave 86 to 137 MHz over the
   corners, because the TIA, the wires and the offset loop add their own poles.
   Fix: both banks 13% smaller (1.16 pF and 0.65 pF). The sign-off run gave 97 to 155 MHz against the 90 to
   160 MHz limit. They were later made 5% smaller again for the drawn TIA (see Layout).

155 Mb/s band short after the corner repairs
   Cause: the higher 155 Mb/s feedback slowed the TIA, and the offset loop's resistors and the 45 fF wire now hang on
   the stage-2 outputs. ``signoff sim`` of rx_ac on the extracted TIA gave bw_155 87.7 MHz at slow_cold.
   Fix: both banks 8% smaller again (1.01 pF and 0.57 pF). rx_ac then gave 91.7 MHz at slow_cold and 157.1 MHz at
   fast_hot, a spread of 1.71 against the window's 1.78, so about 2% of margin stays at each edge.

Buffer overshoot (not fixed)
   The buffer's output overshoots on limited edges by up to 26% at 622 Mb/s and 16% at 155 Mb/s, and settles well
   inside a bit. It comes from the tail node following the stage-3 swing. The eye rows are met with it.

155 Mb/s output short of limiting at hot bcs corners
   Cause: the 155 Mb/s mode halved the stage-2, stage-3 and buffer tails into the loads of the 622 Mb/s mode, so
   each stage's drop and gain fell by about half. At slow_hot_bcs the limiter gained 6.4 and the nominal input
   reached the sampler at +-54 mV against +-127 mV at ten times the input, a ratio of 0.42, and 0.72 at fast_hot.
   Fix: in the 155 Mb/s mode a PMOS switch opens in every load of the limiter and the buffer and adds an rppd
   segment (650 to 880 ohm, 980 ohm to 2.6 kohm, 1 to 3.6 kohm and 1 to 3 kohm), and the stage-2, stage-3 and
   buffer tails fall to 150, 150 and 50 uA. The pairs run nearer weak inversion at the drops that 0.855 V allows,
   the buffer pair is twice as wide, and the banks shrink to 0.41 pF and 75 fF to hold the band. The limiting
   ratio became 0.95 at slow_hot_bcs. The gain added before the stage-2 outputs raised the correction range there
   from 66 to 102 uA and lowered the acquisition margin at fast_cold_wcs from 60.7 to 53.9 deg. The steps and the
   variants left out are in doc/attempts/limiting_155_1.rst.

Offset loop
-----------

Correction pair short of headroom
   Cause: with the integrator's output common mode set 0.2 V above a replica of the correction device, the pair's
   tail sat at 0.07 to 0.09 V at slow_cold 155 and carried 18 uA of its 30 uA.
   Fix: a larger drop under the replica and a wider common-mode amplifier pair, which put the tail at 0.14 V or
   more.

Correction device in triode at fast_hot
   Cause: the operating point that ``dc_loop`` prints showed the main correction device 28 mV into triode at
   fast_hot, because V* falls to 0.51 V there while the gate stayed near 0.68 V.
   Fix: the gate common mode was lowered by 60 mV (replica drop 29 kohm) and the source resistors halved to 2.5 and
   5 kohm, which keeps the tail where it was. The margin is now 46 mV or more at every corner, and the tail sits at
   0.17 V or more.

Slow resistor loading the limiter
   Cause: the kit's resistor model puts half of its parasitic capacitance at each terminal, so a single 3 mm rhigh
   put about 140 fF on la_p and la_n. The 622 Mb/s band fell by 25 MHz when the resistor was lengthened.
   Fix: each slow resistor is ten units in series, as it will be drawn. The 622 Mb/s band rose to 543 MHz at
   slow_cold.

Right-half-plane zero of the integrator
   Cause: the integrator capacitor feeds the summing node forward to the high-impedance output, a zero at gm/C
   (16 MHz), and acquisition in the 622 mode had -5 deg of margin.
   Fix: a 1 kohm nulling resistor in series with each capacitor, about 1/gm of the integrator's input pair.

Acquisition cycling in the 622 mode
   Cause: the 622 mode has four times the loop gain of the 155 mode and twice the limited swing. Through the same
   2.5 kohm fast resistors the summing nodes lost their virtual ground by 0.5 V, and the loop cycled between the
   ends of the correction range with a 60 ns period. Release froze 8.6 mV of error, and wake-up took 3.7 us.
   Fix: the fast resistance is 10 kohm in the 622 mode (a 7.5 kohm resistor bypassed by a gate in the 155 mode)
   and the integrator amplifier carries 120 uA. Acquisition now settles in about 40 ns. The mode resistor was
   dropped later, when the loop moved to the stage-2 outputs, whose swing is smaller.

Release kick on the TIA output
   Cause: the sequencer's buffer pulled acq down in about 100 ps, and the vdda-domain inverter raised acqb 0.15 ns
   later, so the nmos half of every acquisition switch let go before its pmos half. The nmos channel charge pulled
   both summing nodes down by 85 mV in common mode, the integrator outputs followed through their capacitors, and
   the correction currents kicked the TIA output by 1.5 mV for about half a nanosecond at fast_hot in the 622 mode
   (0.5 mV at tt). Wherever the kick crossed the 1 mV band the wake-up figure became the release instant (129 ns)
   instead of the settling of acquisition (about 50 ns).
   Fix: 75 kohm rhigh resistors in the acq and acqb lines of the switches stretch the release edge to a few
   nanoseconds, so the two halves overlap and the integrator follows. In scratch runs of the 622 receiver at
   fast_hot the kick fell to 0.16 mV with 40 kohm and to 0.04 mV with 140 kohm, and 75 kohm was taken between them.
   wake_622 from ``signoff sim`` fell from 129 ns to 47 ns at tt and 54 ns at fast_hot.

Acquisition count
   With the release kick gone the wake-up time is the acquisition itself, so N_ACQ only has to outlast the slowest
   acquisition. The wake bench's acquisition time (the last instant before release at which the TIA output lies more
   than 0.5 mV from its value at release) was at most 38 ns at the three corners and 32 ns over the 20 mismatch
   samples. The crossings were slower: at slow_hot in the 155 mode the loop decays with a time constant near 17 ns
   and was within 0.5 mV of its release value only 76 ns after en, and with N_ACQ = 8 (102.9 ns) the output still
   moved by 0.37 mV over the last two periods before release, so the bench flagged it as unsettled. The count is set
   so that release comes at least 1.5 times the slowest acquisition after en (114 ns, N_ACQ = 9) and the bench's
   settled flag holds at every corner, crossing and sample, which took N_ACQ = 10 (128.6 ns). The wake-up figures
   do not move with the count, and the preamble that the port rules ask for grows by 25.7 ns.

Acquisition margin at fast_cold_wcs
   Cause: the acquisition loop held the whole limiter, whose small-signal gain in the 155 mode spreads 3.9 to 1
   between slow_hot_bcs (6.8) and fast_cold_wcs (26), and the TIA's transimpedance, which spreads 2.9 to 1 (rhigh 2
   to 1 and the loop gain the rest). The fast resistors were rppd, and the 155 path held three small gates in series
   with them. ``signoff sim`` of dc_loop gave acquisition crossings of 2.8 to 40 MHz in the 155 mode, and 41.8 deg of
   margin at fast_cold_wcs, where 40 MHz meets the banks' band. At slow_hot_bcs the wake bench flagged the 155
   acquisition as unsettled at release.
   Fix: both paths of the integrator take the limiter's stage-2 outputs, so stage 3 and its gain spread are left out
   of the loop. The fast resistors are rhigh, so their spread cancels the feedback array's in the loop gain, and so
   are the correction pair's source resistors. The fast switches are four times wider (in a scratch run with the loop
   still on the limiter output, that alone raised the slowest 155 crossing from 3.5 to 5.0 MHz), the mode gate and
   its 7.5 kohm resistor are gone (one fast resistor of 2.5 kohm serves both modes), and the integrator capacitors
   are 2 pF, which keeps the high-pass corner below its old value at one stage less gain. The acquisition crossing
   now spreads 5.3 to 1 in the 155 mode (5.4 to 28 MHz, 64 deg or more) and 3 to 1 in the 622 mode (20 to 59 MHz, 64
   deg or more), and every acquisition of the wake bench settles before release. Stage 3 and the buffer are outside
   the loop. Over 20 mismatch samples of a scratch operating-point run at tt in the 622 mode, the limiter output
   then stood 14 mV rms and 28 mV at most off zero, against a limited swing of 0.8 V each way.

Integrator amplifier at the stage-2 common mode
   Cause: the summing nodes sit at the common mode of the stage-2 outputs, which follows vdda (0.67 V at slow_cold
   155, 0.91 V at fast_hot 622), and the amplifier's outputs sit near the correction gates (0.56 to 0.73 V). At
   fast_hot 622 the input pair is then at the edge of triode and the single stage has a gain of 3, against 12 to 16
   at the other corners. With equal correction halves the integrator had to hold about 57 mV of standing output for
   the 10 uA average, which left 26 mV at the stage-2 outputs there. The wake bench at fast_hot 622 showed an
   acquisition that drifted for 100 ns, did not settle before release and kicked by 1.7 mV (wake_622 159 ns), and the
   622 Mb/s eye fell to 0.91 UI. Three changes failed. Raising the amplifier's output common mode by 150 mV in the
   622 mode put the correction devices 91 and 124 mV into triode at fast_hot and fast_cold_wcs. A second stage behind
   PMOS diode loads left the input pair's drains too low at 0.855 V, with a gain of 0.4 in the 155 mode. A 1 pF
   filter on the common-mode reference, tried against its noise, made the reference rise slowly at wake-up, and
   wake_155 at slow_cold reached 2.1 us.
   Fix: the correction pair is 2:1 again (8 um with 2.5 kohm against 4 um with 5 kohm) on the equal feedback of main
   and replica, so with equal gates it sinks 10 uA more from pd_in than from ref_in, the average of the photocurrent,
   and the integrator needs no standing output to hold it. The amplifier's low gain at fast_hot 622 then costs
   little, and the wake bench settles at every corner with kicks of 0.26 mV or less. The cost is the common-mode
   rejection of the pair, so the reference's noise reaches the output (see the TIA's noise note), and a photocurrent
   average far from 10 uA needs a standing output again. The single-stage amplifier stays.

Operating point not found
   Cause: the operating point of the closed offset loop (an integrator of high DC gain inside the receiver) failed
   in gmin and source stepping at tt, and ngspice fell back to a transient that ran for minutes.
   Fix: the AC benches set the integrator outputs near their common mode with ``.nodeset``.

Correction range of 30 uA
   Cause: the 2:1 correction pair with its 30 uA tail held only averages near 10 uA without a standing integrator
   output, and its reference half returned into the replica, so any other average also moved the limiter's input
   common mode. ``dc_range`` at tt put the top of the range (where the loop leaves more than 250 nA at the input)
   at 21.1 uA in the 622 Mb/s mode and 17.1 uA in the 155 Mb/s mode. At a quarter of the input the 622 Mb/s output
   at fast_hot never crossed zero, and before the TIA's overload clamp the ten-times bench at slow_cold complemented
   the 155 Mb/s data one bit late.
   Fix: the third recorded attempt (doc/attempts/input_range_3.rst). The pair's second half returns to vdda with a
   switchless 170 uA tail, a 10 uA base current keeps the main half at 12.5 uA or more, and a two-stage integrator
   drives it. The notes below are the failures met on the way. The range then reached 112 uA or more at every
   corner but slow_hot_bcs in the 155 Mb/s mode (66.4 uA), where the transimpedance from pd_in to the stage-2
   outputs was a third of its value at tt. The limiter gain added before the stage-2 outputs for the 155 Mb/s
   output's limiting (Limiting amplifier and buffer) raised it there to 102.3 uA.

Integrator common mode through its capacitors
   Cause: in a two-stage integrator each capacitor runs from a summing node to the far output, and the outputs'
   common mode follows the summing nodes' with the same sign. After release only 8.7 Mohm holds the summing nodes,
   so the capacitors close a common-mode loop. With the second stage loaded by a diode and 3.3 kohm in series its
   gain passed 1 at slow_cold once the input pair's tail left saturation, and the outputs fell from 0.75 V to 0.23 V
   in 300 ns, cutting off the correction pair (attempt 2).
   Fix: each second-stage load is a diode whose gate sits 0.35 V below the output (a fixed 10 uA through 35 kohm),
   beside a cross-coupled device of 15/16 its width. The common mode sees about 0.4 kohm and the difference about
   10 kohm, so the second stage gains about 18 and the common-mode loop through the capacitors keeps a small gain.

First stage out of headroom at the 0.855 V rail
   Cause: with 64 um loads and a 16 um input pair the input devices sat at 0.16 V of drain voltage against 0.21 V of
   saturation voltage at slow_hot_bcs 155, and the first stage gained 2.2 there. A 0.2 V level shift under the
   loads gained the headroom back, but its 150 kohm resistors and 0.5 pF bypass took 100 ns to settle at wake-up,
   and the outputs stayed near vss for the whole acquisition.
   Fix: 256 um loads in weak inversion, whose gate drop is near the threshold, and a 32 um input pair. In a scratch
   run of the first stage alone it gains about 10 at slow_hot_bcs 155 and 15 at slow_cold.

Loads' gates lagging at wake-up
   Cause: the 256 um loads put 2 pF on the node that their 250 kohm sensing resistors hold, so the loads came up
   250 ns after the input pair, the second stage threw the outputs' common mode to vdda meanwhile, and the
   capacitors carried it onto the summing nodes, which reached 1.8 V.
   Fix: while acq = 1 a 5 kohm resistor lies across each sensing resistor. The first stage gains about 4 during
   acquisition, which still puts the integrator's pole below 50 kHz.

Summing nodes' common mode not settled at release
   Cause: the summing nodes start at vdda, where the limiter left them in power-down, and the fast resistors alone
   settle their common mode in about 50 ns. At fast_cold_wcs in the 622 Mb/s mode they were still 0.2 V above the
   limiter's common mode at release, and over the next microseconds the common mode crept back through the slow
   resistors. Over 20 mismatch samples at fast_cold_wcs, 17 in the 622 Mb/s mode and 13 in the 155 Mb/s mode
   moved the TIA output by more than 1 mV after release, up to 15 mV.
   Fix: each summing node also takes the other side of the limiter through a cross resistor 2.5 times the direct
   one, so the difference sees the same resistance and the common mode about 2.3 times less. A cross resistor of
   twice the direct one settled the common mode faster but tripled the integrator's offset during acquisition, and
   the release then moved the 155 Mb/s output by more than 1 mV in 2 of 20 samples.

Release charge under mismatch
   Cause: with the cross paths the inner switches throw twice the channel charge onto the summing nodes at release,
   and the main device's 0.6 mS (10 uA of base current and 100 ohm of degeneration) turns 2 mV of difference at the
   correction gates into 1 uA at pd_in. Under mismatch at fast_cold_wcs the TIA output still moved by 1 to 2 mV after
   release in 9 of 20 samples in the 622 Mb/s mode and took a microsecond to return.
   Fix: the inner switches are a quarter of the outer ones, and the main device is degenerated by 750 ohm. Every
   one of the 20 samples at fast_cold_wcs then settles within 110 ns. The degeneration costs range: at slow_hot_bcs
   155 the top of the range fell from 97 uA with 100 ohm to 66 uA.

Outer switches loading the limiter
   Cause: the cross paths put a second set of outer switches, 16 and 32 um wide, behind 21 kohm on each stage-2
   output, and bw_155 at slow_cold fell from 92.2 to 89.2 MHz, below the 90 MHz limit.
   Fix: the outer switches are a quarter size too, and bw_155 at slow_cold is 91.3 MHz. Halving the main correction
   device to take capacitance off pd_in gave only 0.5 MHz and cost about 20 uA of range at slow_hot_bcs, so it
   stayed at 24 um.

Base current settling
   Cause: the base current's gate followed its twin diode through 50 kohm and 0.3 pF, which settled in about 300 ns at
   slow_cold because the diode node is slow too, and the current still rose by 0.6 uA after release.
   Fix: 20 kohm, a 25 MHz pole that still takes out most of the diode's noise over the receiver's band.

Lessons of the attempts
   A switch under the pair's tail left it in triode at 0.12 V in the 155 Mb/s mode, and the integrator's
   common-mode noise then reached pd_in through the main half (noise_155 217 nA at tt). Above the integrator's
   crossing the capacitors feed the summing nodes forward into a second stage's output, so a two-stage integrator
   flattened near -15 dB and met a peak of the forward path near 180 MHz in the 622 Mb/s mode; a 2 kohm and 0.5 pF
   filter before the gates and a larger fast resistance in the 622 Mb/s mode restored the margin. At a quarter of
   the input the main device ran at a quarter of its nominal transconductance, so the 155 Mb/s acquisition at
   slow_hot_bcs did not settle within 128.6 ns; the base current fixed it.

Quarter input over mismatch at slow_hot_bcs (not fixed)
   Over 30 fixed-seed mismatch samples at slow_hot_bcs in the 155 Mb/s mode, ``rx_quarter_155`` found no zero
   crossing at the output in 4 samples, and eyes of 0.49 and 0.58 UI in 2 more. The circuit before the limiter's
   155 Mb/s loads were raised, run on the same samples, gave no crossing in 6 and eyes of 0.51 to 0.69 UI in 4
   more. In the two samples probed, the stage-2 outputs sat 16 and 35 mV off with the summing nodes within 2 mV
   of each other, so the 8.7 Mohm input resistors carry currents about 2 to 4 nA apart, drawn by what hangs on
   the summing nodes (the switches, the clearing gate and the input pair's gates) at 85 C. The quarter input
   gives only +-16 mV at the stage-2 outputs there. Neither the source of that current nor a fix has been worked
   out.

Sequencer and benches
---------------------

One co-simulation a run
   Cause: ngspice loads one Icarus simulation in a process, and a second d_cosim instance is refused.
   Fix: the benches that hold both modes run ``sequencer_pair``, a bench wrapper of two sequencers in one
   co-simulation.

Registers cleared by a race at time zero
   Cause: the registers are cleared when clear_n (rst_n and enable) falls. With both low from time zero, a
   continuous assignment gives clear_n no falling edge in Icarus, so en, acq, mode_q and therm stayed unknown. An
   always_comb gate hid this, because it runs once at time zero after the registers wait on it, so the reset test
   passed on an ordering of the simulator and not on the design.
   Fix: clear_n is a plain assignment. Both logic benches start rst_n and enable unknown and drive them after time
   zero (the reset test sets enable at 0.2 ns and lowers rst_n at 0.3 ns), so every clear is an edge that the
   registers are already waiting on. ``make logic`` counts no unknown output at any of its three points.

Transient benches too slow
   Cause: a 5 us wake-up run took 4 minutes. Two thirds of the time went to the clock's edges after acquisition,
   where they reach nothing but the co-simulated sequencer.
   Fix: the bench clock stops once acquisition is over, which the port rules allow because the sequencer is idle
   after release. The transient benches use KLU. A wake-up run now takes about a minute.

Instants typed in that follow from the acquisition count
   Cause: the PRBS7 start (460 ns), the eye windows (465 and 470 ns), the clock length of 40 cycles and the
   port-rule preamble's end (362.2 ns) were typed into the decks, the Makefile and the measurement commands. With
   N_ACQ of 18 or more the data and the eye windows would have fallen inside acquisition, and no row would have
   failed.
   Fix: rxmeasure/timeline.py derives every such instant from n_acq in benches/sequence.inc, make writes them to
   build/stimuli/timeline.inc for the decks, and the measurements take them by name. rx_prbs measures the fall of
   acq, and rows data_after_release_622 and data_after_release_155 require the data to start at least 50 ns later.
   With N_ACQ = 10 every instant is as before. ``signoff sim`` of rx_prbs at tt on the schematic, in a copy of
   the project with N_ACQ = 18, released at 464.3 ns, started the data at 560 ns and gave 0 errors with eyes of
   0.995 and 0.979 UI.

Acquisition read as settled on a slow tail
   Cause: the acquisition time is taken against the value of the TIA output at release. A loop still decaying
   slowly at release stays inside a 0.5 mV band around that value for a while before it, so a test signal with a
   200 ns time constant and 4.5 mV left at release read as settled 279 ns after en.
   Fix: ``rxmeasure release`` also requires the band to be entered two clock periods (25.72 ns) before release and
   the output to drift by less than a quarter of the band over those two periods. Otherwise it prints the whole
   interval from en to release and ``acq_*_settled = 0``.

Recovery read as zero with the threshold at the one level
   Cause: in the noiseless ``preamble_level`` run every bit after release was decided right, so the recovery time
   came out as 0 in both modes, although the threshold sat 0.5 mV (622 Mb/s) and 5 mV (155 Mb/s) from the one
   level just after release.
   Fix: ``rxmeasure recovery`` also prints the least distance of the decisions after release from the threshold
   (``margin_*_mv``), and the port-rule runs report it beside the recovery time.

Power grid wider than the sequencer's core
   Cause: a core sized for the sequencer's cells at 30% use was 49 um wide, and the flow's grid step stopped on it
   (PDN-0185), because the kit's grid puts its TopMetal1 straps 13.6 um in from the core's edge and needs room for
   their total width.
   Fix: the core is sized at 20% use, about 58 um, which the grid fits. The die with its ring is 95.5 um square.

Clock buffers running in power-down
   Cause: the sequencer gates its own clock while enable is low, but CTS took clk as the tree's root, buffered it
   ahead of the gate and added three delay buffers there to balance the gate's latch against the registers. All of
   them ran with the clock in power-down, and the flow's power report gave a Total of 15 to 19 uW in that state
   (slow and typical libraries), of which the powerdown bench took only the leakage column (46 nA).
   Fix: CTS builds the tree behind the gate only (``-clk_nets gclk`` in flow/config.mk), so nothing balances the
   latch against the registers, and clock-net repair and hold repair never buffer clk. The flow fails if clk
   drives anything but the gate's two cells in the routed design.

Gate latch on the free-running clock
   Cause: in the same report the latch on clk drew 3.4 uW by itself on the typical library, because report_power
   adds the Liberty's conditional and default internal-power groups of its gate pin. Without the buffers that is
   still above the budget of 1 uA at 1.2 V.
   Fix: the latch is opened by a gate (!clk & enable) and cleared by enable, so in power-down clk reaches only two
   gate inputs whose outputs stay low. Synthesis folds a latch's clear into its gate, which gives back a plain latch
   on clk & enable with a race between its gate and its data when enable rises with clk high. The flow therefore
   keeps the clock gate a black box and maps it cell for cell (flow/clock_gate_map.v). A first mapping by synthesis
   put clk on the inverting input of a nand2b, whose internal inverter drew another 1 uW, so the map takes a nor2b
   with clk on its plain input.

Power-down read as running in the power report
   Cause: report_power takes a latch's output activity from its D input, tied high here, and not from its clear, so
   in power-down it had the gated tree running at 77.76 MHz (39 uW). An activity set on the clk port is overridden
   by the clock's own, so a stopped clock read the same as a running one.
   Fix: flow/power.tcl sets the latch output low in both power-down states and deletes the clock for the stopped
   one. ``make flow`` then gives a power-down Total of 0.011 uW on the typical library with the clock running.

Asynchronous enable timed as synchronous
   Cause: the SDC gave enable and rst_n an input delay of 0.5 to 3 ns after a clock edge, although they clear the
   registers at once and reach the clock only through the gate's latch. mode had the same budget, and hold repair
   put a delay cell on it.
   Fix: enable and rst_n are false paths. mode, which changes only while enable is low and is loaded on the second
   gated edge after enable rises, is held to one period by a path delay. The gating check on the AND, launched by
   the latch, stays timed.

Bench blind to a lost 155 Mb/s word
   Cause: the bench ran at one parameter point. At the codes 2 and 0 it was written for, the 155 Mb/s word equals
   the cleared word, and mode_q is 0 in that mode whether it was loaded or not, so a sequencer that loads its word
   only in the 622 Mb/s mode, or forces the 155 Mb/s word to zero, passed with 0 failures. At codes 4 and 1 the
   same bench catches both (397 failures each), but only through bit 0 of therm.
   Fix: ``make logic`` runs the testbench and the reset test at codes 4 and 1 with N_ACQ = 10 (benches/sequence.inc),
   at codes 15 and 7 with N_ACQ = 16, and at codes 9 and 3 with N_ACQ = 1, each point printing its own figures.
   Both sequencers are planted faults (tests/faults/word_622_only.patch, tests/faults/zero_155_word.patch).

Elaboration check refused by Icarus
   Cause: an elaboration-time $error with a formatted N_ACQ stopped Icarus 13 with "Elaboration tasks currently
   only support a single string argument" in place of its own message.
   Fix: the check of N_ACQ >= 1 prints a plain string, which Icarus and Yosys with read_slang both report
   (tests/test_sequencer_build.py).

Layout
------

The TIA is drawn by ``layout/tia.py`` and judged alone by ``signoff run signoff/tia.toml``, and the receiver's
configuration simulates its extracted netlist in every bench. None of the estimated wire loads in spice/thrurx.sp
stood for the TIA's own wiring, because each of them sits on a net between two blocks, so all of them stay. These
notes record the failures met while the TIA was drawn and returned to the benches.

Segments written as single devices do not match
   Cause: LVS merges the eight drawn units of a segment into one rhigh of 24 um and compares lengths within 1%.
   Every segment failed against the single device of 24.76 um (XS1/XR is rhigh W=1 L=24.76 in the schematic and
   W=1 L=24 in the layout).
   Fix: each segment is written as eight units of 1 um by 3 um in series, device for device as drawn. tia_ac at tt
   is unchanged (65.24 and 64.96 dBohm).

Dummy tie too close to the last switch
   Cause: the metal1 rail that ties the right-hand dummy unit to the substrate taps passed 0.16 um from a source
   via of the last array switch (M1.b, 0.18 um).
   Fix: the rail stands 1 um beyond the end of the array, clear of the switch row.

Notches at via pads
   Cause: 0.3 um metal3 risers between 0.4 um via pads left notches under 0.21 um (M3.b), at the top-plate stacks of
   XCFR and XCR, and beside a segment input on the pd_in bus.
   Fix: risers that join pads are drawn at the pad width, and XCF was moved clear of the segment inputs.

Rail across the last switch after the pitch was narrowed
   Cause: the array pitch was cut from 2 um to 1.36 um, where the units' implant and block layers abut, to shorten
   the pd_in bus from 216 um to 147 um. The dummy's rail kept its old place, crossed the source bar of the last
   switch and shorted tia_fb, t15 and vss in LVS.
   Fix: the rail is placed from the end of the array, so it follows the pitch.

pd_in bus on a higher metal
   Cause: trials with the pd_in bus on metal4 and on metal5, for less capacitance to the substrate, failed LVS. On
   metal4 the bus crossed the metal4 lines that bring tia_fb and ref_fb down over the fixed and replica units, and
   shorted those two. On metal5 the fixed units' stacks down to their pd_in ends met the tia_fb line and shorted
   pd_in to tia_fb.
   Fix: the bus stays on metal3 at 0.2 um, and pd_in carries 23 fF of wiring in the extracted netlist.

155 Mb/s band short with the drawn TIA
   Cause: with the layout given to tia in the receiver's configuration, rx_ac at slow_cold gave 89.4 MHz for bw_155
   against 95.8 MHz on the schematic and the 90 MHz limit. Runs of the same bench with the capacitance of one group
   of nets left out of the extracted netlist gave back 3.9 MHz for the fifteen switch nodes (2.6 fF each, half of
   it to tia_fb), 2.9 MHz for tia_fb (52 fF, of which 21 fF is to vss and 19 fF to the switch nodes), 1.7 MHz for
   the floating pieces of the resistor bodies and 0.5 MHz for pd_in. At fast_hot the band fell from 155.5 to
   148.4 MHz, so the spread over the corners (1.66 to 1) still fitted the window (1.78 to 1), only lower in it.
   Fix: both limiter banks 5% smaller (1.10 pF and 0.62 pF), which moves the whole spread up by 3%. ``signoff sim``
   of rx_ac on the extracted TIA then gave 91.9 MHz at slow_cold, 119.9 MHz at tt and 153.9 MHz at fast_hot. The
   cost is noise: noise_155 rose from 96.5 to 98.6 nA at tt against the 100 nA limit. A larger step was not taken
   because of that.

Slow operating points with the extracted TIA
   Cause: the extraction leaves one floating net for the body of each of the 135 resistors, which carries only
   capacitance and which signoff ties down with 1e15 ohm. Every operating point then needed gmin stepping, and
   tia_loop at fast_hot took about 6 minutes instead of 8 seconds.
   Fix: ``rshunt=1e12`` in the SPICE options of both configurations puts 1 pS on every node. tia_loop at fast_hot
   gave the same four margins to 0.1 deg as a run without the shunt (each run once, outside CI), and the whole CI
   run on a clean clone took 11 minutes on 8 cores with every bench on the extracted TIA.

Supply wiring over the current limits
   Cause: the header's drain reached vtop through one 0.3 um metal2 riser and one Via2, which carried 2.5 mA at tt
   in the 622 Mb/s mode against the 0.6 mA and 0.4 mA that the SG13G2 process specification allows (section 2.15).
   vtop ran on 0.3 um metal3 to one cut stack at each load, the six stages returned through the 0.94 um tap strip to
   a 0.2 um vss label, and vdda was a label on the header's source bar. With the kit's typical sheet and cut
   resistances the riser and its cut alone were 11 ohm, about 28 mV at tt, and each load's single cuts added
   18 ohm, so the farthest load sat about 40 mV below the header's drain. Extraction here is capacitance only, so
   no bench saw it.
   Fix: the wiring described under Power wiring below, sized from the largest current over the five corners.
   ``signoff sim`` of tia_ac, tia_loop, rx_ac and rx_noise on the extracted TIA then gave, against the drawing
   before it, bw_155 92.19 MHz at slow_cold (92.23) and 157.26 MHz at fast_hot (157.19), zt_155 61.30 dBohm at
   slow_hot_bcs (61.31), noise_155 81.61 nA at tt (81.61), and least margins of 58.0 deg for the TIA at
   fast_cold_wcs (57.9) and 59.6 deg for the replica at fast_hot (58.7). The cell grew to 176.8 by 57.0 um.

Interleaved feedback resistors on the stage nodes
   Cause: the first drawing of the unit loads also interleaved the long feedback units with the replica's and
   brought their lower ends back up on metal4 over their bodies. The replica's tracks then ran beside the main
   ones across the channel, and the risers of d1 and d2 stood 0.35 um apart. The extracted wiring on d1 rose from
   9.4 to 19.4 fF and on d2 from 11.1 to 21.2 fF. A later drawing with main pairs but the same long risers still
   gave 13.9 and 15.3 fF, and tia_loop at fast_cold_wcs lost 1.3 deg of 622 Mb/s margin.
   Fix: the feedback resistors are folds whose ends both sit at the channel, main folds left of the header and
   replica folds right of it, and the tracks are narrow beyond the span that carries load current. The extracted
   wiring is now 11.1 fF on d1, 12.0 fF on d2 and 8.1 fF on tia_out.

Feedback groups of different lengths side by side
   Cause: at the units' 1.36 um pitch the salicide block of the shorter group stood 0.16 um from the longer group's
   poly where it ended (Sal.d, 0.2 um), and the implant and block layers left gaps under 0.31 um (pSD.b, EXTB.b).
   Fix: 0.9 um of poly spacing between groups of different length.

Wide metal2 beside the vdda strap
   Cause: the vtop plate, wider than 5 um, ran 0.5 um from the vdda strap over its whole width (M2.f, 0.6 um).
   Fix: the plate starts 0.65 um above the strap.

Notch on the ref_out track
   Cause: the replica RL3 fold landed its ref_out end 0.18 um from the landing of the ref_out drop (M3.b).
   Fix: the fold is turned so that its r2 end lies nearest the drop.

Input capacitance read with the loop closed
   Cause: with tia_fb tied to tia_out, the admittance into pd_in holds the feedback conductance times the loop
   gain, and the amplifier's phase lag turned it into a negative imaginary part, -757 fF at 100 MHz in the 622 Mb/s
   mode at tt in a scratch run of the drawing before the power wiring.
   Fix: the copies in tia_ac hold tia_fb at the bench's tia_out level, which opens the loop, so the figure is the
   capacitance that the photodiode sees beside the feedback network (see Input capacitance below).

Power wiring
~~~~~~~~~~~~

vdda enters on a metal2 strap of 13.2 by 3.0 um under the header, whose whole area is the pin, and reaches the
metal1 source plate and the n-well tie through 130 Via1. The header's source strips leave through metal1 necks as
wide as the drain strips allow. Its drain strips meet a 12.6 um wide metal2 plate along their whole length (22
Via1 each), and the plate runs up to a metal1 bar under the bottom ends of the nine load units. Each load's top end
goes up to its track on two cuts a level and a 0.4 um metal4 riser. A main track carries its two units' current
at 0.6 um to the stage drop, and the drop (metal2, 0.6 um) lands on three Via2. The stage sources leave through
necks to a metal1 plate on the tap strip and go straight up through cut arrays to a metal3 strap of 24.0 by 2.4 um
over the stages, whose whole area is the vss pin, so the tap strips carry only the current of the overload clamps
and their detectors. Each detector's pull-up takes vtop from the side of the plate on metal2, and each clamp reaches
its input line on a metal2 riser and one Via2.

Currents come from an operating-point run of the schematic TIA alone at the five corners, in both modes, with
10 uA of photocurrent, made once outside CI. Extraction is capacitance only, so the extracted TIA draws the same.
The largest is at fast_hot in the 622 Mb/s mode for every path. The limits are those of the SG13G2 process
specification, section 2.15 (11 years at 105 C): metal1 0.36 mA up to 0.36 um and 1 mA/um above, metal2 to metal5
0.6 mA up to 0.3 um and 2 mA/um above, 0.4 mA a Via1 to Via3, and 1.2 mA/um of rppd width. The kit's contacts, and
the strips and cuts inside its device cells, are the kit's and are not listed. The estimated drops use the kit's
typical interconnect table (libs.tech/parasitics/itf/sg13g2_typ.itf): 0.110 ohm/sq for metal1, 0.088 ohm/sq for
metal2 to metal5 and 9 ohm a Via1 to Via3.

.. list-table::
   :header-rows: 1

   * - Path
     - Largest current
     - Drawn as
     - Limit
     - Estimated drop
   * - vdda pin to header source
     - 3.39 mA
     - metal2 strap 3.0 um wide, 130 Via1
     - 6.0 mA along the strap, 52 mA in the cuts
     - 0.3 mV
   * - header source strip to plate
     - 0.28 mA a strip
     - metal1 neck 0.48 um
     - 0.48 mA
     - under 0.1 mV
   * - header drain to vtop plate
     - 3.39 mA, 0.28 mA a strip
     - 264 Via1, 22 a strip
     - 8.8 mA a strip
     - 0.1 mV
   * - vtop plate to the loads' bar
     - 3.28 mA
     - metal2 12.6 um wide
     - 25 mA
     - 0.2 mV
   * - vtop bar to each load
     - 0.37 mA a unit, 3.28 mA in all
     - 87 Via1, metal1 0.96 um into each end
     - 35 mA in the cuts, 0.96 mA an end
     - 0.3 mV
   * - load unit
     - 0.37 mA
     - rppd 1 um wide
     - 1.2 mA
     - (the load)
   * - load top to its track
     - 0.37 mA
     - two Via1, Via2 and Via3, metal4 0.4 um, two Via3 on the track
     - 0.8 mA
     - 19 ohm in series with the unit
   * - main track (d1, d2, tia_out)
     - 0.74 mA
     - metal3 0.6 um
     - 1.2 mA
     - 2 ohm at most
   * - replica track (r1, r2, ref_out)
     - 0.36 mA
     - metal3 0.4 um
     - 0.8 mA
     - 3.5 ohm at most
   * - main drop to the drain bar
     - 0.76 mA
     - metal2 0.6 um, three Via2 on the track
     - 1.2 mA
     - 4.5 ohm
   * - replica drop to the drain bar
     - 0.36 mA
     - metal2 0.4 um, three Via2 on the track
     - 0.8 mA
     - 5 ohm
   * - stage drain bar
     - 0.76 mA, 0.38 mA a strip
     - metal2 0.8 um, two Via1 a drain strip
     - 1.6 mA, 0.8 mA a strip
     - 2.5 ohm main, 5 ohm replica
   * - main stage source strip to plate
     - 0.38 mA (middle strip), 0.19 mA (outer)
     - metal1 neck 0.48 um (middle), 0.42 um (outer)
     - 0.48 mA, 0.42 mA
     - under 0.1 mV
   * - replica stage source strip to plate
     - 0.18 mA
     - metal1 neck 0.42 um
     - 0.42 mA
     - under 0.1 mV
   * - stage source to the vss strap
     - 0.76 mA main, 0.36 mA replica
     - 36 Via1 and 36 Via2 main, 24 and 24 replica
     - 14 mA, 9.6 mA
     - 0.4 mV main, 0.3 mV replica
   * - vtop plate to a detector's pull-up
     - 53 uA
     - metal2 0.3 um, one Via1
     - 0.6 mA, 0.4 mA
     - (the pull-up)
   * - overload clamp to its input line
     - 0.15 mA at 200 uA of photocurrent
     - metal2 0.3 um, one Via2
     - 0.6 mA, 0.4 mA
     - 1.6 mV
   * - clamp and detector sources to the tap strip
     - 0.15 mA and 53 uA
     - metal1 0.3 um each
     - 0.36 mA
     - under 0.1 mV
   * - tap strips
     - 0.2 mA a side at most
     - metal1 0.94 um
     - 0.94 mA
     - 0.5 mV
   * - vss strap to its pin
     - 3.40 mA
     - metal3 strap 2.4 um wide
     - 4.8 mA along the strap
     - 0.3 mV joined at its middle, 1.4 mV at one end

The drop from the header's drain to the bottom ends of the loads is 0.19 ohm in all, 0.6 mV at fast_hot and
0.5 mV at tt in the 622 Mb/s mode, against the header's own 20 mV. Every load unit sees the same drop, because
the bar takes its current over its whole length. The closest margin is the middle source neck of the main stages,
0.38 mA in 0.48 um of metal1 at fast_hot (0.30 mA at tt), where the drain strips on either side leave no more
width. The vss strap holds 1.4 times its current if the level above joins it at one end, and 2.1 times if it
joins at the middle. The clamp rows hold at 200 uA of photocurrent, the most that the receiver is specified for,
where the clamp takes up to 0.15 mA (slow_cold 155). The detector currents come from the pull-up's resistance at
the corners (23.4 to 47.3 kohm) and vtop. The supply rows include both detectors. The series resistance on the top side (19 ohm a unit, about 18 ohm for a main stage and 30
ohm for a replica stage with tracks, drops and drain bars) reads as a load 1.7% and 1.5% larger than drawn, nearly
the same for main and replica, so the ratio moves by 0.2%.

Input capacitance
~~~~~~~~~~~~~~~~~

tia_ac prints the capacitance into pd_in of the TIA alone, with the loop open (tia_fb held at the bench's
tia_out level), at 100 MHz and 1 GHz in both modes. The figures below come from ``signoff sim`` of tia_ac on the
extracted TIA. A scratch run of the same deck on the schematic TIA at tt gave 248.2 and 285.5 fF at 100 MHz and
110.9 and 109.7 fF at 1 GHz (622 and 155 Mb/s modes). The drawn wiring therefore adds 71 and 80 fF at 100 MHz,
where pd_in still sees the switched segments' nodes through the rhigh units, and 29 fF at 1 GHz. The overload
clamp's drain and riser added 2.0 to 2.3 fF at 1 GHz in the 622 Mb/s mode, and on the schematic at tt 1.5 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - 622 Mb/s, 100 MHz
     - 622 Mb/s, 1 GHz
     - 155 Mb/s, 100 MHz
     - 155 Mb/s, 1 GHz
   * - tt
     - 321.6 fF
     - 142.7 fF
     - 365.9 fF
     - 138.8 fF
   * - slow_cold
     - 304.9 fF
     - 138.6 fF
     - 338.8 fF
     - 132.2 fF
   * - fast_hot
     - 335.8 fF
     - 154.6 fF
     - 386.6 fF
     - 155.4 fF
   * - slow_hot_bcs
     - 331.1 fF
     - 148.2 fF
     - 374.9 fF
     - 147.5 fF
   * - fast_cold_wcs
     - 310.0 fF
     - 144.3 fF
     - 350.3 fF
     - 139.9 fF

Model
-----

These notes record the failures met while the Verilog-A model and its bench were built. The figures come from
``signoff sim signoff/thrurx.toml model`` at tt on the extracted TIA, or from scratch runs of its decks.

Band of the open chain too wide
   Cause: the first fits took each block from a chain of TIA, limiter and buffer with the offset loop left out. That
   chain's band was 701 MHz at tt against 618 MHz for the receiver, because the integrator's input resistors load
   the limiter output (stage 3 pole 1395 MHz alone, 1076 MHz in the receiver) and the standing correction currents
   raise the TIA output level, which gives stage 1 a gain of 3.41 in place of 3.05.
   Fix: the small-signal fits take each block between its own ports inside the receiver AC run. Only the limiting
   swings come from the open chain, which can be swept through limiting at DC.

Poles pulled by the phase
   Cause: complex fits of each block gave model bands from 586 to 658 MHz at tt as the top of the fitted band went
   from 0.75 to 1.5 GHz, because the blocks carry more phase than their poles, and the fit traded magnitude for it.
   Fix: the fits match the magnitude, with the gain taken at 3 MHz, over 3 MHz to twice the bit rate. The model's
   band is then 608 MHz against 618 MHz.

Sweep short of limiting at fast_hot
   Cause: a sweep of 40 uA each way gave only 48 mV at the limiter input at fast_hot, where the limiter output still
   rose at 12% of its steepest slope (30% in the 155 mode), so the swing fit refused it. A sweep of 120 uA each way
   reaches limiting there, but at slow_cold it drives the TIA out of its range, and its output turns back beyond
   about 50 uA in the 155 mode.
   Fix: the sweep runs 120 uA each way, and the swing is taken over the stretch around the null in which the
   limiter input still rises. At fast_hot the ends then rise at under 0.6% of the steepest slope in both modes.

Long record too slow
   Cause: the input noise as a pwl source of 131,000 points made the 16.4 us record take 5 minutes, because ngspice
   searches a pwl's points from the first at every time step.
   Fix: the noise is read by an XSPICE filesource, and the record deck uses trap with a relative tolerance of 1e-3.
   The record then takes 15 s and gives the same eye to 0.001 UI.
