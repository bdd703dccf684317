Crossings of the ranges
=======================

The specification's ranges let process, passives, temperature and the two rails move apart. The sign-off runs five
corners: tt, slow_cold (ss, wcs passives, 0 C, rails -5%), fast_hot (ff, bcs, 85 C, rails +5%), slow_hot_bcs (ss,
bcs, 85 C, rails -5%) and fast_cold_wcs (ff, wcs, 0 C, rails +5%). MOS at ss or ff, passives at wcs or bcs, 0 or
85 C and both rails 5% low or high make sixteen extreme combinations, of which those four are signed off. The other
twelve and the two rail skews are run here with the shortest benches of every block, the wake-up bench and the
PRBS bench.

Every figure on this page comes from one run of ``make crossings JOBS=6``, which calls ``signoff run
runs/crossings.toml -j 6``. It ran once, outside CI, on the offset loop of the third input-range attempt
(doc/attempts), and ended with SIGNOFF FAIL on one row: correction_range_155 is 96.8 uA at ff_bcs_hot_low against
100 uA, the same row that stands in signoff/pending at slow_hot_bcs. Every other row is met at every crossing. Like
the sign-off run it simulates the TIA as drawn and extracted, with the other blocks' schematics and estimated wire
loads between blocks, the acquisition count of 10, and the sequencer's own current in the power-down bench.

Crossings
---------

Each name gives the MOS corner, the passives, the temperature (cold 0 C, hot 85 C) and the rails (low -5%, high
+5%). vddd is the digital rail that feeds the sequencer and the gate drivers, and vdda the analog rail of each mode
(1.14 or 1.26 V at 622 Mb/s, 0.855 or 0.945 V at 155 Mb/s). The rail skews hold the two rails at opposite ends.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Passives
     - Temperature
     - vdda
     - vddd
   * - ss_wcs_cold_high, ss_wcs_hot_low, ss_wcs_hot_high
     - ss
     - wcs
     - as named
     - as named
     - same end
   * - ss_bcs_cold_low, ss_bcs_cold_high, ss_bcs_hot_high
     - ss
     - bcs
     - as named
     - as named
     - same end
   * - ff_wcs_cold_low, ff_wcs_hot_low, ff_wcs_hot_high
     - ff
     - wcs
     - as named
     - as named
     - same end
   * - ff_bcs_cold_low, ff_bcs_cold_high, ff_bcs_hot_low
     - ff
     - bcs
     - as named
     - as named
     - same end
   * - rail_skew_vdda_high
     - ff
     - bcs
     - 85 C
     - +5%
     - 1.14 V
   * - rail_skew_vdda_low
     - ss
     - wcs
     - 0 C
     - -5%
     - 1.26 V

Configuration
-------------

``runs/crossings.toml`` is of kind models with ``models.no_liberty``, like the sign-off configuration, and takes
the same blocks, SPICE options and benches from ``benches/receiver.toml``. It is kept outside ``signoff/`` because CI
runs every configuration there. Each row repeats the limit of the locked row of the same name. The configuration
includes no locked limits file, and the lock check passes it with the note "this configuration includes no locked
\*.limits.toml, so its limits are its own".

The power-down rows are judged at the crossings at ff and 85 C, where the specification sets power-down current. The
eye rows are stretch rows here, printed and judging nothing, because the specification judges the noiseless eye at
the typical corner only. Noise and power are typical-only rows and are not run. The mismatch rows, ``startup`` and
the model rows are not part of this run.

Results
-------

Every row but one is met at every crossing. Transimpedance in dBohm, bands in MHz and high-pass corners in kHz:

===================  ========  ========  ========  ========  ========  ========  ========
Crossing             zt_622    zt_155    zt_match  bw_622    bw_155    hp_622    hp_155
===================  ========  ========  ========  ========  ========  ========  ========
ss_wcs_cold_high     68.91     69.67     0.76      576.6     100.9     52.9      26.8
ss_wcs_hot_low       66.71     66.67     0.03      477.6     94.8      30.7      12.8
ss_wcs_hot_high      66.99     67.61     0.62      549.1     103.0     36.1      17.6
ss_bcs_cold_low      64.12     63.56     0.56      588.1     125.1     49.1      18.6
ss_bcs_cold_high     64.42     64.81     0.39      665.6     139.4     58.1      27.1
ss_bcs_hot_high      62.41     62.60     0.19      619.6     142.2     37.5      17.0
ff_wcs_cold_low      68.85     69.68     0.82      551.6     101.6     52.2      27.6
ff_wcs_hot_low       66.94     67.66     0.72      530.7     104.2     36.4      18.8
ff_wcs_hot_high      67.14     68.17     1.04      590.3     109.3     42.0      23.4
ff_bcs_cold_low      64.36     64.86     0.50      641.4     140.5     58.0      28.3
ff_bcs_cold_high     64.58     65.50     0.92      712.2     148.9     67.1      36.1
ff_bcs_hot_low       62.37     62.72     0.35      605.2     143.9     38.5      18.4
rail_skew_vdda_high  62.64     63.43     0.78      665.0     151.3     44.7      23.5
rail_skew_vdda_low   68.67     68.77     0.10      504.4     91.4      45.3      19.4
===================  ========  ========  ========  ========  ========  ========  ========

bw_155 at rail_skew_vdda_low and rail_skew_vdda_high (91.4 and 151.3 MHz)
   The two skews hold the analog conditions of slow_cold and fast_hot, which bound the band in the sign-off run
   (91.3 and 151.4 MHz). The window's lower edge is 1.5% away.

tia_pm_622 and replica_pm_622 at ff_bcs_cold_high (55.4 and 55.8 deg)
   Fast cold devices on the high rail give the TIA its highest loop gain, and the bcs array the lowest feedback
   resistance.

155 Mb/s output swing at ss_bcs_hot_high and ff_bcs_hot_low (not a row)
   ``rx_prbs`` prints the settled level at the sampler, +-75.4 and +-83.5 mV (151 and 167 mV peak-to-peak) in the
   155 Mb/s mode at these crossings, where the bcs loads and the hot devices take the limiter's gain lowest. The eye
   and error rows hold, and the swing is below the 200 mV peak-to-peak that the plan sets for every corner.

Input range
-----------

``rx_quarter_*`` and ``rx_ten_*`` run 132 bits of PRBS7 at a quarter (5 uA pp on 2.5 uA) and ten times (200 uA pp on
100 uA) the nominal input, ``dc_range`` gives the top of the correction range (the average above which more than
250 nA stays at the input), and ``tia_branch`` the least photocurrent with a second TIA operating point. Every case
decides without error. Eyes in UI, currents in uA:

===================  ========  ========  ========  ========  =========  =========  ==========  ==========
Crossing             eyeq_622  eyeq_155  eyet_622  eyet_155  range_622  range_155  branch_622  branch_155
===================  ========  ========  ========  ========  =========  =========  ==========  ==========
ss_wcs_cold_high     0.964     0.979     0.878     0.814     171.5      151.8      1857        631
ss_wcs_hot_low       0.959     0.956     0.926     0.869     140.3      123.5      1374        493
ss_wcs_hot_high      0.971     0.957     0.909     0.873     144.4      129.4      1790        728
ss_bcs_cold_low      0.988     0.986     0.946     0.913     146.0      123.5      1306        421
ss_bcs_cold_high     0.989     0.995     0.928     0.924     151.0      131.0      1738        654
ss_bcs_hot_high      0.995     0.978     0.948     0.957     123.1      101.3      1939        775
ff_wcs_cold_low      0.971     0.983     0.872     0.841     165.2      152.6      2145        811
ff_wcs_hot_low       0.980     0.974     0.908     0.891     141.5      129.0      2079        879
ff_wcs_hot_high      0.983     0.987     0.900     0.909     144.7      132.2      2623        1207
ff_bcs_cold_low      0.992     0.996     0.927     0.930     148.2      133.6      2271        850
ff_bcs_cold_high     0.994     0.996     0.918     0.947     151.8      137.8      2944        1228
ff_bcs_hot_low       0.993     0.991     0.946     0.960     121.7      96.8       2244        939
rail_skew_vdda_high  0.993     0.990     0.942     0.964     124.5      111.7      2835        1288
rail_skew_vdda_low   0.960     0.938     0.948     0.808     168.1      143.5      1253        404
===================  ========  ========  ========  ========  =========  =========  ==========  ==========

correction_range_155 at ff_bcs_hot_low (96.8 uA) and ss_bcs_hot_high (101.3 uA)
   The bcs loads and the hot devices take the transimpedance from pd_in to the limiter's stage-2 outputs, which the
   loop nulls, to its lowest, as at slow_hot_bcs in the sign-off run (66.4 uA).

Wake-up and acquisition
-----------------------

The sequencer raises en 25.5 ns after enable and releases acquisition ten 12.86 ns clock periods later, 154 ns after
enable. ``wake`` prints the wake-up time (from the 50% point of enable to a TIA output within 1 mV of its final
value), the acquisition time (from en to the last instant before release at which the TIA output lies more than
0.5 mV from its value at release, or the whole interval up to release when the output still drifts by more than
0.125 mV over the last two clock periods) and the kick at release (the largest later deviation from that value).
``dc_loop`` prints the acquisition loop's unity-gain frequency and the saturation margin of the main correction
device. Times in ns, kicks in mV, frequencies in MHz and margins in mV:

===================  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========
Crossing             wake_622  wake_155  acq_622   acq_155   kick_622  kick_155  ugf_622   ugf_155   sat_622   sat_155
===================  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========
ss_wcs_cold_high     103.5     106.8     128.6     128.6     0.42      0.29      24.9      13.6      299       269
ss_wcs_hot_low       113.9     123.0     128.5     128.5     0.21      0.16      11.4      4.9       239       212
ss_wcs_hot_high      107.8     118.6     128.6     128.6     0.26      0.13      14.6      7.9       251       216
ss_bcs_cold_low      86.7      98.3      67.6      128.6     0.21      0.24      18.2      6.3       358       330
ss_bcs_cold_high     78.2      93.6      62.4      78.1      0.27      0.27      23.3      11.0      371       335
ss_bcs_hot_high      89.5      99.1      72.4      128.6     0.26      0.13      12.6      5.8       325       283
ff_wcs_cold_low      100.6     103.3     77.8      128.6     0.41      0.16      24.9      15.2      190       158
ff_wcs_hot_low       102.9     109.1     128.6     128.6     0.27      0.14      15.1      9.2       147       117
ff_wcs_hot_high      98.8      104.9     128.6     128.6     0.36      0.17      18.3      12.3      157       123
ff_bcs_cold_low      73.2      86.3      58.6      69.9      0.28      0.13      23.7      12.6      262       225
ff_bcs_cold_high     69.8      79.2      55.2      63.2      0.29      0.17      28.9      17.6      274       236
ff_bcs_hot_low       85.5      97.0      67.4      128.5     0.28      0.11      13.3      7.0       218       182
rail_skew_vdda_high  80.4      94.0      61.9      77.5      0.27      0.18      16.2      9.5       231       192
rail_skew_vdda_low   105.8     116.9     128.6     128.6     0.21      0.42      19.4      8.6       287       268
===================  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========

Wake-up takes at most 123 ns, at ss_wcs_hot_low in the 155 Mb/s mode. Where the acquisition reads 128.6 ns it had not
settled by the bench's 0.125 mV test at release, because the integrator's summing nodes start from vdda and their
common mode is still settling through the fast resistors; the 1 mV wake-up band holds there. The acquisition loop
crosses unity between 4.9 and 17.6 MHz in the 155 Mb/s mode and between 11.4 and 28.9 MHz in the 622 Mb/s mode over
the crossings, so the five sign-off corners (3.4 to 20.5 and 9.9 to 30.1 MHz) hold both ends. Its phase margin is
67.1 deg or more in acquisition and 76.3 deg or more after release. The main correction device keeps 117 mV or more
of saturation margin at the nominal input, least at ff_wcs_hot_low in the 155 Mb/s mode.

Rail skews
----------

rail_skew_vdda_high holds vdda 5% high while vddd, which drives the array switches and the acq, en and mode inputs,
is 5% low, at ff, bcs and 85 C. The bias block's gates in the vdda domain then see an input high of 1.14 V on a 1.26 V
rail, and the high-pass corners after release (44.7 and 23.5 kHz) show that the released offset-loop gates stay off.
Its power-down current on the 622 Mb/s supplies, 4.25 uA, is the highest of the run. rail_skew_vdda_low holds vdda
5% low and vddd 5% high at ss, wcs and 0 C. The first array switch of the 622 Mb/s code keeps 278 mV of overdrive
there, and 130 mV at ss_bcs_cold_low, the least of the run. Both skews show no error in either mode.
