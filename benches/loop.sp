* SULMA closed loop on transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/delay_line.sp
.include @ROOT@/spice/mdll_core.sp
.include @ROOT@/benches/serializer_input.sp

Vvcc vcc 0 @VCC@
Vvdd vdd 0 @VDD@

* reference: a CMOS clock with 50 ps edges from a 100 Ohm driver
Vref ref_source 0 @REF_WAVE@
Rref ref_source ref 100

* start-up and re-phase as the logic drives them, through 1 kOhm
Vref_en ref_en_source 0 PWL(0 0 @PARK@ 0 @PARK_END@ @VDD@)
Vopen open_source 0 PWL(0 @VDD@ @CLOSE@ @VDD@ @CLOSE_END@ 0)
Vmask mask_source 0 PWL(0 @VDD@ @PARK@ @VDD@ @PARK_END@ 0)
Valign align_source 0 PWL(0 0 @ALIGN@ 0 @ALIGN_END@ @VDD@ @PARK@ @VDD@ @PARK_END@ 0)
Vpark park_source 0 PWL(0 0 @PARK@ 0 @PARK_END@ @VDD@ @UNPARK@ @VDD@ @UNPARK_END@ 0)
Vpfd_rst pfd_rst_source 0 PWL(0 @VDD@ @RUN@ @VDD@ @RUN_END@ 0)
Vhold hold_source 0 PWL(0 @VDD@ @RUN@ @VDD@ @RUN_END@ @HELD@)
Vpre_en pre_en_source 0 PWL(0 @VDD@ @PRESET_OFF@ @VDD@ @PRESET_OFF_END@ @HELD@)
Rref_en ref_en_source ref_en 1k
Ropen open_source open 1k
Rpfd_rst pfd_rst_source pfd_rst 1k
Rhold hold_source hold 1k
Rpre_en pre_en_source pre_en 1k
Rmask mask_source mask 1k
Ralign align_source align 1k
Rpark park_source park 1k

* the core stays powered: pd low
Vpd pd 0 0

* preset DAC code and static codes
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
Vb0 b0 0 @B0@
Vb1 b1 0 @B1@
Vb2 b2 0 @B2@
Vc0 c0 0 @C0@
Vc1 c1 0 @C1@
Vc2 c2 0 @C2@
Vc3 c3 0 @C3@
Vc4 c4 0 @C4@
Vc5 c5 0 @C5@
Vc6 c6 0 @C6@

Xcore ref ref_en open align park pfd_rst mask hold pre_en pd p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 c4 c5 c6
+ out_p out_n clk16 missed vctrl vcc vdd 0 mdll_core
* the serializer's input stage has a supply of its own, so the power figure is the IP's alone
Xserializer out_p out_n vcc_load 0 serializer_input
Vvcc_load vcc_load 0 @VCC@
Cclk16 clk16 0 10f
Cmissed missed 0 10f

* The preset DAC steps about 19 mV, so a run that starts near lock has vctrl trimmed by a small charge
* after the preset switch has opened and before the PFD is released.
Itrim 0 vctrl PWL(@TRIM@)

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
* The latches and the self-biased bias cell defeat gmin and source stepping, so the operating point
* comes from ngspice's transient fallback with the supplies ramped over 5 ns. It runs long enough for
* the bias, the v2i replica and the pump's replica to settle, and the bench checks that they have.
optran 1 1 1 50p @SETTLE_TIME@ 5n
save @SAVE@
tran 5p @STOP@ 0 5p
@MEASURE@
.endc
.end
