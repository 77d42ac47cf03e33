* SULMA model's ring table: the delay line with the core's own blocks on its taps and its reference input
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/delay_line.sp
.include @ROOT@/benches/serializer_input.sp

Vvcc vcc 0 @VCC@
Vvdd vdd 0 @VDD@
Xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
XMpump ipump ipump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xv2i vctrl b0 b1 b2 vtn vld iv2i 0 vcc vdd 0 v2i

* control voltage forced, as the preset DAC holds it; band code through 1 kOhm; both step every segment
Vvctrl vctrl 0 PWL(@VCTRL@)
Vb0 b0_source 0 PWL(@B0@)
Vb1 b1_source 0 PWL(@B1@)
Vb2 b2_source 0 PWL(@B2@)
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k

* the line starts open on the reference input, held low, then closes
Vsel_p sel_p_source 0 PWL(0 @VCC@ 2n @VCC@ 2.05n {@VCC@ - 0.3})
Vsel_n sel_n_source 0 PWL(0 {@VCC@ - 0.3} 2n {@VCC@ - 0.3} 2.05n @VCC@)
Rsel_p sel_p_source sel_p 250
Rsel_n sel_n_source sel_n 250
Xline ref_p ref_n sel_p sel_n t0_p t0_n t1_p t1_n t2_p t2_n t3_p t3_n vtn vld vbn vcc 0 delay_line

* The blocks of spice/mdll_core.sp on the taps, as the calibration's counts run them: the reference gated
* off, the mask set, the line closed. The select's own sel output is left to its loads; the converters, the
* counter, the PFD and the pump, which load no tap, are left out, and the static inputs that the converters
* would give (the line's and the select's reference, tc, clear, mask, open, park) come at CML levels
* through 1 kOhm.
Vref_p ref_p_source 0 {@VCC@ - 0.3}
Vref_n ref_n_source 0 @VCC@
Rref_p ref_p_source ref_p 1k
Rref_n ref_n_source ref_n 1k
Cwire_ref_p ref_p 0 20f
Cwire_ref_n ref_n 0 20f
Vlow_cml low_cml 0 {@VCC@ - 0.3}
Vhigh_cml high_cml 0 @VCC@
Xselect t2_p t2_n d2_n d2_p low_cml high_cml low_cml high_cml high_cml low_cml low_cml high_cml low_cml high_cml own_sel_p
+ own_sel_n win_p win_n gref_p gref_n gring_p gring_n missed_p missed_n vbn vcc 0 select
Xgateref ref_p ref_n win_p win_n low_cml high_cml gref_p gref_n vbn vcc 0 edge_gate
Xgatering t3_n t3_p win_p win_n low_cml high_cml gring_p gring_n vbn vcc 0 edge_gate
Xdiv1 t0_p t0_n low_cml high_cml d1_p d1_n vbn vcc 0 cml_div2
Xdiv2 d1_p d1_n low_cml high_cml d2_p d2_n vbn vcc 0 cml_div2
Xbuffer t1_p t1_n out_p out_n vbn vcc 0 out_buffer
Xserializer out_p out_n vcc 0 serializer_input

* the solver is the default one, or KLU where the default one finds no operating point
.options method=trap @SOLVER@
.control
set num_threads=1
set wr_singlescale
* The cross-paired stages need the transient operating point at ff
optran 1 1 1 50p 40n 5n
save v(t0_p) v(t0_n)
tran 5p @STOP@ 0 5p
wrdata @TABLE@ v(t0_p)-v(t0_n)
.endc
.end
