* top level with estimated wire loads: 5 fF plus 0.2 fF/um of the expected route

* integrator outputs and correction gates brought out, so a bench can break the offset loop between them
.subckt thrurx_open pd_in out_p out_n en acq mode t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ibias int_p int_n gate_p gate_n vdda vss
xbias ibias en mode acq nbias pdn ena m622 m155 acqb vdda vss bias
xtia pd_in ref_in tia_out tia_out ref_out ref_out t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pdn vdda vss tia
xla ref_out tia_out la_p la_n o2p o2n nbias pdn ena m622 m155 vdda vss limiting_amp
xbuf la_p la_n out_p out_n nbias ena m622 m155 vdda vss output_buffer
xol o2p o2n pd_in ref_in int_p int_n gate_p gate_n acq acqb m622 m155 nbias ena pdn vdda vss offset_loop

* wires
cw_pd pd_in vss 25f  $ correction drain to the tia input, 100 um
cw_ref ref_in vss 25f
cw_tia tia_out vss 25f  $ tia to stage 1, 100 um
cw_rout ref_out vss 25f
cw_lap la_p vss 25f  $ stage 3 to buffer, 100 um
cw_lan la_n vss 25f
cw_o2p o2p vss 45f  $ stage 2 to the integrator, 200 um
cw_o2n o2n vss 45f
cw_out_p out_p vss 25f  $ to the sampler, 100 um
cw_out_n out_n vss 25f
cw_nbias nbias vss 85f  $ tail line, 400 um
cw_pdn pdn vss 65f  $ gate lines across the core, 300 um
cw_ena ena vss 65f
cw_m622 m622 vss 65f
cw_m155 m155 vss 65f  $ banks and load switches across the core, 300 um
cw_acqb acqb vss 25f
cw_t1 t1 vss 25f
cw_t2 t2 vss 25f
cw_t3 t3 vss 25f
cw_t4 t4 vss 25f
cw_t5 t5 vss 25f
cw_t6 t6 vss 25f
cw_t7 t7 vss 25f
cw_t8 t8 vss 25f
cw_t9 t9 vss 25f
cw_t10 t10 vss 25f
cw_t11 t11 vss 25f
cw_t12 t12 vss 25f
cw_t13 t13 vss 25f
cw_t14 t14 vss 25f
cw_t15 t15 vss 25f
.ends thrurx_open

.subckt thrurx pd_in out_p out_n en acq mode t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ibias vdda vss
xcore pd_in out_p out_n en acq mode t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ibias int_p int_n int_p int_n vdda vss thrurx_open
.ends thrurx
