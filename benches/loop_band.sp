* SULMA band search: the free ring, its v2i and bias, with standard tap loads
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/delay_line.sp
.include @ROOT@/benches/tap_load.sp

Vvcc vcc 0 @VCC@
Vvdd vdd 0 @VDD@
Xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
XMpump ipump ipump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xv2i vctrl b0 b1 b2 vtn vld iv2i 0 vcc vdd 0 v2i
Vvctrl vctrl_source 0 PWL(@VCTRL@)
Rvctrl vctrl_source vctrl 10k

* band code and control voltage step every segment, CMOS levels through 1 kOhm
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
Xline vlow vcc sel_p sel_n t0_p t0_n t1_p t1_n t2_p t2_n t3_p t3_n vtn vld vbn vcc 0 delay_line

* each tap and the reference input carry one standard load
Xload0 t0_p t0_n vbn vcc 0 tap_load
Xload1 t1_p t1_n vbn vcc 0 tap_load
Xload2 t2_p t2_n vbn vcc 0 tap_load
Xload3 t3_p t3_n vbn vcc 0 tap_load

.options method=trap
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
