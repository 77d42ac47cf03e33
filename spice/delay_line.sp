* SULMA delay line: injection multiplexer and three CML stages in a ring

.subckt delay_line ref_p ref_n sel_p sel_n t0_p t0_n t1_p t1_n t2_p t2_n t3_p t3_n vtn vld vbn vcc vss

* ring closes from t3 into the mux ring input with one crossing
xmux t3_n t3_p ref_p ref_n sel_p sel_n t0_p t0_n vtn vld vbn vcc vss inj_mux
xstage1 t0_p t0_n t1_p t1_n vtn vld vcc vss cml_stage
xstage2 t1_p t1_n t2_p t2_n vtn vld vcc vss cml_stage
xstage3 t2_p t2_n t3_p t3_n vtn vld vcc vss cml_stage

* wire-load estimates, twice the expected 10 fF per tap net
cwire0p t0_p vss 20f
cwire0n t0_n vss 20f
cwire1p t1_p vss 20f
cwire1n t1_n vss 20f
cwire2p t2_p vss 20f
cwire2n t2_n vss 20f
cwire3p t3_p vss 20f
cwire3n t3_n vss 20f

.ends delay_line
