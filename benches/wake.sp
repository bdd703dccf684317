* wake: wake-up from enable with 10 uA of photocurrent, both modes
* enable rises 0.5 ns after a clock edge, so the synchroniser's first stage misses it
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
ipd6 ret6 pd6 dc 10u
ipd1 ret1 pd1 dc 10u

.include harness.inc

.save v(enable) v(en6) v(en1) v(acq6) v(acq1) v(x6.xcore.tia_out) v(x6.xcore.ref_out) v(x1.xcore.tia_out) v(x1.xcore.ref_out)

* KLU for speed; the co-simulation stops with 'timestep too small' under a maximum step of 2.5e-5 of the run
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 5.25u 0 1n
meas tran t_en622 when v(en6)=0.6 rise=1
meas tran t_en155 when v(en1)=0.6 rise=1
let en_622_ns = 1e9 * (t_en622 - wake_enable_mid)
let en_155_ns = 1e9 * (t_en155 - wake_enable_mid)
print en_622_ns en_155_ns
let d622 = v(x6.xcore.tia_out) - v(x6.xcore.ref_out)
let d155 = v(x1.xcore.tia_out) - v(x1.xcore.ref_out)
wrdata wake.dat v(enable) v(en6) v(en1) v(acq6) v(acq1) d622 d155
.endc
.end
