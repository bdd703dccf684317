.subckt tia pd_in ref_in tia_out tia_fb ref_out ref_fb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pdn vdda vss

* header, shared by main and replica
XMH vtop pdn vdda vdda sg13_lv_pmos w=240u l=0.13u ng=24 as=48.6p ad=45.6p ps=270u pd=249u  $ 20 mV at 2.5 mA, 2.2 uA off at fast_hot

* main amplifier
* Each load is two of the replica's load units in parallel, drawn either side of it, so the ratio of main to
* replica load holds against the width bias of rppd.
XM1 d1 pd_in vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  $ 30 fF beside 350 fF of diode and pad
XR1A vtop d1 vss rppd w=1u l=7.74u b=0  $ 1 kohm with XR1B sets V* near 0.6 V
XR1B vtop d1 vss rppd w=1u l=7.74u b=0
XM2 d2 d1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XR2A vtop d2 vss rppd w=1u l=7.74u b=0
XR2B vtop d2 vss rppd w=1u l=7.74u b=0
XM3 tia_out d2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XR3A vtop tia_out vss rppd w=1u l=7.74u b=0
XR3B vtop tia_out vss rppd w=1u l=7.74u b=0

* local feedback
* Stages 2 and 3 are shunted drain to gate, so the loop gain falls from 38 dB to 20 dB and the loop keeps 60 deg of
* margin. Both are needed: RL2 alone lets d2 collapse onto d1 at slow_cold 155, which gave a second stable operating
* point with the input near 0.8 V. Each is drawn as two folds of two half units in series, the replica's own fold
* twice over in parallel.
XRL2A1 d2 rl2a vss rppd w=1u l=8.375u b=0  $ 2.2 kohm in all, each half short of 8.51 um to offset its own end resistance
XRL2A2 rl2a d1 vss rppd w=1u l=8.375u b=0
XRL2B1 d2 rl2b vss rppd w=1u l=8.375u b=0
XRL2B2 rl2b d1 vss rppd w=1u l=8.375u b=0
XRL3A1 tia_out rl3a vss rppd w=1u l=11.475u b=0  $ 3 kohm in all
XRL3A2 rl3a d2 vss rppd w=1u l=11.475u b=0
XRL3B1 tia_out rl3b vss rppd w=1u l=11.475u b=0
XRL3B2 rl3b d2 vss rppd w=1u l=11.475u b=0

* feedback array
* One rhigh unit (1 um by 3 um, 4.6 kohm) builds every segment, eight in series for a switched one. The fixed
* segment is one unit beside two in series (3.07 kohm), so the 155 Mb/s code closes one switch and the 622 Mb/s
* code four, and a switch moves the transimpedance by 0.5 to 0.7 dB near them.
XRF0 pd_in tia_fb vss rhigh w=1u l=3u b=0
XRF1 pd_in fixed_mid vss rhigh w=1u l=3u b=0
XRF2 fixed_mid tia_fb vss rhigh w=1u l=3u b=0
XCF pd_in tia_fb cap_cmim w=4u l=4u  $ 24 fF, a zero in the loop for 60 deg margin at fast_hot
XS1 pd_in tia_fb t1 vss tia_segment
XS2 pd_in tia_fb t2 vss tia_segment
XS3 pd_in tia_fb t3 vss tia_segment
XS4 pd_in tia_fb t4 vss tia_segment
XS5 pd_in tia_fb t5 vss tia_segment
XS6 pd_in tia_fb t6 vss tia_segment
XS7 pd_in tia_fb t7 vss tia_segment
XS8 pd_in tia_fb t8 vss tia_segment
XS9 pd_in tia_fb t9 vss tia_segment
XS10 pd_in tia_fb t10 vss tia_segment
XS11 pd_in tia_fb t11 vss tia_segment
XS12 pd_in tia_fb t12 vss tia_segment
XS13 pd_in tia_fb t13 vss tia_segment
XS14 pd_in tia_fb t14 vss tia_segment
XS15 pd_in tia_fb t15 vss tia_segment

* overload clamp
* XMD, a fifth of the input device, sinks more at V* than RD supplies and holds kg near vss. A photocurrent beyond
* the linear range pulls d1 60 to 120 mV below its level at zero input, XMD lets go and XMK takes the excess from
* pd_in. Without it stage 1 went into triode, the output came back up, and the loop found a second operating point
* with pd_in near 0.8 V.
XMD kg d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRD vtop kg vss rhigh w=1u l=24u b=0  $ 35 kohm at tt, 18 to 53 uA over the corners
XMK pd_in kg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input clamp, on in power-down
XMC pd_in pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica at half the current, with the main feedback resistance
XM1R r1 ref_in vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XR1R vtop r1 vss rppd w=1u l=7.74u b=0
XM2R r2 r1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XR2R vtop r2 vss rppd w=1u l=7.74u b=0
XM3R ref_out r2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XR3R vtop ref_out vss rppd w=1u l=7.74u b=0
XRL2R1 r2 rl2r vss rppd w=1u l=8.375u b=0
XRL2R2 rl2r r1 vss rppd w=1u l=8.375u b=0
XRL3R1 r2 rl3r vss rppd w=1u l=11.475u b=0
XRL3R2 rl3r ref_out vss rppd w=1u l=11.475u b=0
XRFR1 ref_in ref_fb vss rhigh w=1u l=3u b=0  $ two units, the 622 Mb/s feedback, so the replica is quiet
XRFR2 ref_in ref_fb vss rhigh w=1u l=3u b=0
XCFR ref_in ref_fb cap_cmim w=4u l=4u  $ twin of XCF
XCR ref_in vss cap_cmim w=15.2u l=15.2u  $ 350 fF dummy, the diode and pad
XMDR kgr r1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ twin of XMD
XRDR vtop kgr vss rhigh w=1u l=24u b=0
XMKR ref_in kgr vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ twin of XMK
XMCR ref_in pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends tia

.subckt tia_segment in out gate vss
* eight rhigh units in series (36.8 kohm), written unit for unit as drawn, because LVS compares the merged length
XR1 in n1 vss rhigh w=1u l=3u b=0
XR2 n1 n2 vss rhigh w=1u l=3u b=0
XR3 n2 n3 vss rhigh w=1u l=3u b=0
XR4 n3 n4 vss rhigh w=1u l=3u b=0
XR5 n4 n5 vss rhigh w=1u l=3u b=0
XR6 n5 n6 vss rhigh w=1u l=3u b=0
XR7 n6 n7 vss rhigh w=1u l=3u b=0
XR8 n7 sw vss rhigh w=1u l=3u b=0
XM sw gate out vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  $ long for a low threshold, 1.3 kohm at slow_cold
.ends tia_segment
