Limiting at 155 Mb/s, attempt 1: mode-switched loads and smaller tails in every stage
=====================================================================================

Rows: limiting_622, limiting_155, with bw_155, noise_155, offset_pm_acq_155 and correction_range_155 as the rows
that the change must keep.

What was tried
--------------

The 155 Mb/s mode ran the stage-2, stage-3 and buffer tails at half their 622 Mb/s current into the same loads.
At slow_hot_bcs the output reached 0.42 of its limited level at the nominal input, and 0.72 at fast_hot. Because
the offset loop senses the stage-2 outputs, gain was first sought after that point, and then before it as far as
the loop's acquisition margin at fast_cold_wcs allowed. The steps were judged on a scratch deck of the TIA, limiter
and buffer without the offset loop, with the limiter's input swept at DC as in ``benches/model_swing.sp``. Its
figure is the output at +-11.6 mV at the limiter's input (the nominal input through the TIA at slow_hot_bcs) over the
output's limited level, at slow_hot_bcs. That figure read 0.44 on the circuit before the change, against 0.42 from
the PRBS7 benches.

.. list-table::
   :header-rows: 1

   * - Step
     - Scratch figure at slow_hot_bcs
     - Kept
   * - buffer at 80 uA into 2 kohm, pair 16 um
     - 0.51
     - no
   * - buffer at 80 uA into 2 kohm, pair 32 um
     - 0.59
     - no
   * - buffer at 50 uA into 3 kohm, pair 32 um, with stage 3 at 150 uA into 3.6 kohm
     - 0.84
     - yes
   * - the same with the buffer pair at 16 um
     - 0.79
     - no
   * - stage 3 at 100 uA into 4.4 kohm (buffer at 80 uA), or at 120 uA into 4.2 kohm
     - 0.79 and 0.84
     - no
   * - stage 3 pair 80 um wide
     - 0.88
     - no
   * - stage 2 at 150 uA into 2.6 kohm, added to the kept steps
     - 0.91
     - yes
   * - stage 2 at 100 uA into 3.9 kohm instead
     - 0.93
     - no

The buffer alone could not do it. Its pair came within reach of its weak-inversion limit (gm/Id near 22 at 85 C)
and still needed +-157 mV at its input for 92% of its limited level, against +-74 mV from stage 3 at the nominal
input. The 80 um stage-3 pair cut the 622 Mb/s response at the limiter's output from 707 to 564 MHz at
slow_hot_bcs. Stage 2 at 3.9 kohm put a pole of the node's own capacitance so low that ``rx_ac`` gave bw_155 of
88.0 MHz at slow_cold with the stage-2 bank nearly gone, and 90.6 MHz with the stage-1 bank cut to 0.3 pF.

With the kept steps, ``signoff sim`` of ``rx_prbs`` and ``rx_ten_155`` at slow_hot_bcs gave 119.1 mV against
132.5 mV, a ratio of 0.90, and the margin was too thin. Stage 1's load was then switched as well, from 650 ohm to
810 ohm and then 880 ohm in the 155 Mb/s mode, which the lower stage-2 tail's smaller gate drop leaves room for.
The banks were resized with ``rx_ac`` to 0.41 pF and 75 fF.

.. list-table::
   :header-rows: 1

   * - Stage-1 load at 155 Mb/s
     - limit_ratio_155 at slow_hot_bcs
     - range_top_155 at slow_hot_bcs
     - pm_acq_155 at fast_cold_wcs
   * - 810 ohm
     - 0.943
     - 99.4 uA
     - 56.3 deg
   * - 880 ohm
     - 0.954
     - 102.3 uA
     - 53.9 deg

Each figure in that table is from ``signoff sim`` of its bench at its corner. The circuit in spice/limiting_amp.sp
and spice/output_buffer.sp is the 880 ohm one.

Figures
-------

From ``signoff run signoff/thrurx.toml`` on the committed circuit, the extracted TIA with the other blocks from
their schematics, at the five corners:

- limiting_622 0.940 to 0.994 and limiting_155 0.954 to 0.998, least at slow_hot_bcs.
- bw_155 96.1 to 144.6 MHz and bw_622 475.7 to 624.6 MHz. noise_155 81.0 nA and noise_622 174.1 nA at tt.
- offset_pm_acq_155 53.9 deg at fast_cold_wcs, every other loop margin 57 deg or more.
- correction_range_155 102.3 uA or more, and correction_range_622 120.4 uA or more.
- Wake-up at most 106.7 ns at the five corners and 105.5 ns over 20 mismatch samples at tt. Power 7.39 and 2.67 mW
  at tt.
- Every case at a quarter and at ten times the input decides without error, with eyes of 0.842 UI or more.
- ``make crossings JOBS=8``, outside CI: every row met at the 14 crossings, with limiting_622 0.955 and
  limiting_155 0.979 at the least.
- Outside CI, ``signoff sim signoff/thrurx.toml dc_loop --corner fast_cold_wcs --samples 20``: acquisition margins of
  47.7 to 58.2 deg in the 155 Mb/s mode on 15 samples, where the committed circuit before the change gave 55.0 to
  65.2 deg on 17. Four samples had a cut loop that the measure refused and one had no operating point, against three
  refused before.
