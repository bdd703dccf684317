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
* never reaches the summing nodes. Each half of a T is the small gate below, so that it throws little channel
* charge onto the summing nodes at release and puts little capacitance behind the fast resistors on the limiter's
* outputs. Each summing node takes its own side through the direct resistor and the other side through a cross
* resistor 2.5 times larger, so the difference sees 1.67 times the direct resistance and the common mode 0.71 times
* it. The
* integrator's amplifier has two stages, so its capacitors carry the outputs' common mode back to the summing
* nodes with the same sign; with one path a side that common mode took 50 ns to settle after wake-up, was still
* 0.2 V off at release, and moved the tia output by 2 to 15 mV over the next microseconds under mismatch.
XRFP o2p fast155_p vss rhigh w=1u l=5.3u b=0  $ 8.35 kohm, with the cross path an acquisition crossing of 3.4 to 30 MHz
XRFN o2n fast155_n vss rhigh w=1u l=5.3u b=0
XRMP fast155_p fast_p vss rhigh w=1u l=2.64u b=0  $ 4.15 kohm more in the 622 mode, whose loop gain is 7 dB higher
XRMN fast155_n fast_n vss rhigh w=1u l=2.64u b=0
XGMP fast155_p fast_p m155 m622 vdda vss offset_loop_gate
XGMN fast155_n fast_n m155 m622 vdda vss offset_loop_gate
XG1P fast_p mid_p acq_slow acqb_slow vdda vss offset_loop_gate
XG2P mid_p sum_p acq_slow acqb_slow vdda vss offset_loop_gate
XG1N fast_n mid_n acq_slow acqb_slow vdda vss offset_loop_gate
XG2N mid_n sum_n acq_slow acqb_slow vdda vss offset_loop_gate
XG3 mid_p mid_n acqb_slow acq_slow vdda vss offset_loop_gate
XRXP o2n xf155_p vss rhigh w=1u l=13.3u b=0  $ 20.9 kohm, the cross path, 2.5 times the direct one
XRXN o2p xf155_n vss rhigh w=1u l=13.3u b=0
XRYP xf155_p xf_p vss rhigh w=1u l=6.55u b=0  $ 10.3 kohm more in the 622 mode
XRYN xf155_n xf_n vss rhigh w=1u l=6.55u b=0
XGYP xf155_p xf_p m155 m622 vdda vss offset_loop_gate
XGYN xf155_n xf_n m155 m622 vdda vss offset_loop_gate
XG4P xf_p xm_p acq_slow acqb_slow vdda vss offset_loop_gate
XG5P xm_p sum_p acq_slow acqb_slow vdda vss offset_loop_gate
XG4N xf_n xm_n acq_slow acqb_slow vdda vss offset_loop_gate
XG5N xm_n sum_n acq_slow acqb_slow vdda vss offset_loop_gate
XG6 xm_p xm_n acqb_slow acq_slow vdda vss offset_loop_gate

* release edge slowed to a few ns
* With 100 ps gate edges the nmos half of each switch let go 0.15 ns before the pmos half, and its channel charge
* pulled the summing nodes down by 85 mV in common mode. That kicked the tia output by 1.5 mV for half a
* nanosecond at fast_hot, which the 1 mV wake-up band counts as unsettled.
XRAQ acq acq_slow vss rhigh w=0.5u l=25u b=0  $ 75 kohm into about 100 fF of gates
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
* The summing nodes sit at the stage-2 common mode, 0.64 to 0.92 V over the corners, while the correction gates need
* 0.4 to 0.7 V. A single stage put its input pair at the edge of triode at fast_hot 622 with a gain of 3. Here the
* first stage's outputs sit a pmos gate drop below vdda, and a pmos second stage sets the level of the correction
* gates. Wide loads in weak inversion keep that drop small, so the input pair has its drain voltage at the 0.855 V
* rail. The gain is over 100 at slow_hot_bcs 155, set by the input pair's output resistance.
XMI1 a_n sum_p ota_tail vss sg13_lv_nmos w=32u l=1u ng=8 as=6.8p ad=6.1p ps=46u pd=41.5u  $ wide, so its gate drop leaves the tail 0.25 V at slow_hot_bcs 155
XMI2 a_p sum_n ota_tail vss sg13_lv_nmos w=32u l=1u ng=8 as=6.8p ad=6.1p ps=46u pd=41.5u
XMIS ota_tail ena ota_foot vss sg13_lv_nmos w=24u l=0.13u ng=6 as=6.8p ad=4.6p ps=43.4u pd=26.3u  $ 30 mV, the tail's headroom at the 0.855 V rail
XMIT ota_foot nbias vss vss sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u  $ 120 uA
XML1 a_n cm1 vdda vdda sg13_lv_pmos w=256u l=0.5u ng=32 as=55p ad=52p ps=331u pd=289u  $ 60 uA in weak inversion, a gate drop near the threshold
XML2 a_p cm1 vdda vdda sg13_lv_pmos w=256u l=0.5u ng=32 as=55p ad=52p ps=331u pd=289u
XRM1 a_n cm1 vss rhigh w=0.5u l=85u b=0  $ 250 kohm, the loads see common mode only
XRM2 a_p cm1 vss rhigh w=0.5u l=85u b=0
* While acq = 1 each resistor has 5 kohm across it, so the loads' 2 pF of gate follow within 10 ns at wake-up and the
* second stage does not throw the outputs' common mode to vdda through the integrator capacitors onto the summing
* nodes; with 250 kohm alone they lagged 250 ns. The first stage's gain falls to about 4 meanwhile, which still puts
* the integrator's pole below 50 kHz.
XRMF1 a_n cmf_n vss rhigh w=0.5u l=1.7u b=0  $ 5 kohm
XRMF2 a_p cmf_p vss rhigh w=0.5u l=1.7u b=0
XGMF1 cmf_n cm1 acq_slow acqb_slow vdda vss offset_loop_gate
XGMF2 cmf_p cm1 acq_slow acqb_slow vdda vss offset_loop_gate

* second stage, loaded by level-shifted replicas of the correction devices
* Each output sits a gate drop plus 0.35 V above vss, so the pair's tail stays above 0.2 V at every corner without a
* common-mode loop. The 0.35 V comes from a fixed 10 uA through 35 kohm, so each side is a diode in parallel with a
* cross-coupled device of 15/16 its width: about 0.4 kohm to the common mode and about 10 kohm to the difference.
* A fall of the input pair's tail current then moves the outputs' common mode by a tenth of what 3.3 kohm in series
* did. Through the integrator capacitors that common mode returns to the summing nodes, and with 3.3 kohm it ran away
* at slow_cold once the input pair's tail left saturation.
XMQ1 out_n a_p vdda vdda sg13_lv_pmos w=256u l=0.5u ng=32 as=55p ad=52p ps=331u pd=289u  $ twin of a load, 60 uA
XMQ2 out_p a_n vdda vdda sg13_lv_pmos w=256u l=0.5u ng=32 as=55p ad=52p ps=331u pd=289u
XMS1 out_n lsg_n vss vss sg13_lv_nmos w=48u l=1u ng=16 as=9.6p ad=8.4p ps=61.9u pd=50.4u  $ sixteen fingers of 3 um
XMS2 out_p lsg_p vss vss sg13_lv_nmos w=48u l=1u ng=16 as=9.6p ad=8.4p ps=61.9u pd=50.4u
XMX1 out_n lsg_p vss vss sg13_lv_nmos w=45u l=1u ng=15 as=9.1p ad=7.9p ps=58u pd=47.4u  $ fifteen fingers, cross-coupled
XMX2 out_p lsg_n vss vss sg13_lv_nmos w=45u l=1u ng=15 as=9.1p ad=7.9p ps=58u pd=47.4u
XRS1 out_n lsg_n vss rppd w=1u l=133u b=0  $ 35 kohm, 0.35 V at 10 uA
XRS2 out_p lsg_p vss rppd w=1u l=133u b=0
XMW1 lsg_n ena lsf_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW2 lsg_p ena lsf_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU1 lsf_n nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one tail unit, 10 uA
XMU2 lsf_p nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
* replica and the limiter's input common mode never see the correction. The tail sets the range, 170 uA against
* the 110 uA of ten times the input with the base current.
XMA corr_main gate_pf src_a vss sg13_lv_nmos w=24u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XRA src_a pair_tail vss rppd w=2u l=5.8u b=0  $ 750 ohm, which lowers the device's transconductance, so the release charge moves pd_in less
XMB vdda gate_nf pair_tail vss sg13_lv_nmos w=112u l=0.5u ng=16 as=21p ad=19.6p ps=134u pd=117u  $ wide and undegenerated, for a low gate drop; the gates are equal near 30 uA in the main half
XMPT pair_tail nbias vss vss sg13_lv_nmos w=26u l=1u ng=2 as=6.36p ad=3.5p ps=39u pd=19.5u  $ 13 units, 170 uA at 0.25 V, the correction range

* The tail has no switch, because it must stay saturated at slow_cold 155: a tail in triode turns the integrator's
* common-mode noise into correction current. The pair is cut off in power-down through its gates instead.
XMGP gate_pf pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGN gate_nf pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* base current into the tia input
* The main device sinks this 10 uA beside the photocurrent's average, so at a quarter of the input it runs at 12.5 uA
* and not 2.5 uA, and the loop's acquisition at slow_hot_bcs keeps 60% of its nominal speed in place of 25%. The
* source is degenerated by 20 kohm, so it adds about 0.9 pA/rtHz at the input. Its gate follows a twin diode through
* a 25 MHz filter, which takes out most of the diode's and the tail unit's noise over the receiver's band and settles
* within 20 ns. A 10 MHz filter of 50 kohm took 300 ns at slow_cold and moved the input by 0.6 uA after release.
XMBS corr_main base_g base_s vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 10 uA
XRBS vdda base_s vss rppd w=1u l=76u b=0  $ 20 kohm, 0.2 V
XMBD base_d base_d base_t vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twin of the source
XRBD vdda base_t vss rppd w=1u l=76u b=0
XMBW base_d ena base_f vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBU base_f nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one tail unit, 10 uA
XRBF base_d base_g vss rhigh w=0.5u l=6.7u b=0  $ 20 kohm
XCBF base_g vdda cap_cmim w=14.1u l=14.1u  $ 0.3 pF
XMBO base_d ena vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds the source off in power-down
XMBP base_g ena vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBR corr_ref vdda base_r vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ its drain twinned on the replica input, off
XRBR vdda base_r vss rppd w=1u l=76u b=0

* the main device's drain, twinned on the replica input
XMAD corr_ref vss vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
.ends offset_loop

.subckt offset_loop_gate a b n p vdda vss
XMN a n b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 0.5 to 2 kohm with its pmos, over the rails and levels it passes
XMP a p b vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
.ends offset_loop_gate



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
