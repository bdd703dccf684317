* sources from the link controller, the sequencer pair and the fixture supplies, for one or both receivers
.include ../spice/thrurx.sp
.include fixtures.inc
.include sequencer.inc

* fixture supplies
vsamp vsamp 0 {vdd}
vbrail brail 0 {vdd}

* clock, reset and enable through 50 ohm with 100 ps edges
* The clock stops after clock_cycles, twelve cycles after acquisition ends, which the port rules allow. Its edges
* otherwise cost two thirds of the run time and reach nothing but the co-simulated sequencer.
vclk clk_src 0 pulse(0 {vdd} {clock_delay} {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period} {clock_cycles})
rclk clk_src clk 50
cclk clk 0 10f
vrst rst_src 0 pwl(0 0 {reset_release} 0 {reset_release + reset_ramp} {vdd})
rrst rst_src rst_n 50
crst rst_n 0 10f
ven en_src 0 pwl(0 0 {enable_start} 0 {enable_start + enable_ramp} {vdd})
ren en_src enable 50
cen enable 0 10f
vmode_a mode_a 0 {vdd}
vmode_b mode_b 0 0

* sequencer, gate drivers on a vddd rail for each receiver
xseq clk rst_n enable mode_a enable mode_b en6 acq6 mode6 t1_6 t2_6 t3_6 t4_6 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 t12_6 t13_6 t14_6 t15_6 en1 acq1 mode1 t1_1 t2_1 t3_1 t4_1 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 t12_1 t13_1 t14_1 t15_1 vddd6 vddd1 0 sequencer_pair vdd={vdd}
