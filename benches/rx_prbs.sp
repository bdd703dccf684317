* rx_prbs: PRBS7 eye, bit errors, output swing and power after wake-up, both modes
* enable rises 0.5 ns after a clock edge, and PRBS7 starts at data_start, at least 90 ns after acq falls
.param vdd=1.2 vdda_622=1.2 vdda_155=0.9
.include ../build/stimuli/timeline.inc
.param reset_release={wake_reset_release} enable_start={wake_enable_start} enable_ramp={wake_enable_ramp}
.param clock_cycles={wake_clock_cycles}

* rails
vddd6 vddd6 0 {vdd}
vddd1 vddd1 0 {vdd}
va6 vdda6 0 {vdda_622}
va1 vdda1 0 {vdda_155}

* sequencer supply, one sequencer per receiver
* The co-simulated sequencer draws nothing, so its awake current from the flow's power report is drawn from each
* vddd rail here. It stands for a running clock, as in operation, although the harness stops the clock.
.include sequencer_power.inc
iseq6 vddd6 0 {1e-6 * sequencer_awake_ua}
iseq1 vddd1 0 {1e-6 * sequencer_awake_ua}

* photocurrent
.include ../build/stimuli/prbs7_622.inc
.include ../build/stimuli/prbs7_155.inc

.include harness.inc

.save v(outp6) v(outn6) v(outp1) v(outn1) v(vdda6) v(vdda1) v(vddd6) v(vddd1) i(va6) i(va1) i(vddd6) i(vddd1) v(en6) v(en1) v(acq6) v(acq1)

* KLU for speed; the co-simulation stops with 'timestep too small' under a maximum step of 2.5e-5 of the run
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 0.1n $&record_end 0 0.1n
meas tran t_en622 when v(en6)=0.6 rise=1
meas tran t_en155 when v(en1)=0.6 rise=1
let en_622_ns = 1e9 * (t_en622 - wake_enable_mid)
let en_155_ns = 1e9 * (t_en155 - wake_enable_mid)
print en_622_ns en_155_ns

* the data must start after release, whatever the acquisition count
meas tran t_rel622 when v(acq6)=0.6 fall=1
meas tran t_rel155 when v(acq1)=0.6 fall=1
let data_gap_622_ns = 1e9 * (data_start - t_rel622)
let data_gap_155_ns = 1e9 * (data_start - t_rel155)
print data_gap_622_ns data_gap_155_ns

* power from both rails over the record, the gate drivers included
let supply622 = -(v(vdda6) * i(va6) + v(vddd6) * i(vddd6))
let supply155 = -(v(vdda1) * i(va1) + v(vddd1) * i(vddd1))
meas tran w622 avg supply622 from=$&window_622 to=$&power_end_622
meas tran w155 avg supply155 from=$&window_155 to=$&power_end_155
let p_622_mw = 1e3 * w622
let p_155_mw = 1e3 * w155
print p_622_mw p_155_mw

let out622 = v(outp6) - v(outn6)
let out155 = v(outp1) - v(outn1)
wrdata rx_prbs.dat out622 out155 v(outp6) v(outn6) v(outp1) v(outn1)
.endc
.end
