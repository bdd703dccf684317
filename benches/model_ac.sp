* model_ac: the receiver model of each mode, offset loop released
* The model bench puts the corner's header and the fitted model cards after this line, and compiles the model
* into the run folder.
vacq acq 0 0
i6 0 pd6 dc 10u ac 1
n6 pd6 acq outp6 outn6 0 rx622
i1 0 pd1 dc 10u ac 1
n1 pd1 acq outp1 outn1 0 rx155

.save v(outp6) v(outn6) v(outp1) v(outn1)

.control
pre_osdi thrurx.osdi
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let out622 = v(outp6) - v(outn6)
let out155 = v(outp1) - v(outn1)
wrdata model_ac.dat out622 out155
.endc
.end
