* startup: settling after a supply ramp with enable high, from the release of reset, both modes
* reset is held until both rails are within 5%, and enable follows the digital rail
.param vdd=1.2 vdda_622=1.2 vdda_155=0.9
.include ../build/stimuli/timeline.inc
.param reset_release={startup_reset_release} enable_start=0 enable_ramp=1u clock_cycles={startup_clock_cycles}
.csparam reset_mid={reset_release + reset_ramp / 2}

* rails ramp from zero over 1 us
vddd6 vddd6 0 pwl(0 0 1u {vdd})
vddd1 vddd1 0 pwl(0 0 1u {vdd})
va6 vdda6 0 pwl(0 0 1u {vdda_622})
va1 vdda1 0 pwl(0 0 1u {vdda_155})

* photocurrent
ipd6 ret6 pd6 dc 10u
ipd1 ret1 pd1 dc 10u

.include harness.inc

.save v(rst_n) v(en6) v(en1) v(x6.xcore.tia_out) v(x6.xcore.ref_out) v(x1.xcore.tia_out) v(x1.xcore.ref_out)

* KLU for speed; the co-simulation stops with 'timestep too small' under a maximum step of 2.5e-5 of the run
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 6.05u 0 1n
meas tran t_en622 when v(en6)=0.6 rise=1
meas tran t_en155 when v(en1)=0.6 rise=1
let en_622_ns = 1e9 * (t_en622 - reset_mid)
let en_155_ns = 1e9 * (t_en155 - reset_mid)
print en_622_ns en_155_ns
let d622 = v(x6.xcore.tia_out) - v(x6.xcore.ref_out)
let d155 = v(x1.xcore.tia_out) - v(x1.xcore.ref_out)
wrdata startup.dat v(rst_n) d622 d155
.endc
.end
