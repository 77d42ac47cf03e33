* SULMA delay line lap: injection and park with a bench reference and select
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/delay_line.sp
.include @ROOT@/benches/tap_load.sp

Vvcc vcc 0 @VCC@
Vvdd vdd 0 @VDD@
Xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
XMpump ipump ipump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* pump idle: vctrl held on its capacitor through 10 kOhm
Vvctrl vctrl_source 0 @VCTRL@
Rvctrl vctrl_source vctrl 10k
Xcap vctrl 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
Xv2i vctrl b0 b1 b2 vtn vld iv2i 0 vcc vdd 0 v2i
Vb0 b0_source 0 @B0@
Vb1 b1_source 0 @B1@
Vb2 b2_source 0 @B2@
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k

* reference and select: CML edges through a stage's output resistance, each node with its wire
Vref_p ref_source_p 0 PWL(@REF_P@)
Vref_n ref_source_n 0 PWL(@REF_N@)
Rref_p ref_source_p ref_p @SOURCE_R@
Rref_n ref_source_n ref_n @SOURCE_R@
Cwire_ref_p ref_p 0 20f
Cwire_ref_n ref_n 0 20f
Vsel_p sel_source_p 0 PWL(@SEL_P@)
Vsel_n sel_source_n 0 PWL(@SEL_N@)
Rsel_p sel_source_p sel_p @SOURCE_R@
Rsel_n sel_source_n sel_n @SOURCE_R@
Cwire_sel_p sel_p 0 20f
Cwire_sel_n sel_n 0 20f

* the line, a standard load on each tap and on the reference input (its edge gate)
Xline ref_p ref_n sel_p sel_n t0_p t0_n t1_p t1_n t2_p t2_n t3_p t3_n vtn vld vbn vcc 0 delay_line
Xload0 t0_p t0_n vbn vcc 0 tap_load
Xload1 t1_p t1_n vbn vcc 0 tap_load
Xload2 t2_p t2_n vbn vcc 0 tap_load
Xload3 t3_p t3_n vbn vcc 0 tap_load
Xload_ref ref_p ref_n vbn vcc 0 tap_load

.control
set num_threads=1
set wr_singlescale
option method=trap
save v(t3_p) v(t3_n) v(ref_p) v(ref_n) v(t0_p) v(t0_n) v(sel_p) v(sel_n)
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata @TABLE@ v(t3_n)-v(t3_p) v(ref_p)-v(ref_n) v(t0_p)-v(t0_n) v(sel_p)-v(sel_n)
.endc
.end
