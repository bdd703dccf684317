* tia_ac: transimpedance at 1 MHz, array switch overdrive and input capacitance, both modes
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

* 622 Mb/s tia with its limiting amplifier as load
va6 vdda6 0 {vdda_622}
xtia6 pd6 refin6 tout6 tout6 rout6 rout6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 pdn6 vdda6 0 tia
xla6 rout6 tout6 lap6 lan6 o2p6 o2n6 nb6 pdn6 ena6 m622_6 m155_6 vdda6 0 limiting_amp
xbias6 ib6 en6 mode6 acq6 nb6 pdn6 ena6 m622_6 m155_6 acqb6 vdda6 0 bias
xc6 en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 vddd 0 static_controls vdd={vdd} code={code_622} mode_level=1 en_level=1 acq_level=0
cwt6 tout6 0 25f
cwr6 rout6 0 25f
ipd6 ret6 pd6 dc 10u ac 1
xpd6 pd6 ret6 photodiode
vret6 ret6 0 0
cpad6 pd6 0 100f
iref6 brail ib6 10u
rref6 brail ib6 10meg

* threshold probe for the first array switch: a copy at 100 nA per square, its source held at the switch's
evt6 vts6 0 xtia6.xs1.sw 0 1
ivt6 brail vtg6 4u
xvt6 vtg6 vtg6 vts6 0 sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* 155 Mb/s tia with its limiting amplifier as load
va1 vdda1 0 {vdda_155}
xtia1 pd1 refin1 tout1 tout1 rout1 rout1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 pdn1 vdda1 0 tia
xla1 rout1 tout1 lap1 lan1 o2p1 o2n1 nb1 pdn1 ena1 m622_1 m155_1 vdda1 0 limiting_amp
xbias1 ib1 en1 mode1 acq1 nb1 pdn1 ena1 m622_1 m155_1 acqb1 vdda1 0 bias
xc1 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 vddd 0 static_controls vdd={vdd} code={code_155} mode_level=0 en_level=1 acq_level=0
cwt1 tout1 0 25f
cwr1 rout1 0 25f
ipd1 ret1 pd1 dc 10u ac 1
xpd1 pd1 ret1 photodiode
vret1 ret1 0 0
cpad1 pd1 0 100f
iref1 brail ib1 10u
rref1 brail ib1 10meg

* input capacitance of the tia alone: copies without photodiode, pad or limiter, pd_in driven by an ac source on the
* bench's own pd_in level and tia_fb held at the bench's tia_out level, so the loop is open, and capacitance =
* Im(Y)/(2 pi f) with Y the admittance into pd_in
xcin6 pdc6 refc6 toutc6 fbc6 routc6 routc6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 pdn6 vdda6 0 tia
ecin6 pdo6 0 pd6 0 1
vcin6 pdc6 pdo6 dc 0 ac 0
efb6 fbc6 0 tout6 0 1
xcin1 pdc1 refc1 toutc1 fbc1 routc1 routc1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 pdn1 vdda1 0 tia
ecin1 pdo1 0 pd1 0 1
vcin1 pdc1 pdo1 dc 0 ac 0
efb1 fbc1 0 tout1 0 1

.control
op
let sw_vgs_622_mv = 1000 * (v(t1_6) - v(xtia6.xs1.sw))
let sw_vt_622_mv = 1000 * (v(vtg6) - v(vts6))
let sw_overdrive_622_mv = sw_vgs_622_mv - sw_vt_622_mv
print sw_vgs_622_mv sw_vt_622_mv sw_overdrive_622_mv
ac lin 1 1meg 1meg
let zt622 = db(mag(v(tout6) - v(rout6)))
let zt155 = db(mag(v(tout1) - v(rout1)))
let zt_622_dbohm = zt622
let zt_155_dbohm = zt155
let zt_delta_db = abs(zt_622_dbohm - zt_155_dbohm)
print zt_622_dbohm zt_155_dbohm zt_delta_db
alter ipd6 ac = 0
alter ipd1 ac = 0
alter vcin6 ac = 1
alter vcin1 ac = 1
ac dec 1 100meg 1g
let cin622 = 1e15 * imag(-i(vcin6)) / (2 * pi * real(frequency))
let cin155 = 1e15 * imag(-i(vcin1)) / (2 * pi * real(frequency))
let cin_100m_622_ff = cin622[0]
let cin_1g_622_ff = cin622[1]
let cin_100m_155_ff = cin155[0]
let cin_1g_155_ff = cin155[1]
print cin_100m_622_ff cin_1g_622_ff cin_100m_155_ff cin_1g_155_ff
.endc
.end
