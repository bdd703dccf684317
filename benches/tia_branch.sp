* tia_branch: current into pd_in against its voltage with the loop open at the input, both modes
.include ../spice/thrurx.sp
* limiting amplifier and bias as load, which the drawn tia's configuration does not list
.include ../spice/limiting_amp.sp
.include ../spice/bias.sp
.include fixtures.inc
.include sequence.inc
.param vdd=1.2 vdda_622=1.2 vdda_155=0.9

* bench supplies
vddd vddd 0 {vdd}
vbrail brail 0 {vdd}

* 622 Mb/s tia with pd_in forced, the replica closed on itself
va6 vdda6 0 {vdda_622}
xtia6 pd6 refin6 tout6 tout6 rout6 rout6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 pdn6 vdda6 0 tia
xla6 rout6 tout6 lap6 lan6 o2p6 o2n6 nb6 pdn6 ena6 m622_6 m155_6 vdda6 0 limiting_amp
xbias6 ib6 en6 mode6 acq6 nb6 pdn6 ena6 m622_6 m155_6 acqb6 vdda6 0 bias
xc6 en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 vddd 0 static_controls vdd={vdd} code={code_622} mode_level=1 en_level=1 acq_level=0
vpd6 pd6 0 0
iref6 brail ib6 10u
rref6 brail ib6 10meg

* 155 Mb/s tia with pd_in forced, the replica closed on itself
va1 vdda1 0 {vdda_155}
xtia1 pd1 refin1 tout1 tout1 rout1 rout1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 pdn1 vdda1 0 tia
xla1 rout1 tout1 lap1 lan1 o2p1 o2n1 nb1 pdn1 ena1 m622_1 m155_1 vdda1 0 limiting_amp
xbias1 ib1 en1 mode1 acq1 nb1 pdn1 ena1 m622_1 m155_1 acqb1 vdda1 0 bias
xc1 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 vddd 0 static_controls vdd={vdd} code={code_155} mode_level=0 en_level=1 acq_level=0
vpd1 pd1 0 0
iref1 brail ib1 10u
rref1 brail ib1 10meg

.csparam top6={vdda_622}
.csparam top1={vdda_155}

.control
save i(vpd6) i(vpd1)
set wr_singlescale
set wr_vecnames
* each sweep runs from 0.2 V to its own vdda in 2 mV steps
dc vpd6 0.2 $&top6 2m
let ipd_622 = -i(vpd6)
wrdata tia_branch_622.dat ipd_622
dc vpd1 0.2 $&top1 2m
let ipd_155 = -i(vpd1)
wrdata tia_branch_155.dat ipd_155
.endc
.end
