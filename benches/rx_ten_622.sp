* rx_ten_622: PRBS7 eye and bit errors at ten times the nominal input, 200 uA pp on 100 uA, and the limiting ratio
* against a second receiver at the nominal input, 622 Mb/s mode
.param vdd=1.2 vdda_622=1.2 vdda_155=0.9
.include ../build/stimuli/timeline.inc
.param reset_release={wake_reset_release} enable_start={wake_enable_start} enable_ramp={wake_enable_ramp}
.param clock_cycles={wake_clock_cycles}
.csparam vdd={vdd}

* rails, both receivers in the 622 Mb/s mode
vddd6 vddd6 0 {vdd}
vddd1 vddd1 0 {vdd}
va6 vdda6 0 {vdda_622}
va1 vdda1 0 {vdda_622}

* photocurrent, held at its mean until data_start: ten times the nominal level on side a, the nominal on side b
.include ../build/stimuli/ten_622.inc
.include ../build/stimuli/nominal_622.inc

.include harness_sources.inc
.include receiver_622.inc
.include receiver_155.inc

.save v(outp6) v(outn6) v(outp1) v(outn1)

* The record ends at record_end_622, which leaves room for 132 bits at 622 Mb/s after window_622 and no more.
* Those bits hold one whole PRBS7 period and the run of seven ones and the run of six zeros that close it
* (bits 120 to 132). The six zeros at the start follow the held mean, not data, so they do not stand in
* for the closing run. The longest runs push the TIA furthest at a large input, so the record is
* not cut below them.
* KLU for speed; the co-simulation stops with 'timestep too small' under a maximum step of 2.5e-5 of the run
.options klu
.control
set wr_singlescale
set wr_vecnames

* side b wakes in the 622 Mb/s mode
alter vmode_b dc = $&vdd
tran 0.1n $&record_end_622 0 0.1n
let out622 = v(outp6) - v(outn6)
let nominal622 = v(outp1) - v(outn1)
wrdata rx_ten_622.dat out622 nominal622
.endc
.end
