* SULMA settling run: behavioural ring and dividers, transistor gates, converters, PFD and pump
.include @HEADER@
.include @NETLIST@

Vvcc vcc 0 @VCC@
Vvdd vdd 0 @VDD@
Xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
Rv2i vdd iv2i 10k

* reference, as in the closed-loop deck, into its converter
Vref ref_source 0 PULSE(0 @VDD@ @REF_DELAY@ 50p 50p @REF_HIGH@ @REF_PERIOD@)
Rref ref_source ref 100
Vref_en ref_en 0 @VDD@
Xrefline ref ref_en ref_p ref_n vbn 0 vcc vdd 0 cmos2cml
Cwire_ref_p ref_p 0 20f
Cwire_ref_n ref_n 0 20f

* Ring phase in cycles, one integrator for each of two alternate laps. A lap starts at 0 on the
* reference edge at the mux input and runs at the free ring's frequency for the control voltage,
* from the tuning table measured at this corner; its natural edge is where it reaches 16.
Cphase_a phase_a 0 1p
Cphase_b phase_b 0 1p
Bphase_a 0 phase_a I = (time < @RESTART@ - @QUARTER@ || (v(lap_a_start) > 0.5 && v(ref_p) < v(ref_n))) ?
+ -0.5 * v(phase_a) : 1e-12 * pwl(v(vctrl), @TABLE@)
Bphase_b 0 phase_b I = (time < @RESTART@ + @REF_PERIOD@ - @QUARTER@ || (v(lap_b_start) > 0.5 && v(ref_p) < v(ref_n))) ?
+ -0.5 * v(phase_b) : 1e-12 * pwl(v(vctrl), @TABLE@)
Vlap_a_start lap_a_start 0 PULSE(0 1 {@RESTART@ - @QUARTER@} 1p 1p {2 * @QUARTER@} {2 * @REF_PERIOD@})
Vlap_b_start lap_b_start 0 PULSE(0 1 {@RESTART@ + @REF_PERIOD@ - @QUARTER@} 1p 1p {2 * @QUARTER@} {2 * @REF_PERIOD@})

* the lap compared next is the one that started on the last reference edge; laps change at the clear
Vlap_a lap_a 0 PULSE(0 1 {@RESTART@ + 2 * @QUARTER@} 1p 1p {@REF_PERIOD@ - 1p} {2 * @REF_PERIOD@})
Bphase phase 0 V = v(lap_a) > 0.5 ? v(phase_a) : v(phase_b)

* ring node at the mux ring input and the window that arms both gates, CML from 250 Ohm
Bring_p ring_p_source 0 V = @VCC@ - 0.15 + 0.15 * tanh(@SHARPNESS@ * (v(phase) - 16))
Bring_n ring_n_source 0 V = @VCC@ - 0.15 - 0.15 * tanh(@SHARPNESS@ * (v(phase) - 16))
Bwin_p win_p_source 0 V = @VCC@ - 0.15 + 0.15 * tanh(@SHARPNESS@ * (v(phase) - @WINDOW@))
Bwin_n win_n_source 0 V = @VCC@ - 0.15 - 0.15 * tanh(@SHARPNESS@ * (v(phase) - @WINDOW@))
Rring_p ring_p_source ring_p 250
Rring_n ring_n_source ring_n 250
Rwin_p win_p_source win_p 250
Rwin_n win_n_source win_n 250

* gate clear for a quarter reference period from each lap change, and held before the restart
Vclr clr 0 PULSE(0 1 {@RESTART@ + 2 * @QUARTER@} 25p 25p @QUARTER@ @REF_PERIOD@)
Bclr_p clr_p_source 0 V = @VCC@ - 0.3 + 0.3 * (time < @RESTART@ ? 1 : v(clr))
Bclr_n clr_n_source 0 V = @VCC@ - 0.3 * (time < @RESTART@ ? 1 : v(clr))
Rclr_p clr_p_source clr_p 250
Rclr_n clr_n_source clr_n 250

* both edge gates armed by the window, each into its converter
Xgateref ref_p ref_n win_p win_n clr_p clr_n gref_p gref_n vbn vcc 0 edge_gate
Xgatering ring_p ring_n win_p win_n clr_p clr_n gring_p gring_n vbn vcc 0 edge_gate
Xtoref gref_p gref_n refpfd vbn 0 vcc vdd 0 cml2cmos
Xtoring gring_p gring_n ringpfd vbn 0 vcc vdd 0 cml2cmos

* detector, pump, preset DAC and integrating capacitor; the pump is released before the restart, the PFD three and a
* half periods after it, as in the logic
Vpfd_rst pfd_rst_source 0 PWL(0 @VDD@ @RUN@ @VDD@ @RUN_END@ 0)
Vhold hold_source 0 PWL(0 @VDD@ @RELEASE@ @VDD@ @RELEASE_END@ 0)
Vpre_en pre_en_source 0 PWL(0 @VDD@ @RELEASE@ @VDD@ @RELEASE_END@ 0)
Rpfd_rst pfd_rst_source pfd_rst 1k
Rhold hold_source hold 1k
Rpre_en pre_en_source pre_en 1k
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
Vc0 c0 0 @C0@
Vc1 c1 0 @C1@
Vc2 c2 0 @C2@
Vc3 c3 0 @C3@
Vc4 c4 0 @C4@
Vc5 c5 0 @C5@
Vc6 c6 0 @C6@
Xpfd refpfd ringpfd pfd_rst up upb dn dnb early late vdd 0 pfd
Xpump up upb dn dnb hold pre_en preset c0 c1 c2 c3 c4 c5 c6 ipump vctrl vdd 0 charge_pump
Xpreset p0 p1 p2 p3 p4 preset vcc vdd 0 preset_dac
Xcap vctrl 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
optran 1 1 1 50p @SETTLE_TIME@ 5n
save v(refpfd) v(ringpfd) v(vctrl) v(ref_p) v(ref_n) v(ring_p) v(ring_n)
tran 5p @STOP@ 0 @MAX_STEP@
wrdata @NAME@.txt v(refpfd) v(ringpfd) v(vctrl) v(ref_p)-v(ref_n) v(ring_p)-v(ring_n)
.endc
.end
