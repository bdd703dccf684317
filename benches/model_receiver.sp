* model_receiver: the whole receiver of each mode, offset loop released and in acquisition
* The model bench puts the corner's header and the cell netlist after this line, and the header sets vdd,
* vdda_622 and vdda_155.
.include ../spice/thrurx.sp
.include fixtures.inc
.include sequence.inc

* bench supplies
vddd vddd 0 {vdd}
vsamp vsamp 0 {vdd}
vbrail brail 0 {vdd}

* 622 Mb/s receiver, released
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

* 155 Mb/s receiver, released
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

* 622 Mb/s receiver in acquisition
va6a vdda6a 0 {vdda_622}
x6a pd6a outp6a outn6a en6a acq6a mode6a t1_6a t2_6a t3_6a t4_6a t5_6a t6_6a t7_6a t8_6a t9_6a t10_6a t11_6a t12_6a t13_6a t14_6a t15_6a ib6a vdda6a 0 thrurx
xc6a en6a acq6a mode6a t1_6a t2_6a t3_6a t4_6a t5_6a t6_6a t7_6a t8_6a t9_6a t10_6a t11_6a t12_6a t13_6a t14_6a t15_6a vddd 0 static_controls vdd={vdd} code={code_622} mode_level=1 en_level=1 acq_level=1
xs6a outp6a outn6a vsamp sampler
ipd6a ret6a pd6a dc 10u ac 1
xpd6a pd6a ret6a photodiode
vret6a ret6a 0 0
cpad6a pd6a 0 100f
iref6a brail ib6a 10u
rref6a brail ib6a 10meg

* 155 Mb/s receiver in acquisition
va1a vdda1a 0 {vdda_155}
x1a pd1a outp1a outn1a en1a acq1a mode1a t1_1a t2_1a t3_1a t4_1a t5_1a t6_1a t7_1a t8_1a t9_1a t10_1a t11_1a t12_1a t13_1a t14_1a t15_1a ib1a vdda1a 0 thrurx
xc1a en1a acq1a mode1a t1_1a t2_1a t3_1a t4_1a t5_1a t6_1a t7_1a t8_1a t9_1a t10_1a t11_1a t12_1a t13_1a t14_1a t15_1a vddd 0 static_controls vdd={vdd} code={code_155} mode_level=0 en_level=1 acq_level=1
xs1a outp1a outn1a vsamp sampler
ipd1a ret1a pd1a dc 10u ac 1
xpd1a pd1a ret1a photodiode
vret1a ret1a 0 0
cpad1a pd1a 0 100f
iref1a brail ib1a 10u
rref1a brail ib1a 10meg

* measured nodes only
.save v(outp6) v(outn6) v(outp1) v(outn1)
.save v(x6.xcore.ref_out) v(x6.xcore.tia_out) v(x6.xcore.xla.o1p) v(x6.xcore.xla.o1n) v(x6.xcore.o2p) v(x6.xcore.o2n) v(x6.xcore.la_p) v(x6.xcore.la_n)
.save v(x1.xcore.ref_out) v(x1.xcore.tia_out) v(x1.xcore.xla.o1p) v(x1.xcore.xla.o1n) v(x1.xcore.o2p) v(x1.xcore.o2n) v(x1.xcore.la_p) v(x1.xcore.la_n)
.save v(x6a.xcore.ref_out) v(x6a.xcore.tia_out) v(x1a.xcore.ref_out) v(x1a.xcore.tia_out)

* integrator outputs near their common mode, which the operating point otherwise struggles to find
.nodeset v(x6.int_p)=0.7 v(x6.int_n)=0.7 v(x1.int_p)=0.7 v(x1.int_n)=0.7
.nodeset v(x6a.int_p)=0.7 v(x6a.int_n)=0.7 v(x1a.int_p)=0.7 v(x1a.int_n)=0.7

.control
set wr_singlescale
set wr_vecnames
op
let cm_622_v = 0.5 * (v(outp6) + v(outn6))
let cm_155_v = 0.5 * (v(outp1) + v(outn1))
print cm_622_v cm_155_v

* each block between its own ports, as loaded in the receiver
ac dec 20 1k 10g
let out622 = v(outp6) - v(outn6)
let out155 = v(outp1) - v(outn1)
let tia622 = v(x6.xcore.ref_out) - v(x6.xcore.tia_out)
let s1622 = v(x6.xcore.xla.o1p) - v(x6.xcore.xla.o1n)
let s2622 = v(x6.xcore.o2p) - v(x6.xcore.o2n)
let la622 = v(x6.xcore.la_p) - v(x6.xcore.la_n)
let tia155 = v(x1.xcore.ref_out) - v(x1.xcore.tia_out)
let s1155 = v(x1.xcore.xla.o1p) - v(x1.xcore.xla.o1n)
let s2155 = v(x1.xcore.o2p) - v(x1.xcore.o2n)
let la155 = v(x1.xcore.la_p) - v(x1.xcore.la_n)
let tiaacq622 = v(x6a.xcore.ref_out) - v(x6a.xcore.tia_out)
let tiaacq155 = v(x1a.xcore.ref_out) - v(x1a.xcore.tia_out)
wrdata model_receiver.dat out622 out155 tia622 s1622 s2622 la622 tia155 s1155 s2155 la155 tiaacq622 tiaacq155
.endc
.end
