Crossings of the ranges
=======================

The specification's ranges let process, passives, temperature and the two rails move apart. The sign-off runs five
corners: tt, slow_cold (ss, wcs passives, 0 C, rails -5%), fast_hot (ff, bcs, 85 C, rails +5%), slow_hot_bcs (ss,
bcs, 85 C, rails -5%) and fast_cold_wcs (ff, wcs, 0 C, rails +5%). MOS at ss or ff, passives at wcs or bcs, 0 or
85 C and both rails 5% low or high make sixteen extreme combinations, of which those four are signed off. The other
twelve and the two rail skews are run here with the shortest benches of every block, the wake-up bench and the
PRBS bench.

Every figure on this page comes from one run of ``make crossings JOBS=8``, which calls ``signoff run
runs/crossings.toml -j 8``. It ran once, outside CI, on the limiter with the 155 Mb/s loads of
doc/attempts/limiting_155_1.rst, and ended with SIGNOFF PASS: every row is met at every crossing. Like the sign-off
run it simulates the TIA as drawn and extracted, with the other blocks' schematics and estimated wire loads between
blocks, the acquisition count of 10, and the sequencer's own current in the power-down bench.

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

Every row is met at every crossing. Transimpedance in dBohm, bands in MHz and high-pass corners in kHz:

===================  ========  ========  ========  ========  ========  ========  ========
Crossing             zt_622    zt_155    zt_match  bw_622    bw_155    hp_622    hp_155
===================  ========  ========  ========  ========  ========  ========  ========
ss_wcs_cold_high     68.91     69.67     0.76      536.3     106.0     53.5      42.1
ss_wcs_hot_low       66.71     66.67     0.03      451.8     100.9     31.5      20.2
ss_wcs_hot_high      66.99     67.61     0.62      514.2     109.5     36.7      27.6
ss_bcs_cold_low      64.12     63.56     0.56      543.2     121.9     51.2      30.6
ss_bcs_cold_high     64.42     64.81     0.39      609.2     133.9     59.7      44.1
ss_bcs_hot_high      62.41     62.60     0.19      573.5     138.3     38.9      27.4
ff_wcs_cold_low      68.85     69.68     0.82      517.6     105.5     52.0      42.0
ff_wcs_hot_low       66.94     67.66     0.72      504.1     109.6     36.4      28.4
ff_wcs_hot_high      67.14     68.17     1.04      555.8     114.6     41.7      35.2
ff_bcs_cold_low      64.36     64.86     0.50      594.1     133.4     58.5      44.6
ff_bcs_cold_high     64.58     65.50     0.92      649.0     140.3     67.1      56.3
ff_bcs_hot_low       62.37     62.72     0.35      569.1     138.6     39.0      28.7
rail_skew_vdda_high  62.64     63.43     0.78      617.8     144.6     45.0      36.5
rail_skew_vdda_low   68.67     68.77     0.10      472.8     96.2      46.3      30.8
===================  ========  ========  ========  ========  ========  ========  ========

bw_622 at ss_wcs_hot_low (451.8 MHz)
   Slow devices, wcs loads and 85 C on the low rail give the 622 Mb/s band its least value, 5% above the 430 MHz
   limit.

bw_155 at rail_skew_vdda_low and rail_skew_vdda_high (96.2 and 144.6 MHz)
   The two skews hold the analog conditions of slow_cold and fast_hot, which bound the band in the sign-off run
   (96.1 and 144.6 MHz). The window's lower edge is 6.9% away.

tia_pm_622 and replica_pm_622 at ff_bcs_cold_high (55.4 and 55.8 deg)
   Fast cold devices on the high rail give the TIA its highest loop gain, and the bcs array the lowest feedback
   resistance.

limiting_622 at ss_bcs_hot_high and ff_bcs_hot_low (0.955), limiting_155 at ff_bcs_hot_low (0.979)
   The bcs loads and the hot devices take the limiter's gain lowest, as at slow_hot_bcs in the sign-off run. The
   155 Mb/s settled level at the sampler (``rx_prbs``) is +-126 mV or more over the crossings.

Input range
-----------

``rx_quarter_*`` and ``rx_ten_*`` run 132 bits of PRBS7 at a quarter (5 uA pp on 2.5 uA) and ten times (200 uA pp on
100 uA) the nominal input, ``dc_range`` gives the top of the correction range (the average above which more than
250 nA stays at the input), and ``tia_branch`` the least photocurrent with a second TIA operating point. The
limiting ratios are those of the rows limiting_622 and limiting_155. Every case decides without error. Eyes in UI,
currents in uA:

===================  ========  ========  ========  ========  =========  =========  =========  =========  ==========  ==========
Crossing             eyeq_622  eyeq_155  eyet_622  eyet_155  limit_622  limit_155  range_622  range_155  branch_622  branch_155
===================  ========  ========  ========  ========  =========  =========  =========  =========  ==========  ==========
ss_wcs_cold_high     0.965     0.983     0.876     0.865     0.992      0.998      171.7      159.1      1857        631
ss_wcs_hot_low       0.961     0.979     0.924     0.897     0.976      0.993      140.8      127.3      1374        493
ss_wcs_hot_high      0.971     0.985     0.907     0.922     0.981      0.995      144.8      134.2      1790        728
ss_bcs_cold_low      0.988     0.984     0.944     0.931     0.974      0.995      146.8      127.3      1306        421
ss_bcs_cold_high     0.990     0.993     0.926     0.960     0.977      0.997      151.6      135.9      1738        654
ss_bcs_hot_high      0.994     0.975     0.946     0.986     0.955      0.984      123.6      114.4      1939        775
ff_wcs_cold_low      0.973     0.985     0.870     0.904     0.993      0.997      165.1      158.3      2145        811
ff_wcs_hot_low       0.981     0.990     0.906     0.954     0.979      0.990      141.5      133.6      2079        879
ff_wcs_hot_high      0.985     0.987     0.899     0.984     0.982      0.992      144.6      137.5      2623        1207
ff_bcs_cold_low      0.993     0.992     0.926     0.969     0.980      0.996      148.3      138.2      2271        850
ff_bcs_cold_high     0.994     0.989     0.917     0.997     0.981      0.996      151.7      143.6      2944        1228
ff_bcs_hot_low       0.992     0.983     0.945     0.992     0.955      0.979      121.9      113.7      2244        939
rail_skew_vdda_high  0.992     0.990     0.941     0.991     0.963      0.987      124.6      117.6      2835        1288
rail_skew_vdda_low   0.960     0.981     0.949     0.842     0.992      0.998      168.5      149.7      1253        404
===================  ========  ========  ========  ========  =========  =========  =========  =========  ==========  ==========

correction_range_155 at ff_bcs_hot_low (113.7 uA) and ss_bcs_hot_high (114.4 uA)
   The bcs loads and the hot devices take the transimpedance from pd_in to the limiter's stage-2 outputs, which the
   loop nulls, to its lowest, as at slow_hot_bcs in the sign-off run (102.3 uA).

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
ss_wcs_cold_high     103.4     100.2     128.6     89.0      0.42      0.26      25.3      19.9      299       269
ss_wcs_hot_low       112.7     113.9     128.6     128.6     0.21      0.13      11.7      6.9       239       212
ss_wcs_hot_high      107.0     106.5     128.6     128.6     0.26      0.13      14.9      10.9      251       216
ss_bcs_cold_low      84.2      90.8      66.8      76.4      0.21      0.24      19.0      9.1       358       330
ss_bcs_cold_high     77.4      85.7      61.7      65.5      0.27      0.25      24.0      15.9      372       335
ss_bcs_hot_high      88.0      91.2      70.9      78.1      0.26      0.13      13.1      7.9       325       283
ff_wcs_cold_low      100.6     93.6      77.8      128.6     0.41      0.22      24.8      21.4      190       158
ff_wcs_hot_low       102.8     98.4      128.6     82.8      0.27      0.13      15.1      12.3      146       117
ff_wcs_hot_high      98.9      95.3      128.6     128.6     0.36      0.19      18.1      16.4      157       123
ff_bcs_cold_low      72.9      79.4      58.4      58.6      0.28      0.12      23.9      17.4      262       225
ff_bcs_cold_high     69.8      74.8      55.2      54.2      0.28      0.18      28.9      24.2      274       236
ff_bcs_hot_low       84.6      88.4      66.7      72.8      0.28      0.11      13.5      9.1       218       182
rail_skew_vdda_high  80.0      86.2      61.5      68.4      0.27      0.20      16.3      12.3      231       192
rail_skew_vdda_low   105.5     99.2      128.6     76.1      0.21      0.40      19.9      12.6      287       268
===================  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========

Wake-up takes at most 114 ns, at ss_wcs_hot_low in the 155 Mb/s mode. Where the acquisition reads 128.6 ns it had not
settled by the bench's 0.125 mV test at release, because the integrator's summing nodes start from vdda and their
common mode is still settling through the fast resistors; the 1 mV wake-up band holds there. The acquisition loop
crosses unity between 6.9 and 24.2 MHz in the 155 Mb/s mode and between 11.7 and 28.9 MHz in the 622 Mb/s mode over
the crossings, so the five sign-off corners (4.7 to 28.8 and 10.3 to 29.7 MHz) hold both ends. Its phase margin is
61.4 deg or more in acquisition and 76.1 deg or more after release. The main correction device keeps 117 mV or more
of saturation margin at the nominal input, least at ff_wcs_hot_low in the 155 Mb/s mode.

Rail skews
----------

rail_skew_vdda_high holds vdda 5% high while vddd, which drives the array switches and the acq, en and mode inputs,
is 5% low, at ff, bcs and 85 C. The bias block's gates in the vdda domain then see an input high of 1.14 V on a 1.26 V
rail, and the high-pass corners after release (45.0 and 36.5 kHz) show that the released offset-loop gates stay off.
Its power-down current on the 622 Mb/s supplies, 4.33 uA, is the highest of the run. rail_skew_vdda_low holds vdda
5% low and vddd 5% high at ss, wcs and 0 C. The first array switch of the 622 Mb/s code keeps 278 mV of overdrive
there, and 130 mV at ss_bcs_cold_low, the least of the run. Both skews show no error in either mode.
