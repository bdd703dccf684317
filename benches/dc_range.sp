* dc_range: the offset loop's hold over the average photocurrent, released, both modes
.include ../spice/thrurx.sp
.include fixtures.inc
.include sequence.inc
.param vdd=1.2 vdda_622=1.2 vdda_155=0.9

* bench supplies
vddd vddd 0 {vdd}
vbrail brail 0 {vdd}

* both receivers take the same swept photocurrent
va6 vdda6 0 {vdda_622}
x6 pd6 outp6 outn6 en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 ib6 vdda6 0 thrurx
xc6 en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 vddd 0 static_controls vdd={vdd} code={code_622} mode_level=1 en_level=1 acq_level=0
fpd6 0 pd6 vsweep 1
xpd6 pd6 0 photodiode
iref6 brail ib6 10u
rref6 brail ib6 10meg

va1 vdda1 0 {vdda_155}
x1 pd1 outp1 outn1 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 ib1 vdda1 0 thrurx
xc1 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 vddd 0 static_controls vdd={vdd} code={code_155} mode_level=0 en_level=1 acq_level=0
fpd1 0 pd1 vsweep 1
xpd1 pd1 0 photodiode
iref1 brail ib1 10u
rref1 brail ib1 10meg

isweep 0 nsweep dc 10u ac 1
vsweep nsweep 0 0

* threshold probes for the main correction devices, as in dc_loop
evt6 vts6 0 x6.xcore.xol.src_a 0 1
ivt6 brail vtg6 4.8u
xvt6 vtg6 vtg6 vts6 0 sg13_lv_nmos w=24u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
evt1 vts1 0 x1.xcore.xol.src_a 0 1
ivt1 brail vtg1 4.8u
xvt1 vtg1 vtg1 vts1 0 sg13_lv_nmos w=24u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

.nodeset v(x6.int_p)=0.7 v(x6.int_n)=0.7 v(x1.int_p)=0.7 v(x1.int_n)=0.7

* The loop nulls the stage-2 outputs of the limiter. The residual offset is what it leaves there, referred to the
* input through the transimpedance from pd_in to those outputs at 1 MHz, taken at the nominal 10 uA.
.control
ac lin 1 1meg 1meg
let zt622 = mag(v(x6.xcore.o2p) - v(x6.xcore.o2n))
let zt155 = mag(v(x1.xcore.o2p) - v(x1.xcore.o2n))
let zt_o2_622_kohm = zt622 / 1000
let zt_o2_155_kohm = zt155 / 1000
print zt_o2_622_kohm zt_o2_155_kohm
dc isweep 0 200u 2.5u
let res622 = 1e6 * (v(x6.xcore.o2p) - v(x6.xcore.o2n)) / ac1.zt_o2_622_kohm
let res155 = 1e6 * (v(x1.xcore.o2p) - v(x1.xcore.o2n)) / ac1.zt_o2_155_kohm
let sat622 = 1000 * (v(pd6) - v(x6.int_p) + v(vtg6) - v(vts6))
let sat155 = 1000 * (v(pd1) - v(x1.int_p) + v(vtg1) - v(vts1))
meas dc residual_quarter_622_na find res622 at=2.5u
meas dc residual_quarter_155_na find res155 at=2.5u
meas dc residual_nominal_622_na find res622 at=10u
meas dc residual_nominal_155_na find res155 at=10u
meas dc residual_ten_622_na find res622 at=100u
meas dc residual_ten_155_na find res155 at=100u
meas dc corr_sat_ten_622_mv find sat622 at=100u
meas dc corr_sat_ten_155_mv find sat155 at=100u
let abs622 = abs(res622)
let abs155 = abs(res155)
meas dc residual_max_622_na max abs622 from=2.5u to=101u
meas dc residual_max_155_na max abs155 from=2.5u to=101u

* the top of the correction range: the average above which the residual stays over 250 nA, a tenth of a quarter
* input's half swing
meas dc top_622 when abs622=250 rise=last
meas dc top_155 when abs155=250 rise=last
let range_top_622_ua = top_622 * 1e6
let range_top_155_ua = top_155 * 1e6
print range_top_622_ua range_top_155_ua
.endc
.end
