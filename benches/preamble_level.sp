* preamble_level: recovery after release from a preamble held at the one level, both modes
* The photocurrent holds 20 uA from before enable until acq falls, and PRBS7 at a 10 uA mean starts at
* preamble_end, about 0.8 ns later at tt.
.param vdd=1.2 vdda_622=1.2 vdda_155=0.9
.include ../build/stimuli/timeline.inc
.param reset_release={wake_reset_release} enable_start={wake_enable_start} enable_ramp={wake_enable_ramp}
.param clock_cycles={wake_clock_cycles}

* rails
vddd6 vddd6 0 {vdd}
vddd1 vddd1 0 {vdd}
va6 vdda6 0 {vdda_622}
va1 vdda1 0 {vdda_155}

* photocurrent
.include ../build/stimuli/preamble_level_622.inc
.include ../build/stimuli/preamble_level_155.inc

.include harness.inc

.save v(outp6) v(outn6) v(outp1) v(outn1) v(acq6) v(acq1)

* KLU for speed; the co-simulation stops with 'timestep too small' under a maximum step of 2.5e-5 of the run
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 7.35u 0 0.1n
let out622 = v(outp6) - v(outn6)
let out155 = v(outp1) - v(outn1)
wrdata preamble_level.dat out622 out155 v(acq6) v(acq1)
.endc
.end
