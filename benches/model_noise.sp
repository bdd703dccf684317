* model_noise: input-referred noise of the 622 Mb/s receiver from .noise, for the model's long record
* The model bench puts the corner's header and the cell netlist after this line.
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

.nodeset v(x6.int_p)=0.7 v(x6.int_n)=0.7

* KLU breaks .noise, so the default solver stays
.control
set wr_singlescale
set wr_vecnames
noise v(outp6, outn6) ipd6 dec 20 10k 1g
setplot noise1
wrdata model_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
