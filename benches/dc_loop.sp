* dc_loop: offset loop gain by Tian's method in acquisition and after release, both modes, cut between the integrator
* outputs and the correction gates
.include ../spice/thrurx.sp
.include fixtures.inc
.include sequence.inc
.param vdd=1.2 vdda_622=1.2 vdda_155=0.9

* bench supplies
vddd vddd 0 {vdd}
vsamp vsamp 0 {vdd}
vbrail brail 0 {vdd}

* 622 Mb/s receiver, acquisition, cut at the correction gates
va6a vdda6a 0 {vdda_622}
x6a pd6a outp6a outn6a en6a acq6a mode6a t1_6a t2_6a t3_6a t4_6a t5_6a t6_6a t7_6a t8_6a t9_6a t10_6a t11_6a t12_6a t13_6a t14_6a t15_6a ib6a drvp6a drvn6a gtp6a gtn6a vdda6a 0 thrurx_open
vip6a drvp6a gtp6a dc 0 ac 0
vin6a drvn6a gtn6a dc 0 ac 0
iip6a 0 gtp6a dc 0 ac 0
iin6a 0 gtn6a dc 0 ac 0
xc6a en6a acq6a mode6a t1_6a t2_6a t3_6a t4_6a t5_6a t6_6a t7_6a t8_6a t9_6a t10_6a t11_6a t12_6a t13_6a t14_6a t15_6a vddd 0 static_controls vdd={vdd} code={code_622} mode_level=1 en_level=1 acq_level=1
xs6a outp6a outn6a vsamp sampler
ipd6a ret6a pd6a dc 10u
xpd6a pd6a ret6a photodiode
vret6a ret6a 0 0
cpad6a pd6a 0 100f
iref6a brail ib6a 10u
rref6a brail ib6a 10meg

* 622 Mb/s receiver, released, cut at the correction gates
va6r vdda6r 0 {vdda_622}
x6r pd6r outp6r outn6r en6r acq6r mode6r t1_6r t2_6r t3_6r t4_6r t5_6r t6_6r t7_6r t8_6r t9_6r t10_6r t11_6r t12_6r t13_6r t14_6r t15_6r ib6r drvp6r drvn6r gtp6r gtn6r vdda6r 0 thrurx_open
vip6r drvp6r gtp6r dc 0 ac 0
vin6r drvn6r gtn6r dc 0 ac 0
iip6r 0 gtp6r dc 0 ac 0
iin6r 0 gtn6r dc 0 ac 0
xc6r en6r acq6r mode6r t1_6r t2_6r t3_6r t4_6r t5_6r t6_6r t7_6r t8_6r t9_6r t10_6r t11_6r t12_6r t13_6r t14_6r t15_6r vddd 0 static_controls vdd={vdd} code={code_622} mode_level=1 en_level=1 acq_level=0
xs6r outp6r outn6r vsamp sampler
ipd6r ret6r pd6r dc 10u
xpd6r pd6r ret6r photodiode
vret6r ret6r 0 0
cpad6r pd6r 0 100f
iref6r brail ib6r 10u
rref6r brail ib6r 10meg

* threshold probe for the main correction device: a copy at 100 nA per square, its source held at the device's
evt6r vts6r 0 x6r.xol.src_a 0 1
ivt6r brail vtg6r 4.8u
xvt6r vtg6r vtg6r vts6r 0 sg13_lv_nmos w=24u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* 155 Mb/s receiver, acquisition, cut at the correction gates
va1a vdda1a 0 {vdda_155}
x1a pd1a outp1a outn1a en1a acq1a mode1a t1_1a t2_1a t3_1a t4_1a t5_1a t6_1a t7_1a t8_1a t9_1a t10_1a t11_1a t12_1a t13_1a t14_1a t15_1a ib1a drvp1a drvn1a gtp1a gtn1a vdda1a 0 thrurx_open
vip1a drvp1a gtp1a dc 0 ac 0
vin1a drvn1a gtn1a dc 0 ac 0
iip1a 0 gtp1a dc 0 ac 0
iin1a 0 gtn1a dc 0 ac 0
xc1a en1a acq1a mode1a t1_1a t2_1a t3_1a t4_1a t5_1a t6_1a t7_1a t8_1a t9_1a t10_1a t11_1a t12_1a t13_1a t14_1a t15_1a vddd 0 static_controls vdd={vdd} code={code_155} mode_level=0 en_level=1 acq_level=1
xs1a outp1a outn1a vsamp sampler
ipd1a ret1a pd1a dc 10u
xpd1a pd1a ret1a photodiode
vret1a ret1a 0 0
cpad1a pd1a 0 100f
iref1a brail ib1a 10u
rref1a brail ib1a 10meg

* 155 Mb/s receiver, released, cut at the correction gates
va1r vdda1r 0 {vdda_155}
x1r pd1r outp1r outn1r en1r acq1r mode1r t1_1r t2_1r t3_1r t4_1r t5_1r t6_1r t7_1r t8_1r t9_1r t10_1r t11_1r t12_1r t13_1r t14_1r t15_1r ib1r drvp1r drvn1r gtp1r gtn1r vdda1r 0 thrurx_open
vip1r drvp1r gtp1r dc 0 ac 0
vin1r drvn1r gtn1r dc 0 ac 0
iip1r 0 gtp1r dc 0 ac 0
iin1r 0 gtn1r dc 0 ac 0
xc1r en1r acq1r mode1r t1_1r t2_1r t3_1r t4_1r t5_1r t6_1r t7_1r t8_1r t9_1r t10_1r t11_1r t12_1r t13_1r t14_1r t15_1r vddd 0 static_controls vdd={vdd} code={code_155} mode_level=0 en_level=1 acq_level=0
xs1r outp1r outn1r vsamp sampler
ipd1r ret1r pd1r dc 10u
xpd1r pd1r ret1r photodiode
vret1r ret1r 0 0
cpad1r pd1r 0 100f
iref1r brail ib1r 10u
rref1r brail ib1r 10meg

* threshold probe for the main correction device: a copy at 100 nA per square, its source held at the device's
evt1r vts1r 0 x1r.xol.src_a 0 1
ivt1r brail vtg1r 4.8u
xvt1r vtg1r vtg1r vts1r 0 sg13_lv_nmos w=24u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* integrator outputs near their common mode, which the operating point otherwise struggles to find
.nodeset v(drvp6a)=0.7 v(drvn6a)=0.7 v(drvp6r)=0.7 v(drvn6r)=0.7 v(drvp1a)=0.7 v(drvn1a)=0.7 v(drvp1r)=0.7 v(drvn1r)=0.7

.control
set wr_singlescale
set wr_vecnames
op
let corr_vgs_622_mv = 1000 * (v(gtp6r) - v(x6r.xol.src_a))
let corr_vds_622_mv = 1000 * (v(pd6r) - v(x6r.xol.src_a))
let corr_sat_622_mv = corr_vds_622_mv - corr_vgs_622_mv + 1000 * (v(vtg6r) - v(vts6r))
let corr_tail_622_mv = 1000 * v(x6r.xol.pair_tail)
print corr_vgs_622_mv corr_vds_622_mv corr_sat_622_mv corr_tail_622_mv
let corr_vgs_155_mv = 1000 * (v(gtp1r) - v(x1r.xol.src_a))
let corr_vds_155_mv = 1000 * (v(pd1r) - v(x1r.xol.src_a))
let corr_sat_155_mv = corr_vds_155_mv - corr_vgs_155_mv + 1000 * (v(vtg1r) - v(vts1r))
let corr_tail_155_mv = 1000 * v(x1r.xol.pair_tail)
print corr_vgs_155_mv corr_vds_155_mv corr_sat_155_mv corr_tail_155_mv

* voltage injection, half on each side
alter vip6a ac = 0.5
alter vin6a ac = -0.5
alter vip6r ac = 0.5
alter vin6r ac = -0.5
alter vip1a ac = 0.5
alter vin1a ac = -0.5
alter vip1r ac = 0.5
alter vin1r ac = -0.5
ac dec 20 10 10g
let vx6a = v(gtp6a) - v(gtn6a)
let ix6a = i(vip6a) - i(vin6a)
let vx6r = v(gtp6r) - v(gtn6r)
let ix6r = i(vip6r) - i(vin6r)
let vx1a = v(gtp1a) - v(gtn1a)
let ix1a = i(vip1a) - i(vin1a)
let vx1r = v(gtp1r) - v(gtn1r)
let ix1r = i(vip1r) - i(vin1r)
wrdata dc_loop_v.dat vx6a ix6a vx6r ix6r vx1a ix1a vx1r ix1r

* current injection
alter vip6a ac = 0
alter vin6a ac = 0
alter iip6a ac = 0.5
alter iin6a ac = -0.5
alter vip6r ac = 0
alter vin6r ac = 0
alter iip6r ac = 0.5
alter iin6r ac = -0.5
alter vip1a ac = 0
alter vin1a ac = 0
alter iip1a ac = 0.5
alter iin1a ac = -0.5
alter vip1r ac = 0
alter vin1r ac = 0
alter iip1r ac = 0.5
alter iin1r ac = -0.5
ac dec 20 10 10g
let vx6a = v(gtp6a) - v(gtn6a)
let ix6a = i(vip6a) - i(vin6a)
let vx6r = v(gtp6r) - v(gtn6r)
let ix6r = i(vip6r) - i(vin6r)
let vx1a = v(gtp1a) - v(gtn1a)
let ix1a = i(vip1a) - i(vin1a)
let vx1r = v(gtp1r) - v(gtn1r)
let ix1r = i(vip1r) - i(vin1r)
wrdata dc_loop_i.dat vx6a ix6a vx6r ix6r vx1a ix1a vx1r ix1r
.endc
.end
