* tia_loop: loop gain of the main and replica tia by Tian's method, both modes
.include ../spice/thrurx.sp
.include fixtures.inc
.include sequence.inc
.param vdd=1.2 vdda_622=1.2 vdda_155=0.9

* bench supplies
vddd vddd 0 {vdd}
vbrail brail 0 {vdd}

* 622 Mb/s tia, both loops cut between amplifier output and feedback node
va6 vdda6 0 {vdda_622}
xtia6 pd6 refin6 tout6 fb6 rout6 rfb6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 pdn6 vdda6 0 tia
vi6 tout6 fb6 dc 0 ac 0
ii6 0 fb6 dc 0 ac 0
vir6 rout6 rfb6 dc 0 ac 0
iir6 0 rfb6 dc 0 ac 0
xla6 rout6 tout6 lap6 lan6 o2p6 o2n6 nb6 pdn6 ena6 m622_6 m155_6 vdda6 0 limiting_amp
xbias6 ib6 en6 mode6 acq6 nb6 pdn6 ena6 m622_6 m155_6 acqb6 vdda6 0 bias
xc6 en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 vddd 0 static_controls vdd={vdd} code={code_622} mode_level=1 en_level=1 acq_level=0
cwt6 tout6 0 25f
cwr6 rout6 0 25f
ipd6 ret6 pd6 dc 10u
xpd6 pd6 ret6 photodiode
vret6 ret6 0 0
cpad6 pd6 0 100f
iref6 brail ib6 10u
rref6 brail ib6 10meg

* 155 Mb/s tia, both loops cut between amplifier output and feedback node
va1 vdda1 0 {vdda_155}
xtia1 pd1 refin1 tout1 fb1 rout1 rfb1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 pdn1 vdda1 0 tia
vi1 tout1 fb1 dc 0 ac 0
ii1 0 fb1 dc 0 ac 0
vir1 rout1 rfb1 dc 0 ac 0
iir1 0 rfb1 dc 0 ac 0
xla1 rout1 tout1 lap1 lan1 o2p1 o2n1 nb1 pdn1 ena1 m622_1 m155_1 vdda1 0 limiting_amp
xbias1 ib1 en1 mode1 acq1 nb1 pdn1 ena1 m622_1 m155_1 acqb1 vdda1 0 bias
xc1 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 vddd 0 static_controls vdd={vdd} code={code_155} mode_level=0 en_level=1 acq_level=0
cwt1 tout1 0 25f
cwr1 rout1 0 25f
ipd1 ret1 pd1 dc 10u
xpd1 pd1 ret1 photodiode
vret1 ret1 0 0
cpad1 pd1 0 100f
iref1 brail ib1 10u
rref1 brail ib1 10meg

.control
set wr_singlescale
set wr_vecnames

* main loops
alter vi6 ac = 1
alter vi1 ac = 1
ac dec 40 100k 100g
wrdata tia_main_v.dat v(fb6) i(vi6) v(fb1) i(vi1)
alter vi6 ac = 0
alter vi1 ac = 0
alter ii6 ac = 1
alter ii1 ac = 1
ac dec 40 100k 100g
wrdata tia_main_i.dat v(fb6) i(vi6) v(fb1) i(vi1)
alter ii6 ac = 0
alter ii1 ac = 0

* replica loops
alter vir6 ac = 1
alter vir1 ac = 1
ac dec 40 100k 100g
wrdata tia_replica_v.dat v(rfb6) i(vir6) v(rfb1) i(vir1)
alter vir6 ac = 0
alter vir1 ac = 0
alter iir6 ac = 1
alter iir1 ac = 1
ac dec 40 100k 100g
wrdata tia_replica_i.dat v(rfb6) i(vir6) v(rfb1) i(vir1)
.endc
.end
