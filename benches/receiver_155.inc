* 155 Mb/s receiver, sequencer side b
x1 pd1 outp1 outn1 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 ib1 vdda1 0 thrurx
xs1 outp1 outn1 vsamp sampler
xpd1 pd1 ret1 photodiode
vret1 ret1 0 0
cpad1 pd1 0 100f
iref1 brail ib1 10u
rref1 brail ib1 10meg
