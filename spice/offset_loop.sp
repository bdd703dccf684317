.subckt offset_loop o2p o2n corr_main corr_ref out_p out_n gate_p gate_n acq acqb m622 m155 nbias ena pdn vdda vss

* The loop senses the stage-2 outputs of the limiting amplifier, so it holds two limiter stages and not three, and
* its bandwidth spreads less with the limiter's gain. Stage 3 and the buffer stay outside, with offsets small
* against the stage-2 swing.

* slow input resistors, 8.7 Mohm each
XRSP o2p sum_p vss offset_loop_slow
XRSN o2n sum_n vss offset_loop_slow

* fast input resistors, switched in while acq = 1
* rhigh like the tia feedback, so the resistor spread cancels in the loop gain. Each path is a T switch. After
* release the two midpoints are shorted together, so the leakage of the outer gates flows between o2p and o2n and
* never reaches the summing nodes.
XRFP o2p fast155_p vss rhigh w=1u l=5.55u b=0  $ 8.75 kohm
XRFN o2n fast155_n vss rhigh w=1u l=5.55u b=0
XRMP fast155_p fast_p vss rhigh w=1u l=2.65u b=0  $ 4.25 kohm more in the 622 mode, whose loop gain is 7 dB higher
XRMN fast155_n fast_n vss rhigh w=1u l=2.65u b=0
XGMP fast155_p fast_p m155 m622 vdda vss offset_loop_gate
XGMN fast155_n fast_n m155 m622 vdda vss offset_loop_gate
XG1P fast_p mid_p acq_slow acqb_slow vdda vss offset_loop_switch
XG2P mid_p sum_p acq_slow acqb_slow vdda vss offset_loop_switch
XG1N fast_n mid_n acq_slow acqb_slow vdda vss offset_loop_switch
XG2N mid_n sum_n acq_slow acqb_slow vdda vss offset_loop_switch
XG3 mid_p mid_n acqb_slow acq_slow vdda vss offset_loop_gate

* release edge slowed to a few ns
* With 100 ps gate edges the nmos half of each switch let go 0.15 ns before the pmos half, and its channel charge
* pulled the summing nodes down by 85 mV in common mode. That kicked the tia output by 1.5 mV for half a
* nanosecond at fast_hot, which the 1 mV wake-up band counts as unsettled.
XRAQ acq acq_slow vss rhigh w=0.5u l=25u b=0  $ 75 kohm into about 120 fF of gates
XRAB acqb acqb_slow vss rhigh w=0.5u l=25u b=0  $ twin of XRAQ

* integrator capacitors, cleared in power-down
* The gates short the two summing nodes and the two outputs, so the capacitors start with no difference, and an
* open gate never has the standing output across it.
XCP sum_p zero_n cap_cmim w=36.3u l=36.3u  $ 2 pF
XRZP zero_n out_n vss rppd w=2u l=5.8u b=0  $ 750 ohm, a zero that takes back the phase of the amplifier's second pole
XCN sum_n zero_p cap_cmim w=36.3u l=36.3u
XRZN zero_p out_p vss rppd w=2u l=5.8u b=0
XGCS sum_p sum_n pdn ena vdda vss offset_loop_gate
XGCO out_p out_n pdn ena vdda vss offset_loop_gate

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
.ends offset_loop

.subckt offset_loop_gate a b n p vdda vss
XMN a n b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 500 ohm with its pmos at 0.855 V
XMP a p b vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
.ends offset_loop_gate

.subckt offset_loop_switch a b n p vdda vss
XMN a n b vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMP a p b vdda sg13_lv_pmos w=32u l=0.13u ng=8 as=7.74p ad=6.08p ps=44.12u pd=35.52u  $ four times the gate above, so the rhigh resistor sets the path
.ends offset_loop_switch

* The model puts half of a resistor's parasitic capacitance at each terminal, so one 3 mm device put 140 fF on the
* limiter output and cost 25 MHz of the 622 Mb/s band. Ten units in series are also what will be drawn.
.subckt offset_loop_slow a b vss
XR1 a n1 vss rhigh w=0.5u l=296u b=0
XR2 n1 n2 vss rhigh w=0.5u l=296u b=0
XR3 n2 n3 vss rhigh w=0.5u l=296u b=0
XR4 n3 n4 vss rhigh w=0.5u l=296u b=0
XR5 n4 n5 vss rhigh w=0.5u l=296u b=0
XR6 n5 n6 vss rhigh w=0.5u l=296u b=0
XR7 n6 n7 vss rhigh w=0.5u l=296u b=0
XR8 n7 n8 vss rhigh w=0.5u l=296u b=0
XR9 n8 n9 vss rhigh w=0.5u l=296u b=0
XR10 n9 b vss rhigh w=0.5u l=296u b=0
.ends offset_loop_slow
