* SULMA injection offset: mux, edge gates, converters, PFD and pump with the kit's mismatch
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/tap_load.sp

Vvcc vcc 0 @VCC@
Vvdd vdd 0 @VDD@

* bias, with the rest of the core's tails on vbn (about 112 units)
Xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
Xtails1 vcc vbn tails_e1 0 npn13G2 Nx=10
Xtails1_r tails_e1 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
Xtails2 vcc vbn tails_e2 0 npn13G2 Nx=10
Xtails2_r tails_e2 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
Xtails3 vcc vbn tails_e3 0 npn13G2 Nx=10
Xtails3_r tails_e3 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
Xtails4 vcc vbn tails_e4 0 npn13G2 Nx=10
Xtails4_r tails_e4 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
Xtails5 vcc vbn tails_e5 0 npn13G2 Nx=10
Xtails5_r tails_e5 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
Xtails6 vcc vbn tails_e6 0 npn13G2 Nx=10
Xtails6_r tails_e6 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
Xtails7 vcc vbn tails_e7 0 npn13G2 Nx=10
Xtails7_r tails_e7 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
Xtails8 vcc vbn tails_e8 0 npn13G2 Nx=10
Xtails8_r tails_e8 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
Xtails9 vcc vbn tails_e9 0 npn13G2 Nx=10
Xtails9_r tails_e9 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
Xtails10 vcc vbn tails_e10 0 npn13G2 Nx=10
Xtails10_r tails_e10 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
Xtails11 vcc vbn tails_e11 0 npn13G2 Nx=10
Xtails11_r tails_e11 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
Xtails12 vcc vbn tails_e12 0 npn13G2 Nx=2
Xtails12_r tails_e12 0 0 rppd w=1e-6 l=9.3e-6 m=2 b=0

* control voltage: the pump's node with its capacitor and the v2i, held on average through 10 kOhm
Vforce force 0 @VCTRL@
Rforce force vctrl 10k
Xcap vctrl 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
Vsense pump_out vctrl 0
Xv2i vctrl b0 b1 b2 vtn vld iv2i 0 vcc vdd 0 v2i
Vb0 b0 0 @B0@
Vb1 b1 0 @B1@
Vb2 b2 0 @B2@

* mux data inputs from ideal CML edges through a stage's output resistance, each node with its wire
Vring_p ring_source_p 0 PWL(@RING_P@)
Vring_n ring_source_n 0 PWL(@RING_N@)
Rring_p ring_source_p ring_p @SOURCE_R@
Rring_n ring_source_n ring_n @SOURCE_R@
Cwire_ring_p ring_p 0 20f
Cwire_ring_n ring_n 0 20f
Vref_p ref_source_p 0 PWL(@REF_P@)
Vref_n ref_source_n 0 PWL(@REF_N@)
Rref_p ref_source_p ref_p @SOURCE_R@
Rref_n ref_source_n ref_n @SOURCE_R@
Cwire_ref_p ref_p 0 20f
Cwire_ref_n ref_n 0 20f

* mux select, and one window that arms both gates until their clear
Vsel_p sel_source_p 0 PWL(@SEL_P@)
Vsel_n sel_source_n 0 PWL(@SEL_N@)
Rsel_p sel_source_p sel_p @SOURCE_R@
Rsel_n sel_source_n sel_n @SOURCE_R@
Vwin_p win_source_p 0 PWL(@WIN_P@)
Vwin_n win_source_n 0 PWL(@WIN_N@)
Rwin_p win_source_p win_p @SOURCE_R@
Rwin_n win_source_n win_n @SOURCE_R@
Vclr_p clr_source_p 0 PWL(@CLR_P@)
Vclr_n clr_source_n 0 PWL(@CLR_N@)
Rclr_p clr_source_p clr_p @SOURCE_R@
Rclr_n clr_source_n clr_n @SOURCE_R@

* mux into the first stage, with the select's and the divider's clock inputs on its output
Xmux ring_p ring_n ref_p ref_n sel_p sel_n out_p out_n vtn vld vbn vcc 0 inj_mux
Xstage out_p out_n stage_p stage_n vtn vld vcc 0 cml_stage
Xselect_load out_p out_n vbn vcc 0 tap_load
Xdivider_load out_p out_n vbn vcc 0 tap_load
Xstage_load stage_p stage_n vbn vcc 0 tap_load
Cwire_out_p out_p 0 20f
Cwire_out_n out_n 0 20f
Cwire_stage_p stage_p 0 20f
Cwire_stage_n stage_n 0 20f

* edge gates on the mux data inputs, converters, detector and pump as the core wires them
Xgateref ref_p ref_n win_p win_n clr_p clr_n gref_p gref_n vbn vcc 0 edge_gate
Xgatering ring_p ring_n win_p win_n clr_p clr_n gring_p gring_n vbn vcc 0 edge_gate
Xtoref gref_p gref_n refpfd vbn 0 vcc vdd 0 cml2cmos
Xtoring gring_p gring_n ringpfd vbn 0 vcc vdd 0 cml2cmos
Vpfd_rst pfd_rst_source 0 PWL(0 @VDD@ @RUN@ @VDD@ @RUN_END@ 0)
Rpfd_rst pfd_rst_source pfd_rst 1k
Xpfd refpfd ringpfd pfd_rst up upb dn dnb early late vdd 0 pfd
Xearly early 0 cap_cmim w=2e-6 l=2e-6 m=1
Xlate late 0 cap_cmim w=2e-6 l=2e-6 m=1
Xpump up upb dn dnb hold pre_en preset c0 c1 c2 c3 c4 c5 c6 ipump pump_out vdd 0 charge_pump
Rhold hold 0 1k
Rpre_en pre_en 0 1k
Rpreset preset force 10k
Vc0 c0 0 @C0@
Vc1 c1 0 @C1@
Vc2 c2 0 @C2@
Vc3 c3 0 @C3@
Vc4 c4 0 @C4@
Vc5 c5 0 @C5@
Vc6 c6 0 @C6@

.control
set num_threads=1
set wr_singlescale
option method=trap
save v(ring_p) v(ring_n) v(ref_p) v(ref_n) v(out_p) v(out_n) i(vsense) v(refpfd) v(ringpfd)
foreach tenths @CONTROLS@
  let control = $tenths / 10
  alter vforce dc = $&control
  tran @STEP@ @STOP@ 0 @MAX_STEP@
  wrdata @TABLE@_{$tenths}.txt v(ring_p)-v(ring_n) v(ref_p)-v(ref_n) v(out_p)-v(out_n) i(vsense) v(refpfd) v(ringpfd)
  destroy all
end
.endc
.end
