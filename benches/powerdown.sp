* powerdown: supply current with en low and 10 uA of photocurrent, receiver pins, gate drivers and sequencer leakage, both supplies
.include ../spice/thrurx.sp
.include fixtures.inc
.include sequence.inc
.param vdd=1.2 vdda_622=1.2 vdda_155=0.9

* bench supplies
vddd6 vddd6 0 {vdd}
vddd1 vddd1 0 {vdd}
vsamp vsamp 0 {vdd}
vbrail brail 0 {vdd}

* sequencer in power-down with its clock still running at 77.76 MHz, from the flow's power report, one per receiver
* The kit has no Liberty at ff and 85 C, so the figure is the larger of its slow (125 C) and fast (-40 C) libraries'.
* The gate drivers here leak about twelve times the slow library's figure at fast_hot, so the sequencer's share
* there may be low by about as much.
.include sequencer_power.inc
iseq6 vddd6 0 {1e-6 * sequencer_powerdown_clock_running_ua}
iseq1 vddd1 0 {1e-6 * sequencer_powerdown_clock_running_ua}

* receiver on the 622 Mb/s supplies, powered down
va6 vdda6 0 {vdda_622}
x6 pd6 outp6 outn6 en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 ib6 vdda6 0 thrurx
xc6 en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 vddd6 0 static_controls vdd={vdd} code=0 mode_level=0 en_level=0 acq_level=1
xs6 outp6 outn6 vsamp sampler
ipd6 ret6 pd6 dc 10u
xpd6 pd6 ret6 photodiode
vret6 ret6 0 0
cpad6 pd6 0 100f
iref6 brail ib6 10u
rref6 brail ib6 10meg

* receiver on the 155 Mb/s supplies, powered down
va1 vdda1 0 {vdda_155}
x1 pd1 outp1 outn1 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 ib1 vdda1 0 thrurx
xc1 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 vddd1 0 static_controls vdd={vdd} code=0 mode_level=0 en_level=0 acq_level=1
xs1 outp1 outn1 vsamp sampler
ipd1 ret1 pd1 dc 10u
xpd1 pd1 ret1 photodiode
vret1 ret1 0 0
cpad1 pd1 0 100f
iref1 brail ib1 10u
rref1 brail ib1 10meg

* the operating point is not trusted for a powered-down circuit, so the current is averaged over a settled transient
.control
tran 1n 2u
meas tran ia_622 avg i(va6) from=1u to=2u
meas tran id_622 avg i(vddd6) from=1u to=2u
meas tran ia_155 avg i(va1) from=1u to=2u
meas tran id_155 avg i(vddd1) from=1u to=2u
let i_622_ua = -1e6 * (ia_622 + id_622)
let i_155_ua = -1e6 * (ia_155 + id_155)
print i_622_ua i_155_ua
.endc
.end
