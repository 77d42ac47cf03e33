* SULMA modes: the whole core through re-phases, loss of reference and every mode change
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/delay_line.sp
.include @ROOT@/spice/mdll_core.sp
.include @ROOT@/benches/serializer_input.sp

Vvcc vcc 0 @VCC@
Vvdd vdd 0 @VDD@

* reference: a CMOS clock with 50 ps edges from a 100 Ohm driver, stopped and stuck as the scenarios ask
Vref ref_source 0 PWL(@REF@)
Rref ref_source ref 100

* controls as the logic drives them, 100 ps edges through 1 kOhm
Vref_en ref_en_source 0 PWL(@REF_EN@)
Vopen open_source 0 PWL(@OPEN@)
Vmask mask_source 0 PWL(@MASK@)
Vpfd_rst pfd_rst_source 0 PWL(@PFD_RST@)
Valign align_source 0 PWL(@ALIGN@)
Vpark park_source 0 PWL(@PARK@)
Rref_en ref_en_source ref_en 1k
Ropen open_source open 1k
Rmask mask_source mask 1k
Rpfd_rst pfd_rst_source pfd_rst 1k
Ralign align_source align 1k
Rpark park_source park 1k

* The pump stays on hold and the preset switch on, so vctrl sits at the preset DAC's level near lock
* through every scenario and the output's timing comes from the line and its select alone.
Vhold hold_source 0 @VDD@
Vpre_en pre_en_source 0 @VDD@
Rhold hold_source hold 1k
Rpre_en pre_en_source pre_en 1k

* pd stays low: the power-down scenarios leave the tails on and return at once, so that the run stays short;
* the power_down bench takes the tails off and back through the bias settle
Vpd pd 0 0
Vp0 p0_source 0 @P0@
Rp0 p0_source p0 1k
Vp1 p1_source 0 @P1@
Rp1 p1_source p1 1k
Vp2 p2_source 0 @P2@
Rp2 p2_source p2 1k
Vp3 p3_source 0 @P3@
Rp3 p3_source p3 1k
Vp4 p4_source 0 @P4@
Rp4 p4_source p4 1k

* band and pump code
Vb0 b0 0 @B0@
Vb1 b1 0 @B1@
Vb2 b2 0 @B2@
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0

Xcore ref ref_en open align park pfd_rst mask hold pre_en pd p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 c4 c5 c6
+ out_p out_n clk16 missed vctrl vcc vdd 0 mdll_core
Xserializer out_p out_n vcc_load 0 serializer_input
Vvcc_load vcc_load 0 @VCC@
Cclk16 clk16 0 10f
Cmissed missed 0 10f

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
* operating point from the transient fallback with the supplies ramped, line open, as in the loop bench
optran 1 1 1 50p @SETTLE_TIME@ 5n
save v(out_p) v(out_n) v(missed) v(xcore.sel_p) v(xcore.sel_n) v(xcore.xv2i.vrep) v(xcore.xv2i.vref) v(vctrl)
tran 5p @STOP@ 0 5p
wrdata @NAME@.txt v(out_p)-v(out_n) v(missed) v(xcore.sel_p)-v(xcore.sel_n) v(vctrl)
wrdata @NAME@_bias.txt v(xcore.xv2i.vrep) v(xcore.xv2i.vref) v(vctrl)
.endc
.end
