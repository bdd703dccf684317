.subckt limiting_amp in_p in_n la_p la_n o2p o2n nbias pdn ena m622 m155 vdda vss

* stage 1
* pseudo-differential because the inputs sit at V*. the header is on the load side, so each half sees
* exactly V* between gate and vss and its current follows the tia input device.
XMH hdr pdn vdda vdda sg13_lv_pmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u  $ 16 to 24 mV drop over the corners
XM1P o1n in_p vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 0.37 mA at V* = 0.55 V, input near 45 fF
XM1N o1p in_n vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ twin of XM1P
XR1P hdr o1p vss rppd w=2u l=4.72u b=0  $ 650 ohm, leaves stage 2 its tail headroom at 0.855 V
XR1N hdr o1n vss rppd w=2u l=4.72u b=0  $ twin of XR1P

* stage 1 bank
XC1P o1p b1p cap_cmim w=25.94u l=25.94u  $ 1.01 pF, pole near 230 MHz with the 650 ohm load
XC1N o1n b1n cap_cmim w=25.94u l=25.94u  $ twin of XC1P
XB1P b1p m155 vss vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u  $ 50 ohm at 0.855 V, under a tenth of the load
XB1N b1n m155 vss vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u  $ twin of XB1P

* stage 2
XM2P o2n o1p t2 vss sg13_lv_nmos w=50u l=0.3u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  $ 0.3u for lower threshold and higher ro than at 0.13u
XM2N o2p o1n t2 vss sg13_lv_nmos w=50u l=0.3u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  $ twin of XM2P
XR2P vdda o2p vss rppd w=2u l=7.28u b=0  $ 980 ohm, largest drop that keeps the stage-3 tail saturated at 0.855 V
XR2N vdda o2n vss rppd w=2u l=7.28u b=0  $ twin of XR2P

* cross-coupled caps cancel the Miller charge of the pair's gate-drain overlap, which otherwise
* sets the stage-1 and stage-2 poles in the 622 mode
XN2P o1p o2p cap_cmim w=4.00u l=4.00u  $ 24 fF, about the overlap of XM2P
XN2N o1n o2n cap_cmim w=4.00u l=4.00u  $ twin of XN2P

XS2A t2 ena x2a vss sg13_lv_nmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u  $ 25 mV drop at 0.855 V with its source above vss
XT2A x2a nbias vss vss sg13_lv_nmos w=80u l=1u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u  $ 400 uA, forty diode fingers
XS2B t2 m622 x2b vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ only closed at vdda of 1.14 V or more
XT2B x2b nbias vss vss sg13_lv_nmos w=80u l=1u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u  $ equal 622 leg

* stage 2 bank
XC2P o2p b2p cap_cmim w=19.45u l=19.45u  $ 0.57 pF, pole near 260 MHz with the 980 ohm load
XC2N o2n b2n cap_cmim w=19.45u l=19.45u  $ twin of XC2P
XB2P b2p m155 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ 90 ohm at 0.855 V, under a tenth of the load
XB2N b2n m155 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ twin of XB2P

* stage 3
XM3P la_n o2p t3 vss sg13_lv_nmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ narrower than stage 2 to unload the stage-2 node
XM3N la_p o2n t3 vss sg13_lv_nmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ twin of XM3P
XR3P vdda la_p vss rppd w=2u l=7.48u b=0  $ 1 kohm, keeps the buffer tail saturated at 0.855 V
XR3N vdda la_n vss rppd w=2u l=7.48u b=0  $ twin of XR3P
XN3P o2p la_p cap_cmim w=3.65u l=3.65u  $ 20 fF, about the overlap of XM3P
XN3N o2n la_n cap_cmim w=3.65u l=3.65u  $ twin of XN3P
XS3A t3 ena x3a vss sg13_lv_nmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u  $ 25 mV drop at 0.855 V with its source above vss
XT3A x3a nbias vss vss sg13_lv_nmos w=80u l=1u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u  $ 400 uA, forty diode fingers
XS3B t3 m622 x3b vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ only closed at vdda of 1.14 V or more
XT3B x3b nbias vss vss sg13_lv_nmos w=80u l=1u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u  $ equal 622 leg

.ends limiting_amp
