Crossings of the ranges
=======================

The specification's ranges let process, passives, temperature and the two rails move apart. The sign-off runs five
corners: tt, slow_cold (ss, wcs passives, 0 C, rails -5%), fast_hot (ff, bcs, 85 C, rails +5%), slow_hot_bcs (ss,
bcs, 85 C, rails -5%) and fast_cold_wcs (ff, wcs, 0 C, rails +5%). MOS at ss or ff, passives at wcs or bcs, 0 or
85 C and both rails 5% low or high make sixteen extreme combinations, of which those four are signed off. The other
twelve and the two rail skews are run here with the shortest benches of every block, the wake-up bench and the
PRBS bench.

Every figure on this page comes from one run of ``make crossings JOBS=8``, which calls ``signoff run
runs/crossings.toml -j 8``. It ran once, outside CI, on the design of the five-corner sign-off, and ended with
SIGNOFF PASS (21 of 21 rows at every crossing). The rows of the input range (``rx_quarter_*``, ``rx_ten_*``, ``dc_range``), of the
correction device's saturation margin and of the TIA's second operating point were added to the configuration
later, with the TIA's overload clamp, and have not been run at the crossings. Like the sign-off run it simulates the TIA as drawn and extracted,
with the other blocks' schematics and estimated wire loads between blocks, the acquisition count of 10, and the
sequencer's own current in the power-down bench.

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

No row misses at any crossing. Transimpedance in dBohm, bands in MHz and high-pass corners in kHz:

===================  ======  ======  ========  ======  ======  ======  ======
Crossing             zt_622  zt_155  zt_match  bw_622  bw_155  hp_622  hp_155
===================  ======  ======  ========  ======  ======  ======  ======
ss_wcs_cold_high     68.91   69.68   0.77      576.6   103.5   21.1    9.9
ss_wcs_hot_low       66.71   66.70   0.02      486.6   96.4    12.9    5.1
ss_wcs_hot_high      66.99   67.62   0.63      556.3   105.8   15.1    7.0
ss_bcs_cold_low      64.13   63.58   0.54      603.2   127.1   21.4    7.3
ss_bcs_cold_high     64.42   64.82   0.40      679.2   143.4   25.0    10.9
ss_bcs_hot_high      62.42   62.61   0.20      641.0   146.1   16.9    7.4
ff_wcs_cold_low      68.86   69.68   0.83      551.4   104.3   20.8    10.2
ff_wcs_hot_low       66.94   67.67   0.73      536.2   107.2   14.8    7.3
ff_wcs_hot_high      67.14   68.18   1.04      594.7   113.3   16.8    9.0
ff_bcs_cold_low      64.36   64.86   0.50      651.9   144.5   25.0    11.4
ff_bcs_cold_high     64.58   65.51   0.93      722.8   154.6   28.0    14.5
ff_bcs_hot_low       62.37   62.74   0.36      626.0   148.2   17.1    8.1
rail_skew_vdda_high  62.65   63.44   0.79      687.6   157.1   18.0    10.1
rail_skew_vdda_low   68.67   68.79   0.11      504.1   92.3    18.2    7.0
===================  ======  ======  ========  ======  ======  ======  ======

Wake-up in ns, eyes in UI and bit errors:

===================  ========  ========  =======  =======  ==========  ==========
Crossing             wake_622  wake_155  eye_622  eye_155  errors_622  errors_155
===================  ========  ========  =======  =======  ==========  ==========
ss_wcs_cold_high     56.8      77.5      0.984    0.973    0           0
ss_wcs_hot_low       59.3      72.5      0.989    0.977    0           0
ss_wcs_hot_high      57.6      65.6      0.989    0.978    0           0
ss_bcs_cold_low      54.3      70.3      0.993    0.985    0           0
ss_bcs_cold_high     52.8      62.1      0.995    0.984    0           0
ss_bcs_hot_high      54.4      65.5      0.996    0.984    0           0
ff_wcs_cold_low      52.6      73.6      0.981    0.974    0           0
ff_wcs_hot_low       55.2      61.7      0.985    0.977    0           0
ff_wcs_hot_high      53.3      73.1      0.989    0.976    0           0
ff_bcs_cold_low      48.7      57.4      0.994    0.984    0           0
ff_bcs_cold_high     48.8      53.9      0.994    0.984    0           0
ff_bcs_hot_low       49.6      58.8      0.996    0.981    0           0
rail_skew_vdda_high  48.0      54.9      0.988    0.975    0           0
rail_skew_vdda_low   57.8      68.8      0.983    0.972    0           0
===================  ========  ========  =======  =======  ==========  ==========

Power-down current from both rails in uA, at the crossings at ff and 85 C:

===================  =============  =============
Crossing             powerdown_622  powerdown_155
===================  =============  =============
ff_wcs_hot_low       1.61           1.31
ff_wcs_hot_high      1.77           1.41
ff_bcs_hot_low       1.61           1.31
rail_skew_vdda_high  1.84           1.40
===================  =============  =============

Phase margins in degrees, of the TIA loops:

===================  ==========  ==========  ==============  ==============
Crossing             tia_pm_622  tia_pm_155  replica_pm_622  replica_pm_155
===================  ==========  ==========  ==============  ==============
ss_wcs_cold_high     61.9        94.6        70.9            91.3
ss_wcs_hot_low       70.0        109.1       76.5            102.2
ss_wcs_hot_high      64.2        97.3        70.8            92.1
ss_bcs_cold_low      68.2        111.5       69.4            103.9
ss_bcs_cold_high     61.6        97.5        62.3            89.5
ss_bcs_hot_high      66.2        100.4       64.2            92.0
ff_wcs_cold_low      61.8        94.8        72.1            91.3
ff_wcs_hot_low       64.0        96.7        71.8            91.5
ff_wcs_hot_high      59.5        86.8        67.3            84.7
ff_bcs_cold_low      61.6        97.0        63.4            88.9
ff_bcs_cold_high     56.3        85.3        57.7            79.3
ff_bcs_hot_low       65.7        99.1        64.8            90.5
rail_skew_vdda_high  60.8        89.2        58.7            80.9
rail_skew_vdda_low   66.1        108.1       76.1            101.1
===================  ==========  ==========  ==============  ==============

and of the offset loop:

===================  =================  =================  =================  =================
Crossing             offset_pm_acq_622  offset_pm_acq_155  offset_pm_rel_622  offset_pm_rel_155
===================  =================  =================  =================  =================
ss_wcs_cold_high     66.3               69.2               86.0               90.1
ss_wcs_hot_low       71.6               84.5               89.7               96.3
ss_wcs_hot_high      68.7               77.6               89.0               93.4
ss_bcs_cold_low      70.5               85.7               89.1               96.4
ss_bcs_cold_high     67.3               77.7               88.4               93.2
ss_bcs_hot_high      75.4               89.3               92.5               99.5
ff_wcs_cold_low      66.2               68.6               86.1               90.2
ff_wcs_hot_low       68.6               76.9               89.2               94.1
ff_wcs_hot_high      66.2               72.6               88.8               92.6
ff_bcs_cold_low      66.9               76.7               88.5               93.2
ff_bcs_cold_high     64.5               71.6               88.7               91.9
ff_bcs_hot_low       75.6               88.8               93.3               101.1
rail_skew_vdda_high  81.5               87.0               101.0              101.7
rail_skew_vdda_low   68.4               75.9               86.9               92.1
===================  =================  =================  =================  =================

The closest figures and their causes are:

zt_622 and zt_155 at ff_bcs_hot_low and ss_bcs_hot_high (62.37 and 62.61 dBohm)
   The bcs rhigh array at 85 C gives the smallest feedback resistance, and the low rail the least drop across the
   TIA's loads. The sign-off run's lowest is 61.31 dBohm at slow_hot_bcs, where both come together.

zt_match at ff_wcs_hot_high (1.04 dB)
   The 155 Mb/s mode sits above the 622 Mb/s mode by most where the TIA has the most loop gain, at ff with the
   high rail, and the wcs array raises both modes alike.

bw_622 at ss_wcs_hot_low (486.6 MHz)
   Slow devices at 85 C and the low rail with wcs loads give the slowest stages. The band is 25 MHz below
   slow_cold's and 57 MHz above the limit.

bw_155 at rail_skew_vdda_low and rail_skew_vdda_high (92.3 and 157.1 MHz)
   The two skews hold the analog conditions of slow_cold and fast_hot, which bound the band in the sign-off run
   (91.7 and 157.1 MHz). The window's edges are 2% away on each side.

tia_pm_622 and replica_pm_622 at ff_bcs_cold_high (56.3 and 57.7 deg)
   Fast cold devices on the high rail give the TIA its highest loop gain, and the bcs array the lowest feedback
   resistance.

Correction device saturation at ff_wcs_hot_low and ff_wcs_hot_high (not a row)
   ``dc_loop`` prints the saturation margin of the main correction device. It is 7 and 8 mV in the 622 Mb/s mode
   and 26 to 28 mV in the 155 Mb/s mode at these two crossings, against 86 mV or more at every other crossing and at
   the sign-off corners. The gate common mode follows the replica drop, which the wcs rppd raises, while the drain at
   V* falls with fast hot devices. The device stays saturated, and every offset-loop row is met there.

155 Mb/s output swing at ss_bcs_hot_high and ff_bcs_hot_low (not a row)
   ``rx_prbs`` prints the settled level at the sampler, +-75.6 and +-83.2 mV (151 and 166 mV peak-to-peak) in the
   155 Mb/s mode at these crossings, where the bcs loads and the hot devices take the limiter's gain lowest. The eye
   and error rows hold, and the swing is below the 200 mV peak-to-peak that the plan sets for every corner.

Wake-up and acquisition
-----------------------

The sequencer raises en 25.5 ns after enable and releases acquisition ten 12.86 ns clock periods later, 154 ns after
enable. ``wake`` prints the acquisition time (from en to the last instant before release at which the TIA output lies
more than 0.5 mV from its value at release), the kick at release (the largest later deviation from that value) and
whether the acquisition settled before release. ``dc_loop`` prints the acquisition loop's unity-gain frequency and
the saturation margin of the main correction device. The acquisition settled at every crossing. Times in ns, kicks
in mV, frequencies in MHz and margins in mV:

===================  ==========  ==========  ===========  ===========  ==========  ==========  ===========  ===========
Crossing             acq_622     acq_155     kick_622     kick_155     ugf_622     ugf_155     sat_622      sat_155    
===================  ==========  ==========  ===========  ===========  ==========  ==========  ===========  ===========
ss_wcs_cold_high     34.0        54.9        0.10         0.11         50.6        21.2        221          243
ss_wcs_hot_low       35.5        49.7        0.06         0.15         24.3        8.0         131          153
ss_wcs_hot_high      33.9        55.3        0.06         0.15         29.8        12.3        134          150
ss_bcs_cold_low      30.2        47.5        0.07         0.08         37.8        10.5        290          301
ss_bcs_cold_high     28.7        49.5        0.08         0.12         46.5        17.5        294          299
ss_bcs_hot_high      30.7        42.8        0.08         0.13         24.2        8.9         212          213
ff_wcs_cold_low      29.8        52.1        0.05         0.08         50.2        22.2        97           123
ff_wcs_hot_low       43.1        54.3        0.09         0.14         29.6        13.1        7            28
ff_wcs_hot_high      41.2        51.8        0.08         0.23         34.5        16.7        8            26
ff_bcs_cold_low      24.4        45.9        0.05         0.10         47.0        18.9        171          180
ff_bcs_cold_high     23.9        42.7        0.12         0.16         53.5        25.0        173          181
ff_bcs_hot_low       25.9        35.9        0.10         0.13         24.7        10.0        86           91
rail_skew_vdda_high  24.1        31.9        0.26         0.29         23.8        12.6        91           92
rail_skew_vdda_low   34.5        61.4        0.10         0.11         41.5        14.0        222          245
===================  ==========  ==========  ===========  ===========  ==========  ==========  ===========  ===========

The slowest acquisition is 61.4 ns, in the 155 Mb/s mode at rail_skew_vdda_low, and release comes 128.6 ns after en.
The acquisition loop crosses unity between 8.0 and 25.0 MHz in the 155 Mb/s mode and between 23.8 and 53.5 MHz in
the 622 Mb/s mode over the crossings, so the five sign-off corners (5.4 to 28.4 and 19.7 to 58.6 MHz) hold both
ends.

Rail skews
----------

rail_skew_vdda_high holds vdda 5% high while vddd, which drives the array switches and the acq, en and mode inputs,
is 5% low, at ff, bcs and 85 C. The bias block's gates in the vdda domain then see an input high of 1.14 V on a 1.26 V
rail, and the high-pass corners after release (18.0 and 10.1 kHz) show that the released offset-loop gates stay off.
Its power-down current on the 622 Mb/s supplies, 1.84 uA, is the highest of the run. rail_skew_vdda_low holds vdda
5% low and vddd 5% high at ss, wcs and 0 C. The first array switch of the 622 Mb/s code keeps 278 mV of overdrive
there, and 131 mV at ss_bcs_cold_low, the least of the run. Both skews show no error in either mode.
