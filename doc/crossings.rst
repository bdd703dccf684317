Crossings of the ranges
=======================

The sign-off corners of thrurx move process, rails, temperature and passives together. slow_cold is ss at 0 C with
both rails 5% low and wcs passives, and fast_hot is ff at 85 C with both rails 5% high and bcs passives. The
specification's ranges also allow them to cross. Each block's shortest testbench, the wake-up bench and the PRBS
bench are therefore run at the six crossings below.

Every figure on this page comes from one run of ``make crossings JOBS=2``, which calls ``signoff run
runs/crossings.toml -j 2``. It ran once, outside CI, and ended with SIGNOFF PASS. Like the sign-off run it simulates
the TIA as drawn and extracted, with the other blocks' schematics and estimated wire loads between blocks, and the
acquisition count of 10. The run came before the sequencer's own current was added to the power and power-down
benches, so its power-down figures hold the gate drivers but not the sequencer's leakage (46 nA from the flow's power
report). ``make rail-skew`` repeats ``rx_ac`` and ``rx_prbs`` at rail_skew alone. It gave the same
figures in an earlier run on the schematic TIA and was not repeated for this page.

Crossings
---------

vddd is the digital rail that feeds the sequencer and the gate drivers. vdda is the analog rail, given for the
622 Mb/s and the 155 Mb/s mode.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - vdda
     - vddd
     - Passives
   * - slow_hot
     - ss
     - 85 C
     - 1.14 V, 0.855 V
     - 1.14 V
     - wcs
   * - fast_cold
     - ff
     - 0 C
     - 1.26 V, 0.945 V
     - 1.26 V
     - bcs
   * - fast_hot_low
     - ff
     - 85 C
     - 1.14 V, 0.855 V
     - 1.14 V
     - bcs
   * - ss_bcs
     - ss
     - 27 C
     - 1.2 V, 0.9 V
     - 1.2 V
     - bcs
   * - ff_wcs
     - ff
     - 27 C
     - 1.2 V, 0.9 V
     - 1.2 V
     - wcs
   * - rail_skew
     - ff
     - 85 C
     - 1.26 V, 0.945 V
     - 1.14 V
     - bcs

Configuration
-------------

``runs/crossings.toml`` is of kind models with ``models.no_liberty``, like the sign-off configuration, and takes
the same blocks, SPICE options and benches from ``benches/receiver.toml``. It is kept outside ``signoff/`` because CI runs every
configuration there. Each row repeats the limit of the locked row of the same name. The configuration includes no
locked limits file, and the lock check passes it with the note "this configuration includes no locked
\*.limits.toml, so its limits are its own".

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Rows
   * - tia
     - ``tia_ac``, ``tia_loop``
     - zt_622, zt_155, zt_match, tia_pm_*, replica_pm_*
   * - limiting_amp, output_buffer
     - ``rx_ac``
     - bw_622, bw_155
   * - offset_loop
     - ``rx_ac``, ``dc_loop``, ``wake``
     - hp_622, hp_155, offset_pm_*, wake_622, wake_155
   * - bias
     - ``powerdown``
     - powerdown_622, powerdown_155
   * - whole receiver
     - ``rx_prbs``
     - errors_622, errors_155, eye_622, eye_155

The power-down rows are judged at fast_hot_low and rail_skew only, the crossings at the fast corner and 85 C where
the specification sets power-down current. The eye rows are stretch rows here, printed and judging nothing, because
the specification judges the noiseless eye at the typical corner only. Noise and power are typical-only rows and are
not run. The mismatch rows, ``startup`` and the model rows are not part of this run.

Results
-------

No row misses at any crossing. A blank cell is a row that is not judged at that crossing.

=================  ========================  =====  ========  =========  ============  ======  ======  =========
Row                Limit                     Unit   slow_hot  fast_cold  fast_hot_low  ss_bcs  ff_wcs  rail_skew
=================  ========================  =====  ========  =========  ============  ======  ======  =========
zt_622             at least 60               dBohm  65.65     63.53      61.30         62.59   67.32   61.58
zt_155             at least 60               dBohm  64.74     63.63      60.77         61.66   67.49   61.52
zt_match           at most 2                 dB     0.90      0.09       0.53          0.93    0.16    0.06
bw_622             at least 430              MHz    508.7     713.8      638.8         648.7   598.8   691.0
bw_155             at least 90, at most 160  MHz    95.9      151.8      146.3         137.2   107.3   153.9
hp_622             at most 100               kHz    21.7      48.4       22.5          31.9    41.4    23.6
hp_155             at most 100               kHz    5.23      16.0       6.64          7.76    14.2    8.37
wake_622           at most 200               ns     54.8      43.5       48.8          47.3    60.4    53.6
wake_155           at most 200               ns     89.0      48.6       68.7          71.4    57.3    56.8
powerdown_622      at most 10                uA                          1.56                          1.79
powerdown_155      at most 10                uA                          1.27                          1.35
eye_622            at least 0.7              UI     0.985     0.993      0.987         0.992   0.987   0.984
eye_155            at least 0.7              UI     0.982     0.997      0.976         0.986   0.992   0.979
errors_622         at most 0                        0         0          0             0       0       0
errors_155         at most 0                        0         0          0             0       0       0
tia_pm_622         at least 45               deg    70.9      56.1       66.1          65.7    61.0    60.2
tia_pm_155         at least 45               deg    110.4     83.1       100.0         105.7   87.8    87.6
replica_pm_622     at least 45               deg    77.0      58.5       63.6          65.4    71.6    58.0
replica_pm_155     at least 45               deg    102.3     78.8       88.9          95.3    88.7    79.2
offset_pm_acq_622  at least 45               deg    66.7      58.9       73.6          68.9    54.6    72.1
offset_pm_acq_155  at least 45               deg    78.5      62.6       82.6          80.5    51.5    79.1
offset_pm_rel_622  at least 45               deg    86.4      83.6       89.0          86.4    80.6    90.4
offset_pm_rel_155  at least 45               deg    91.8      89.1       94.3          91.8    87.7    94.4
=================  ========================  =====  ========  =========  ============  ======  ======  =========

The closest figures and their causes are:

zt_155 at fast_hot_low (60.77 dBohm, 0.77 dB above the limit)
   The bcs rhigh array gives the smallest feedback resistance, and the 0.855 V rail leaves the least drop across
   the stage loads, so the TIA has its lowest open-loop gain. The same row at fast_hot gives 61.52 dBohm.

bw_155 at rail_skew (153.9 MHz, under the 160 MHz limit) and at slow_hot (95.9 MHz, over the 90 MHz limit)
   rail_skew has the analog conditions of fast_hot, and its figure equals the sign-off run's 153.85 MHz there.
   slow_hot lies 4 MHz above slow_cold's 91.9 MHz, so slow_cold stays the lower end of the window.

bw_622 at slow_hot (508.7 MHz)
   Slow devices at 85 C have the least transconductance of any corner, and the wcs passives add the largest load.
   The band lies 20 MHz below slow_cold's 528.3 MHz and 79 MHz above the limit.

tia_pm_622 and replica_pm_622 at fast_cold and rail_skew (56.1 and 58.0 deg)
   Fast devices give the TIA its highest loop gain, and the extracted wiring on tia_fb and the switch nodes takes a
   few degrees more than the schematic did (60.5 and 62.1 deg there).

offset_pm_acq_155 at ff_wcs (51.5 deg)
   ff devices and the wcs rhigh array give the highest front-end gain (67.5 dBohm), so the acquisition loop crosses
   unity at 26.8 MHz, against 5.8 to 22.7 MHz at the other crossings. The wcs banks also hold the 155 Mb/s band
   at 110 MHz, only four times that frequency, so the band-limit poles take the most phase here.

Correction device saturation at ff_wcs (not a row)
   ``dc_loop`` prints the margin of the main correction device. It is 19.5 mV in the 622 Mb/s mode and 39.2 mV in
   the 155 Mb/s mode at ff_wcs, against 41 to 229 mV at the other crossings and 46 mV or more at the sign-off
   corners. The operating point shows why. The gate common mode follows the 29 kohm replica drop, which the wcs
   rppd raises (cm_ref 0.701 V at ff_wcs, 0.650 V at fast_cold), while the drain at V* follows the fast devices
   (0.550 V at ff_wcs, 0.587 V at fast_cold). The device stays saturated, and every offset-loop row is met.

Wake-up and the acquisition count
---------------------------------

The sequencer raises en 25.5 ns after enable and releases acquisition ten 12.86 ns clock periods later, 154 ns after
enable. ``wake`` prints the acquisition time (from en to the last instant before release at which the TIA output
lies more than 0.5 mV from its value at release) and the kick at release (the largest later deviation from that
value). The acquisition was flagged as settled at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - wake_622_ns
     - wake_155_ns
     - acq_622_ns
     - acq_155_ns
     - kick_622_mv
     - kick_155_mv
   * - slow_hot
     - 54.75
     - 89.03
     - 30.7
     - 76.0
     - 0.04
     - 0.02
   * - fast_cold
     - 43.47
     - 48.59
     - 18.6
     - 25.7
     - 0.08
     - 0.04
   * - fast_hot_low
     - 48.78
     - 68.73
     - 24.2
     - 54.2
     - 0.08
     - 0.05
   * - ss_bcs
     - 47.26
     - 71.43
     - 24.0
     - 55.7
     - 0.08
     - 0.04
   * - ff_wcs
     - 60.40
     - 57.31
     - 39.4
     - 33.4
     - 0.04
     - 0.04
   * - rail_skew
     - 53.58
     - 56.84
     - 32.1
     - 38.1
     - 0.09
     - 0.08

The slowest acquisition is 76.0 ns, in the 155 Mb/s mode at slow_hot, where the acquisition loop crosses unity at
its lowest frequency. Release comes 128.6 ns after en, 1.7 times that. An earlier run of this page with N_ACQ = 8
(102.9 ns) found the same acquisition still moving by 0.37 mV over the last two periods before release, and before
the release edge was slowed a kick of 1.06 to 1.72 mV at five crossings set wake_622 to the release instant
(128.8 ns). With the slowed edge the kick is 0.09 mV or less, and every wake-up figure is the acquisition itself.

Rail skew
---------

rail_skew holds vdda 5% high while vddd, which drives the array switches and the acq, en and mode inputs, is 5%
low. The first array switch of the 622 Mb/s code keeps 398 mV of overdrive, against 209 mV at ss_bcs. The bias
block's gates in the vdda domain see an input high of 1.14 V on a 1.26 V rail. The high-pass corners after release
(23.6 and 8.4 kHz) show that the released offset-loop gates stay off. The limited data show no error in either
mode, with eyes of 0.984 UI at 622 Mb/s and 0.979 UI at 155 Mb/s. Where the sign-off run names fast_hot as the
worst corner (zt_622, zt_155, bw_155, replica_pm_622), rail_skew agrees with it within 0.01 dB, 0.1 MHz and 0.1 deg. The
power-down current on the 622 Mb/s supplies is 1.79 uA.
