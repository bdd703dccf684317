Crossings of the ranges
=======================

The sign-off corners of thrurx move process, rails, temperature and passives together. slow_cold is ss at 0 C with
both rails 5% low and wcs passives, and fast_hot is ff at 85 C with both rails 5% high and bcs passives. The
specification's ranges also allow them to cross. Each block's shortest testbench, the wake-up bench and the PRBS
bench are therefore run at the six crossings below.

Every figure on this page comes from one run of ``make crossings JOBS=3``, which calls ``signoff run
runs/crossings.toml -j 3``. It ran once, outside CI, on the schematic netlists with estimated wire loads, and ended
with SIGNOFF PASS. No block is drawn or extracted yet. ``make rail-skew`` repeats ``rx_ac`` and ``rx_prbs`` at
rail_skew alone and gave the same figures.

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

``runs/crossings.toml`` is of kind models with ``models.no_liberty``, like the sign-off configuration, and repeats
its library, SPICE options and bench definitions. It is kept outside ``signoff/`` because CI runs every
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
zt_622             at least 60               dBohm  65.65     63.52      61.29         62.58   67.33   61.57
zt_155             at least 60               dBohm  64.74     63.63      60.77         61.66   67.49   61.52
zt_match           at most 2                 dB     0.91      0.10       0.52          0.92    0.16    0.05
bw_622             at least 430              MHz    529.2     734.5      671.5         675.8   608.1   721.6
bw_155             at least 90, at most 160  MHz    99.7      155.0      149.1         142.3   110.3   155.5
hp_622             at most 100               kHz    21.7      48.4       22.5          31.9    41.4    23.6
hp_155             at most 100               kHz    5.2       16.0       6.6           7.8     14.2    8.4
wake_622           at most 200               ns     53.1      128.8      128.8         128.8   128.8   128.8
wake_155           at most 200               ns     84.1      47.9       66.0          67.9    52.8    54.5
powerdown_622      at most 10                uA                          1.56                          1.79
powerdown_155      at most 10                uA                          1.27                          1.35
eye_622            at least 0.7              UI     0.991     0.995      0.989         0.994   0.993   0.987
eye_155            at least 0.7              UI     0.981     0.997      0.975         0.986   0.992   0.979
errors_622         at most 0                        0         0          0             0       0       0
errors_155         at most 0                        0         0          0             0       0       0
tia_pm_622         at least 45               deg    74.3      60.5       68.9          69.2    65.6    64.0
tia_pm_155         at least 45               deg    108.5     85.5       98.8          103.9   90.7    88.6
replica_pm_622     at least 45               deg    80.2      62.7       67.2          69.2    75.5    62.1
replica_pm_155     at least 45               deg    103.8     81.5       91.1          97.2    90.9    81.9
offset_pm_acq_622  at least 45               deg    66.9      59.2       73.7          69.0    54.9    72.2
offset_pm_acq_155  at least 45               deg    78.5      62.5       82.6          80.5    51.4    79.1
offset_pm_rel_622  at least 45               deg    86.4      83.6       89.0          86.4    80.6    90.4
offset_pm_rel_155  at least 45               deg    91.8      89.1       94.3          91.8    87.7    94.4
=================  ========================  =====  ========  =========  ============  ======  ======  =========

The closest figures and their causes are:

zt_155 at fast_hot_low (60.77 dBohm, 0.77 dB above the limit)
   The bcs rhigh array gives the smallest feedback resistance, and the 0.855 V rail leaves the least drop across
   the stage loads, so the TIA has its lowest open-loop gain. The loop margin at this crossing (98.8 deg against
   88.6 deg at rail_skew) shows the lower gain. The same row at fast_hot gives 61.52 dBohm.

bw_155 at rail_skew and fast_cold (155.5 and 155.0 MHz, under the 160 MHz limit)
   Both have the bcs MIM banks and fast devices. rail_skew has the analog conditions of fast_hot, and its figure
   equals the sign-off run's 155.46 MHz there.

bw_622 at slow_hot (529.2 MHz)
   Slow devices at 85 C have the least transconductance of any corner, and the wcs passives add the largest load.
   The band lies 14 MHz below slow_cold's 543.3 MHz and 99 MHz above the limit. The 155 Mb/s band is also lowest
   at slow_hot (99.7 MHz) but stays above slow_cold's 96.7 MHz.

offset_pm_acq_155 at ff_wcs (51.4 deg)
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

With N_ACQ = 8 the sequencer raises en 25.5 ns after enable and releases acquisition eight 12.86 ns clock periods
later, about 128.6 ns after enable. The table gives the wake-up rows and, from the ``wake`` waveforms, the last
instant before release at which the TIA's differential output lies more than 1 mV from its final value.

.. list-table::
   :header-rows: 1

   * - Crossing
     - wake_622_ns
     - wake_155_ns
     - Acquired, 622 Mb/s (ns)
     - Acquired, 155 Mb/s (ns)
     - Peak at release, 622 Mb/s (mV)
   * - slow_hot
     - 53.07
     - 84.06
     - 52.9
     - 83.8
     - 0.60
   * - fast_cold
     - 128.75
     - 47.94
     - 43.4
     - 47.7
     - 1.72
   * - fast_hot_low
     - 128.76
     - 66.05
     - 48.0
     - 65.2
     - 1.14
   * - ss_bcs
     - 128.79
     - 67.88
     - 44.7
     - 67.4
     - 1.06
   * - ff_wcs
     - 128.78
     - 52.79
     - 60.8
     - 52.6
     - 1.13
   * - rail_skew
     - 128.76
     - 54.50
     - 54.2
     - 54.2
     - 1.42

In the 622 Mb/s mode the offset loop has acquired by 61 ns at every crossing. At five crossings a spike of 1.06 to
1.72 mV appears on the TIA output as acq falls, and stays above 1 mV for 26 to 260 ps. Because it leaves the 1 mV
band, wake_622_ns equals the release time there and moves with N_ACQ by 12.86 ns a count. In the 155 Mb/s mode the
spike is at most 0.85 mV, and wake_155_ns is the acquisition itself. It is longest at slow_hot (84.1 ns), where the
acquisition loop crosses unity at its lowest frequency (5.8 MHz). Release at N_ACQ = 8 comes 44 ns after that.

Rail skew
---------

rail_skew holds vdda 5% high while vddd, which drives the array switches and the acq, en and mode inputs, is 5%
low. The first array switch of the 622 Mb/s code keeps 398 mV of overdrive, against 209 mV at ss_bcs. The bias
block's gates in the vdda domain see an input high of 1.14 V on a 1.26 V rail. The high-pass corners after release
(23.6 and 8.4 kHz) show that the released offset-loop gates stay off. The limited data show no error in either
mode, with eyes of 0.987 UI at 622 Mb/s and 0.979 UI at 155 Mb/s. Where the sign-off run names fast_hot as the
worst corner (zt_622, zt_155, bw_155, tia_pm_*, replica_pm_*), rail_skew agrees with it within 0.01 dB, 0.01 MHz
and 0.6 deg. The power-down current on the 622 Mb/s supplies is 1.79 uA, against 1.72 uA at fast_hot.
