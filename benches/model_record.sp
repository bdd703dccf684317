* model_record: a long PRBS7 record through the 622 Mb/s model, from acquisition through release, with input noise
* The model bench puts the corner's header, the fitted model card, the photocurrent ipd6 and the parameters release
* and record_end after this line, and writes the input noise to model_input_noise.txt in the run folder.

* The model needs neither the transistors' tolerance nor gear, and trap takes half the steps.
.options reltol=1e-3 method=trap
vacq acq 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)

* light arrives at 1 ns, so the operating point holds no correction, as after power-down
ihold pd6 0 pwl(0 10u 1n 10u 1.1n 0)

* seeded input noise from a file source, because ngspice searches a pwl's points from the first at every step
anoise6 %id([0 pd6]) input_noise
.model input_noise filesource (file="model_input_noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)

n6 pd6 acq outp6 outn6 0 rx622

.save v(outp6) v(outn6)

.control
pre_osdi thrurx.osdi
set wr_singlescale
set wr_vecnames
tran 50p $&record_end 0 50p
let out622 = v(outp6) - v(outn6)
wrdata model_record.dat out622
.endc
.end
