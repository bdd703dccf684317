Input range, attempt 1: two-stage integrator and a correction pair returned to vdda
===================================================================================

Rows: errors_quarter_*, eye_quarter_*, errors_ten_*, eye_ten_*, correction_range_*, corr_saturation_*.

What was tried
--------------

The correction pair was changed so that its main half sinks the photocurrent's average from pd_in and its other
half returns to vdda, with a 130 uA tail, so that neither the replica nor the limiter's input common mode sees the
correction. The main half was 24 um by 0.5 um with 1 kohm of degeneration, the other half 48 um by 0.5 um with
none, so that both gates stay below 0.7 V at slow_cold in the 155 Mb/s mode. The integrator became a two-stage
amplifier: an NMOS pair whose PMOS loads hold their outputs one gate drop below vdda (so the input pair stays
saturated at the stage-2 common mode of 0.67 to 0.91 V), then a PMOS stage with common-mode feedback that sets the
correction gates, Miller-compensated. The integrator capacitors were 1 pF with 1.5 kohm in series, the fast
resistors 17.5 kohm in the 155 Mb/s mode and 26 kohm in the 622 Mb/s mode (a bypassed resistor, because the 622
Mb/s loop has 7 dB more gain), the slow resistors 17.4 Mohm, and a 2 kohm and 0.5 pF filter sat before the pair's
gates. The tail had no switch, so that it stays saturated, and the gates were pulled to vss in power-down.

The amplifier and pair as simulated (the input resistors and switches were those of the design with the values
above):

.. code-block:: spice

   * integrator amplifier, two stages
   * The summing nodes sit at the stage-2 common mode, 0.67 to 0.91 V over the corners, while the correction gates need
   * 0.5 to 0.65 V. A single stage put its input pair at the edge of triode at fast_hot 622 with a gain of 3, so the
   * first stage keeps its outputs one pmos gate drop below vdda, which follows the stage-2 common mode, and a pmos
   * second stage sets the level of the correction gates.
   XMI1 a_n sum_p ota_tail vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u  $ weak inversion, for the noise of the whole integrator
   XMI2 a_p sum_n ota_tail vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
   XMIS ota_tail ena ota_foot vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
   XMIT ota_foot nbias vss vss sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u  $ 120 uA
   XML1 a_n cm1 vdda vdda sg13_lv_pmos w=64u l=0.5u ng=16 as=14.4p ad=12.2p ps=86u pd=71u  $ wide for a low gate drop, 60 uA
   XML2 a_p cm1 vdda vdda sg13_lv_pmos w=64u l=0.5u ng=16 as=14.4p ad=12.2p ps=86u pd=71u
   XRM1 a_n cm1 vss rhigh w=0.5u l=85u b=0  $ 250 kohm, the loads see common mode only
   XRM2 a_p cm1 vss rhigh w=0.5u l=85u b=0

   XMQ1 out_n a_p vdda vdda sg13_lv_pmos w=64u l=0.5u ng=16 as=14.4p ad=12.2p ps=86u pd=71u  $ 60 uA, the twin of a load
   XMQ2 out_p a_n vdda vdda sg13_lv_pmos w=64u l=0.5u ng=16 as=14.4p ad=12.2p ps=86u pd=71u
   XMS1 out_n cmfb vss vss sg13_lv_nmos w=12u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  $ six times the cmfb diode
   XMS2 out_p cmfb vss vss sg13_lv_nmos w=12u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
   XCC1 a_p miller_n cap_cmim w=10u l=10u  $ 0.15 pF, splits the poles of the two stages
   XRC1 miller_n out_n vss rppd w=2u l=7.7u b=0  $ 1 kohm, about 1/gm of the second stage
   XCC2 a_n miller_p cap_cmim w=10u l=10u
   XRC2 miller_p out_p vss rppd w=2u l=7.7u b=0

   * sinks held off in power-down
   XMO cmfb pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

   * common-mode feedback on the second stage
   XRCP out_p cm_sense vss rhigh w=0.5u l=170u b=0  $ 500 kohm
   XRCN out_n cm_sense vss rhigh w=0.5u l=170u b=0
   XMC1 cm_up cm_sense cm_tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
   XMC2 cm_down cm_ref cm_tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
   XMC3 cm_up cm_up vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
   XMC4 cm_down cm_down vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
   XMC5 cmfb cm_up vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
   XMCD cmfb cmfb vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
   XCCM cmfb vss cap_cmim w=18u l=18u  $ 0.5 pF, damps the common-mode loop, which rang near 25 MHz and reached the release loop
   XMCS cm_tail ena cm_foot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
   XMCT cm_foot nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 20 uA

   * common-mode reference, a correction device at the pair's current density above the tail's target voltage
   XMRS ref_sink ena ref_foot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
   XMRT ref_foot nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 10 uA
   XMRP ref_sink ref_sink vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
   XMRQ cm_ref ref_sink vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
   XMRD cm_ref cm_ref ref_drop vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
   XRRD ref_drop vss vss rppd w=1u l=101u b=0  $ 26.5 kohm, the pair's source resistor scaled and 0.2 V of tail

   * gate filter, a differential pole near 70 MHz
   * Above the integrator's crossing the capacitors' feedforward and the amplifier's second stage leave the integrator
   * flat near -15 dB, which met a peak of the forward path near 180 MHz in the 622 mode with 1 dB of gain margin.
   XRLP gate_p gate_pf vss rppd w=2u l=15.4u b=0  $ 2 kohm
   XRLN gate_n gate_nf vss rppd w=2u l=15.4u b=0
   XCL gate_pf gate_nf cap_cmim w=18.2u l=18.2u  $ 0.5 pF

   * correction pair
   * The main half sinks the photocurrent's average from the tia input and the other half returns to vdda, so the
   * replica and the limiter's input common mode never see the correction. The tail sets the range, 130 uA against
   * the 100 uA average of ten times the input.
   XMA corr_main gate_pf src_a vss sg13_lv_nmos w=24u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
   XRA src_a pair_tail vss rppd w=2u l=7.7u b=0  $ 1 kohm, 0.13 V at the top of the range
   XMB vdda gate_nf pair_tail vss sg13_lv_nmos w=48u l=0.5u ng=8 as=9.6p ad=8.4p ps=61.9u pd=50.4u  $ wide and undegenerated, so its gate stays below 0.7 V at slow_cold 155
   XMPT pair_tail nbias vss vss sg13_lv_nmos w=26u l=1u ng=2 as=6.36p ad=3.5p ps=39u pd=19.5u  $ 130 uA, the correction range

   * The tail has no switch, because it must stay saturated at slow_cold 155: a tail in triode turns the integrator's
   * common-mode noise into correction current. The pair is cut off in power-down through its gates instead.
   XMGP gate_pf pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
   XMGN gate_nf pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

   * the main device's drain, twinned on the replica input
   XMAD corr_ref vss vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

Figures
-------

Scratch runs on the schematic blocks, and ``signoff sim`` at tt on the extracted TIA, all at the nominal bias:

- Operating points over 0 to 130 uA of average photocurrent at the five corners: the loop held the TIA outputs to
  within 15 nA (622 Mb/s) and 80 nA (155 Mb/s) of input current at tt up to 130 uA, and the main device kept
  134 to 138 mV of saturation margin at 100 uA (``dc_range``). The integrator's DC gain was about 400.
- ``dc_loop`` at the five corners: acquisition crossings of 15 to 35 MHz (622 Mb/s) and 7 to 27 MHz (155 Mb/s)
  with 56 to 80 deg of margin, release crossings of 8 to 43 kHz.
- ``rx_noise`` at tt: noise_155 80.8 nA, noise_622 179.9 nA. An earlier step with a switched tail, which sat in
  triode, and 1 kohm under the return half passed the integrator's common-mode noise to pd_in and gave 217 nA.
- ``wake`` at tt: acquisition did not settle. The TIA output difference cycled by 170 mV at 622 Mb/s during
  acquisition, the 622 Mb/s receiver froze 19 mV (about 8 uA at the input) at release, and the 155 Mb/s receiver
  kept a 40 ns oscillation of 60 mV pp after release. wake_622 and wake_155 read 5 us (the end of the record).
- The quarter-input bench (then one deck for both modes) at tt: eye_quarter_622 0.63 UI with 0 errors, errors_quarter_155 44. The ten-times bench at tt:
  errors_ten_622 30, errors_ten_155 42.

Why it failed
-------------

The small-signal loop was stable, but the large-signal wake-up was not. The two-stage amplifier is class A
(60 uA into each 1 pF capacitor), the pair starts with equal gates (65 uA on the main side against 2.5 to 100 uA
needed), and the common-mode loop was slowed by 0.5 pF to damp a 25 MHz ring that reached the release loop. The
cycling in acquisition and the ring after release in the 155 Mb/s mode were not traced to one of these before the
design was set back to the five-corner circuit.

What the next attempt keeps
---------------------------

The pair returned to vdda with a switchless tail, which met the range and the saturation margin in the operating
points, and the gate filter with the bypassed 622 Mb/s resistor for the small-signal loop. It must
find the large-signal cycle (a wake-up run with the integrator's and the common-mode loop's nodes saved), start the
pair near the nominal correction, and give the second stage enough current to slew the integrator capacitors.
