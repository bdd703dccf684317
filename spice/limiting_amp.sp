.subckt limiting_amp in_p in_n la_p la_n o2p o2n nbias pdn ena m622 m155 vdda vss

* stage 1
* pseudo-differential because the inputs sit at V*. the header is on the load side, so each half sees
* exactly V* between gate and vss and its current follows the tia input device.
XMH hdr pdn vdda vdda sg13_lv_pmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u  $ 16 to 24 mV drop over the corners
XM1P o1n in_p vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 0.37 mA at V* = 0.55 V, input near 45 fF
XM1N o1p in_n vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ twin of XM1P
XR1P m1p o1p vss rppd w=2u l=4.45u b=0  $ 610 ohm, with the closed switch 650 ohm in the 622 mode
XR1N m1n o1n vss rppd w=2u l=4.45u b=0  $ twin of XR1P
XR1XP hdr m1p vss rppd w=2u l=1.82u b=0  $ 270 ohm, 880 ohm in all at 155, where stage 2 needs less headroom
XR1XN hdr m1n vss rppd w=2u l=1.82u b=0  $ twin of XR1XP
XP1P m1p m155 hdr vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ 40 to 70 ohm, shorts XR1XP in the 622 mode
XP1N m1n m155 hdr vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ twin of XP1P

* stage 1 bank
XC1P o1p b1p cap_cmim w=16.5u l=16.5u  $ 0.41 pF, with the stage-2 and stage-3 loads it sets the 155 band
XC1N o1n b1n cap_cmim w=16.5u l=16.5u  $ twin of XC1P
XB1P b1p m155 vss vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u  $ 50 ohm at 0.855 V, under a tenth of the load
XB1N b1n m155 vss vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u  $ twin of XB1P

* stage 2
* In the 155 mode a 150 uA tail runs into 2.6 kohm, so the pair sits near weak inversion at the 0.2 V drop that
* stage 3 and the offset loop's input leave, and gains about a quarter more than at 400 uA into 980 ohm.
XM2P o2n o1p t2 vss sg13_lv_nmos w=50u l=0.3u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  $ 0.3u for lower threshold and higher ro than at 0.13u
XM2N o2p o1n t2 vss sg13_lv_nmos w=50u l=0.3u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  $ twin of XM2P
XR2P m2p o2p vss rppd w=2u l=6.93u b=0  $ 930 ohm, with the closed switch 980 ohm in the 622 mode
XR2N m2n o2n vss rppd w=2u l=6.93u b=0  $ twin of XR2P
XR2XP vdda m2p vss rppd w=2u l=12.65u b=0  $ 1.67 kohm, 2.6 kohm in all at 155
XR2XN vdda m2n vss rppd w=2u l=12.65u b=0  $ twin of XR2XP
XP2P m2p m155 vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ 40 to 70 ohm, shorts XR2XP in the 622 mode
XP2N m2n m155 vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ twin of XP2P

* cross-coupled caps cancel the Miller charge of the pair's gate-drain overlap, which otherwise
* sets the stage-1 and stage-2 poles in the 622 mode
XN2P o1p o2p cap_cmim w=4.00u l=4.00u  $ 24 fF, about the overlap of XM2P
XN2N o1n o2n cap_cmim w=4.00u l=4.00u  $ twin of XN2P

XS2A t2 ena x2a vss sg13_lv_nmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u  $ 25 mV or less at 0.855 V with its source above vss
XT2A x2a nbias vss vss sg13_lv_nmos w=30u l=1u ng=15 as=6.08p ad=6.08p ps=38.08u pd=38.08u  $ 150 uA, fifteen diode fingers
XS2B t2 m622 x2b vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ only closed at vdda of 1.14 V or more
XT2B x2b nbias vss vss sg13_lv_nmos w=130u l=1u ng=65 as=25.08p ad=25.08p ps=157.08u pd=157.08u  $ 650 uA, the rest of the 622 tail

* stage 2 bank
XC2P o2p b2p cap_cmim w=7.07u l=7.07u  $ 75 fF, with the node's own capacitance the second band-limiting pole
XC2N o2n b2n cap_cmim w=7.07u l=7.07u  $ twin of XC2P
XB2P b2p m155 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 180 ohm at 0.855 V, under a tenth of the load
XB2N b2n m155 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ twin of XB2P

* stage 3
* As in stage 2, the 155 mode runs 150 uA into 3.6 kohm. The drop grows to 0.27 V, which the buffer's pair in
* weak inversion leaves room for, and the gain after the offset loop's sensing point rises by about 60%.
XM3P la_n o2p t3 vss sg13_lv_nmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ narrower than stage 2 to unload the stage-2 node
XM3N la_p o2n t3 vss sg13_lv_nmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ twin of XM3P
XR3P m3p la_p vss rppd w=2u l=7.08u b=0  $ 950 ohm, with the closed switch 1 kohm in the 622 mode
XR3N m3n la_n vss rppd w=2u l=7.08u b=0  $ twin of XR3P
XR3XP vdda m3p vss rppd w=2u l=20u b=0  $ 2.62 kohm, 3.6 kohm in all at 155
XR3XN vdda m3n vss rppd w=2u l=20u b=0  $ twin of XR3XP
XP3P m3p m155 vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ 40 to 70 ohm, shorts XR3XP in the 622 mode
XP3N m3n m155 vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ twin of XP3P
XN3P o2p la_p cap_cmim w=3.65u l=3.65u  $ 20 fF, about the overlap of XM3P
XN3N o2n la_n cap_cmim w=3.65u l=3.65u  $ twin of XN3P
XS3A t3 ena x3a vss sg13_lv_nmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u  $ 25 mV or less at 0.855 V with its source above vss
XT3A x3a nbias vss vss sg13_lv_nmos w=30u l=1u ng=15 as=6.08p ad=6.08p ps=38.08u pd=38.08u  $ 150 uA, fifteen diode fingers
XS3B t3 m622 x3b vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ only closed at vdda of 1.14 V or more
XT3B x3b nbias vss vss sg13_lv_nmos w=130u l=1u ng=65 as=25.08p ad=25.08p ps=157.08u pd=157.08u  $ 650 uA, the rest of the 622 tail

.ends limiting_amp
