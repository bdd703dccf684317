* rx_ac: photodiode to sampler, offset loop released, both modes
.include ../spice/thrurx.sp
.include fixtures.inc
.include sequence.inc
.param vdd=1.2 vdda_622=1.2 vdda_155=0.9

* bench supplies
vddd vddd 0 {vdd}
vsamp vsamp 0 {vdd}
vbrail brail 0 {vdd}

* 622 Mb/s receiver
va6 vdda6 0 {vdda_622}
x6 pd6 outp6 outn6 en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 ib6 vdda6 0 thrurx
xc6 en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 vddd 0 static_controls vdd={vdd} code={code_622} mode_level=1 en_level=1 acq_level=0
xs6 outp6 outn6 vsamp sampler
ipd6 ret6 pd6 dc 10u ac 1
xpd6 pd6 ret6 photodiode
vret6 ret6 0 0
cpad6 pd6 0 100f
iref6 brail ib6 10u
rref6 brail ib6 10meg

* 155 Mb/s receiver
va1 vdda1 0 {vdda_155}
x1 pd1 outp1 outn1 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 ib1 vdda1 0 thrurx
xc1 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 vddd 0 static_controls vdd={vdd} code={code_155} mode_level=0 en_level=1 acq_level=0
xs1 outp1 outn1 vsamp sampler
ipd1 ret1 pd1 dc 10u ac 1
xpd1 pd1 ret1 photodiode
vret1 ret1 0 0
cpad1 pd1 0 100f
iref1 brail ib1 10u
rref1 brail ib1 10meg

* integrator outputs near their common mode, which the operating point otherwise struggles to find
.nodeset v(x6.int_p)=0.7 v(x6.int_n)=0.7 v(x1.int_p)=0.7 v(x1.int_n)=0.7

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let out622 = v(outp6) - v(outn6)
let out155 = v(outp1) - v(outn1)
wrdata rx_ac.dat out622 out155
.endc
.end
