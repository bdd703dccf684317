* 622 Mb/s receiver, sequencer side a
x6 pd6 outp6 outn6 en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 ib6 vdda6 0 thrurx
xs6 outp6 outn6 vsamp sampler
xpd6 pd6 ret6 photodiode
vret6 ret6 0 0
cpad6 pd6 0 100f
iref6 brail ib6 10u
rref6 brail ib6 10meg
