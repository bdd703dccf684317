.subckt offset_loop o2p o2n corr_main corr_ref out_p out_n gate_p gate_n acq acqb nbias ena pdn vdda vss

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
XRFP o2p fast_p vss rhigh w=1u l=1.58u b=0  $ 2.5 kohm
XRFN o2n fast_n vss rhigh w=1u l=1.58u b=0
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

* integrator capacitors, shorted in power-down
XCP sum_p zero_n cap_cmim w=36.3u l=36.3u  $ 2 pF
XRZP zero_n out_n vss rppd w=2u l=7.7u b=0  $ 1 kohm, about 1/gm, nulls the zero of the feedforward
XCN sum_n zero_p cap_cmim w=36.3u l=36.3u
XRZN zero_p out_p vss rppd w=2u l=7.7u b=0
XGCP sum_p out_n pdn ena vdda vss offset_loop_gate
XGCN sum_n out_p pdn ena vdda vss offset_loop_gate

* integrator amplifier
XMI1 out_n sum_p ota_tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMI2 out_p sum_n ota_tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMIS ota_tail ena ota_foot vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMIT ota_foot nbias vss vss sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u  $ 120 uA, 60 uA a side holds the virtual ground
XML1 out_n cmfb vdda vdda sg13_lv_pmos w=96u l=0.5u ng=16 as=21.5p ad=18.2p ps=126u pd=102u  $ saturated with 0.2 V at vdda 0.855 V
XML2 out_p cmfb vdda vdda sg13_lv_pmos w=96u l=0.5u ng=16 as=21.5p ad=18.2p ps=126u pd=102u

* common-mode feedback
XRCP out_p cm_sense vss rhigh w=0.5u l=170u b=0  $ 500 kohm
XRCN out_n cm_sense vss rhigh w=0.5u l=170u b=0
XMC1 cm_far cm_sense cm_tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 cmfb cm_ref cm_tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC3 cm_far cm_far vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMC4 cmfb cmfb vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u  $ a sixth of each load
XMCS cm_tail ena cm_foot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCT cm_foot nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 20 uA

* common-mode reference, a replica of a correction device above its tail
XMRS ref_sink ena ref_foot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT ref_foot nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 10 uA
XMRP ref_sink ref_sink vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRQ cm_ref ref_sink vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRD cm_ref cm_ref ref_drop vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRRD ref_drop vss vss rppd w=1u l=112u b=0  $ 29 kohm, pair saturated at fast_hot, tail at slow_cold

* correction pair, scaled 2:1, so with equal gates it sinks 10 uA more from the tia input than from the replica's,
* the photocurrent's average, and the integrator needs no standing output to hold it
XMA corr_main gate_p src_a vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XRA src_a pair_tail vss rhigh w=1u l=1.58u b=0  $ 2.5 kohm, rhigh so the pair's gain falls where the tia feedback rises
XMB corr_ref gate_n src_b vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRB src_b pair_tail vss rhigh w=1u l=3.27u b=0  $ 5 kohm
XMPS pair_tail ena pair_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPT pair_foot nbias vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u  $ 30 uA, the correction range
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
* limiter output and cost 25 MHz of the 622 Mb/s band. Ten units in series are also what is drawn.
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
