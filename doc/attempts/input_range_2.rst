Input range, attempt 2: replica-loaded second stage, no common-mode loop
=======================================================================

Rows: errors_quarter_*, eye_quarter_*, errors_ten_*, eye_ten_*, correction_range_*, corr_saturation_*.

What was tried
--------------

Attempt 1 (doc/attempts/input_range_1.rst) cycled through its common-mode loop at wake-up. This attempt kept its
correction pair (main half into pd_in, the other half returned to vdda, a switchless tail of thirteen tail-line
units) and its gate filter, and changed the amplifier. The second stage's outputs are loaded by diode-connected
copies of a correction device with 3.3 kohm in series, so their common mode sits a gate drop above 0.2 V with no
common-mode loop. The first stage's self-biased loads got 100 fF across their sensing resistors. The integrator
capacitors went back to 2 pF with 750 ohm in series, the fast resistors to 8.75 kohm (155 Mb/s) and 13 kohm (622
Mb/s), the slow resistors to 8.7 Mohm, and the capacitors were cleared between the twin nodes in power-down. The TIA
carried its overload clamp from this run on.

.. code-block:: spice

   * integrator amplifier, two stages
   * The summing nodes sit at the stage-2 common mode, 0.67 to 0.91 V over the corners, while the correction gates need
   * 0.45 to 0.7 V. A single stage put its input pair at the edge of triode at fast_hot 622 with a gain of 3. Here the
   * first stage keeps its outputs one pmos gate drop below vdda, which follows the stage-2 common mode, and a pmos
   * second stage sets the level of the correction gates. The gain is about 400 at tt.
   XMI1 a_n sum_p ota_tail vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u  $ weak inversion, for the noise of the whole integrator
   XMI2 a_p sum_n ota_tail vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
   XMIS ota_tail ena ota_foot vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
   XMIT ota_foot nbias vss vss sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u  $ 120 uA
   XML1 a_n cm1 vdda vdda sg13_lv_pmos w=64u l=0.5u ng=16 as=14.4p ad=12.2p ps=86u pd=71u  $ wide for a low gate drop, 60 uA
   XML2 a_p cm1 vdda vdda sg13_lv_pmos w=64u l=0.5u ng=16 as=14.4p ad=12.2p ps=86u pd=71u
   XRM1 a_n cm1 vss rhigh w=0.5u l=85u b=0  $ 250 kohm, the loads see common mode only
   XRM2 a_p cm1 vss rhigh w=0.5u l=85u b=0
   XCM1 a_n cm1 cap_cmim w=8u l=8u  $ 100 fF across each, so the loads follow the common mode at once
   XCM2 a_p cm1 cap_cmim w=8u l=8u

   * second stage, loaded by replicas of the correction devices
   * Each output sits one correction device's gate drop above 0.2 V, so the pair's tail stays near 0.2 V at every
   * corner without a common-mode loop.
   XMQ1 out_n a_p vdda vdda sg13_lv_pmos w=64u l=0.5u ng=16 as=14.4p ad=12.2p ps=86u pd=71u  $ twin of a load, 60 uA
   XMQ2 out_p a_n vdda vdda sg13_lv_pmos w=64u l=0.5u ng=16 as=14.4p ad=12.2p ps=86u pd=71u
   XRS1 out_n rep_n vss rppd w=2u l=25.4u b=0  $ 3.3 kohm, 0.2 V at 60 uA
   XRS2 out_p rep_p vss rppd w=2u l=25.4u b=0
   XMS1 rep_n rep_n vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  $ a correction device
   XMS2 rep_p rep_p vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
   XCC1 a_p miller_n cap_cmim w=10u l=10u  $ 0.15 pF, splits the poles of the two stages
   XRC1 miller_n out_n vss rppd w=2u l=7.7u b=0  $ 1 kohm
   XCC2 a_n miller_p cap_cmim w=10u l=10u
   XRC2 miller_p out_p vss rppd w=2u l=7.7u b=0

   * gate filter, a differential pole near 70 MHz
   * Above its crossing the integrator flattens, because the capacitors feed the summing nodes forward into the
   * amplifier's output. Without the filter that met a peak of the forward path near 180 MHz in the 622 mode with
   * 1 dB of gain margin.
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
   XMPT pair_tail nbias vss vss sg13_lv_nmos w=26u l=1u ng=2 as=6.36p ad=3.5p ps=39u pd=19.5u  $ 13 units, 170 uA at 0.25 V, the correction range

   * The tail has no switch, because it must stay saturated at slow_cold 155: a tail in triode turns the integrator's
   * common-mode noise into correction current. The pair is cut off in power-down through its gates instead.
   XMGP gate_pf pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
   XMGN gate_nf pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

   * the main device's drain, twinned on the replica input
   XMAD corr_ref vss vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

Figures
-------

``signoff sim`` at tt on the extracted TIA (before the overload clamp), then ``signoff run signoff/thrurx.toml``
(stopped after the spec benches) with the clamp:

- tt: quarter input 0.955 and 0.790 UI, ten times 0.910 and 0.927 UI, 0 errors in every case. rx_prbs 0.985 and 0.993
  UI. noise_155 76.9 nA. wake 115 and 135 ns. dc_loop 70 to 88 deg. Saturation margin of the main device 292 and
  314 mV, 150 and 171 mV at 100 uA.
- fast_hot: every range case without error, eyes 0.85 to 0.97 UI. fast_cold_wcs: the quarter input without
  error (0.94 and 0.91 UI); the run was stopped before its ten-times case. fast_cold_wcs kicked the 622 Mb/s TIA
  output by 1.16 mV at release.
- slow_hot_bcs: errors_quarter_155 32 (eye 0.64 UI). The quarter input's 2.5 uA runs the main device at a
  quarter of its nominal transconductance, and the 155 Mb/s acquisition, slowest at this corner (6 MHz crossing),
  does not settle in the 128.6 ns of acquisition.
- slow_cold: errors_quarter_622 1 and errors_quarter_155 33, eye_ten_622 0.56 UI, rx_prbs 32 and 34 errors,
  wake 4.3 and 5.0 us. A scratch wake-up run at slow_cold showed why: after release the integrator's output common
  mode fell from 0.75 V to 0.23 V in 300 ns, the summing nodes followed through the capacitors, the input pair's
  tail collapsed, and the pair's tail was cut off with it (24 mV at the TIA output), then the loop fired again
  about 450 ns later.

Why it failed
-------------

After release only the 8.7 Mohm resistors hold the summing nodes' common mode, so the capacitors carry the outputs'
common mode to the input pair for hundreds of nanoseconds. A lower common mode at the input lowers the input
pair's current (its tail has about 13 kohm of output resistance at 0.2 V), which raises the first stage's outputs,
lowers the second stage's current and lowers the outputs' common mode again. At tt that loop has a gain of about
0.3 and settles. At slow_cold its gain passes 1.

What the next attempt keeps
---------------------------

The pair, the gate filter and the replica loads met the range cases at tt and fast_hot. The next attempt must
anchor the summing nodes' common mode after release without a differential path, or give the amplifier a common-mode
loop that the input pair's saturation does not break, and must start the quarter input's acquisition with the main
device carrying a base current (for example a resistor into pd_in), so that the acquisition at slow_hot_bcs
settles at a quarter of the input.
