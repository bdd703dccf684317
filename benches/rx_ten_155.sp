* rx_ten_155: PRBS7 eye and bit errors at ten times the nominal input, 200 uA pp on 100 uA, and the limiting ratio
* against a second receiver at the nominal input, 155 Mb/s mode
.param vdd=1.2 vdda_622=1.2 vdda_155=0.9
.include ../build/stimuli/timeline.inc
.param reset_release={wake_reset_release} enable_start={wake_enable_start} enable_ramp={wake_enable_ramp}
.param clock_cycles={wake_clock_cycles}

* rails, both receivers in the 155 Mb/s mode
vddd6 vddd6 0 {vdd}
vddd1 vddd1 0 {vdd}
va6 vdda6 0 {vdda_155}
va1 vdda1 0 {vdda_155}

* photocurrent, held at its mean until data_start: the nominal level on side a, ten times on side b
.include ../build/stimuli/nominal_155.inc
.include ../build/stimuli/ten_155.inc

.include harness_sources.inc
.include receiver_622.inc
.include receiver_155.inc

.save v(outp6) v(outn6) v(outp1) v(outn1)

* The record ends at record_end, which leaves room for 132 bits at 155 Mb/s after window_155 and no more.
* Those bits hold one whole PRBS7 period and the run of seven ones and the run of six zeros that close it
* (bits 120 to 132). The six zeros at the start follow the held mean, not data, so they do not stand in
* for the closing run. The longest runs push the TIA furthest at a large input, so the record is
* not cut below them.
* KLU for speed; the co-simulation stops with 'timestep too small' under a maximum step of 2.5e-5 of the run
.options klu
.control
set wr_singlescale
set wr_vecnames

* side a wakes in the 155 Mb/s mode
alter vmode_a dc = 0
tran 0.1n $&record_end 0 0.1n
let out155 = v(outp1) - v(outn1)
let nominal155 = v(outp6) - v(outn6)
wrdata rx_ten_155.dat out155 nominal155
.endc
.end
