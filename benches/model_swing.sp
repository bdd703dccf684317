* model_swing: limiting swings of the limiting amplifier and output buffer of each mode, offset loop left out
* The sweep is a voltage in series with the limiter's reference input, at the tia's operating point, because at
* slow_hot_bcs in the 155 mode the tia's own range ends before the limiter limits.
* The model bench puts the corner's header and the cell netlist after this line.
.include fixtures.inc
.include sequence.inc

* bench supplies
vddd vddd 0 {vdd}
vsamp vsamp 0 {vdd}
vbrail brail 0 {vdd}

* 622 Mb/s chain
va6 vdda6 0 {vdda_622}
xbias6 ib6 en6 mode6 acq6 nb6 pdn6 ena6 m622_6 m155_6 acqb6 vdda6 0 bias
xtia6 pd6 rin6 tout6 tout6 rout6 rout6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 pdn6 vdda6 0 tia
xla6 sref6 tout6 lap6 lan6 o2p6 o2n6 nb6 pdn6 ena6 m622_6 m155_6 vdda6 0 limiting_amp
xbuf6 lap6 lan6 outp6 outn6 nb6 ena6 m622_6 m155_6 vdda6 0 output_buffer
xc6 en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 vddd 0 static_controls vdd={vdd} code={code_622} mode_level=1 en_level=1 acq_level=0
xs6 outp6 outn6 vsamp sampler
ipd6 ret6 pd6 dc 10u
xpd6 pd6 ret6 photodiode
vret6 ret6 0 0
cpad6 pd6 0 100f
iref6 brail ib6 10u
rref6 brail ib6 10meg

* the correction pair's share of the photocurrent, and a sweep through the limiting range
inull6 pd6 0 dc 10u
vsw6 sref6 rout6 dc 0

* 155 Mb/s chain
va1 vdda1 0 {vdda_155}
xbias1 ib1 en1 mode1 acq1 nb1 pdn1 ena1 m622_1 m155_1 acqb1 vdda1 0 bias
xtia1 pd1 rin1 tout1 tout1 rout1 rout1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 pdn1 vdda1 0 tia
xla1 sref1 tout1 lap1 lan1 o2p1 o2n1 nb1 pdn1 ena1 m622_1 m155_1 vdda1 0 limiting_amp
xbuf1 lap1 lan1 outp1 outn1 nb1 ena1 m622_1 m155_1 vdda1 0 output_buffer
xc1 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 vddd 0 static_controls vdd={vdd} code={code_155} mode_level=0 en_level=1 acq_level=0
xs1 outp1 outn1 vsamp sampler
ipd1 ret1 pd1 dc 10u
xpd1 pd1 ret1 photodiode
vret1 ret1 0 0
cpad1 pd1 0 100f
iref1 brail ib1 10u
rref1 brail ib1 10meg
inull1 pd1 0 dc 10u
vsw1 sref1 rout1 dc 0

* measured nodes only
.save v(sref6) v(tout6) v(lap6) v(lan6) v(outp6) v(outn6) v(sref1) v(tout1) v(lap1) v(lan1) v(outp1) v(outn1)

.control
set wr_singlescale
set wr_vecnames
dc vsw6 -0.2 0.2 2m
let in622 = v(sref6) - v(tout6)
let la622 = v(lap6) - v(lan6)
let out622 = v(outp6) - v(outn6)
wrdata model_swing_622.dat in622 la622 out622
dc vsw1 -0.2 0.2 2m
let in155 = v(sref1) - v(tout1)
let la155 = v(lap1) - v(lan1)
let out155 = v(outp1) - v(outn1)
wrdata model_swing_155.dat in155 la155 out155
.endc
.end
