.subckt output_buffer in_p in_n out_p out_n nbias ena m622 m155 vdda vss

* The 155 mode runs a 50 uA tail into 3 kohm, the same level as 150 uA into 1 kohm, with the pair in weak
* inversion, so a smaller stage-3 swing switches it fully.
XMBP out_n in_p tb vss sg13_lv_nmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.8u pd=35.04u  $ weak inversion at 155, gate drop leaves stage 3 its 0.27 V
XMBN out_p in_n tb vss sg13_lv_nmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.8u pd=35.04u  $ twin of XMBP
XRBP mbp out_p vss rppd w=2u l=7.08u b=0  $ 950 ohm, with the closed switch 1 kohm in the 622 mode
XRBN mbn out_n vss rppd w=2u l=7.08u b=0  $ twin of XRBP
XRBXP vdda mbp vss rppd w=2u l=15.6u b=0  $ 2.05 kohm, 3 kohm in all at 155, 0.26 V pp or more with the common mode above 0.75 V
XRBXN vdda mbn vss rppd w=2u l=15.6u b=0  $ twin of XRBXP
XPBP mbp m155 vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ 40 to 70 ohm, shorts XRBXP in the 622 mode
XPBN mbn m155 vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ twin of XPBP

* tail
XSBA tb ena xba vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ about 20 mV at 0.855 V
XTBA xba nbias vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.28p ad=2.28p ps=14.28u pd=14.28u  $ 50 uA, five diode fingers
XSBB tb m622 xbb vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u  $ only closed at vdda of 1.14 V or more
XTBB xbb nbias vss vss sg13_lv_nmos w=50u l=1u ng=25 as=9.88p ad=9.88p ps=61.88u pd=61.88u  $ 250 uA, the rest of the 622 tail

.ends output_buffer
