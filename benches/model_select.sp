* SULMA model parameters: select latency at 4 GHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/tap_load.sp
.param low={@VCC@ - 0.3} high=@VCC@ edge=25p half=12.5p period=250p

Vvcc vcc 0 @VCC@
Vvdd vdd 0 @VDD@
Xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
XMpump ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMv2i iv2i iv2i vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8

* ring tap at 4 GHz, rising crossings at k periods; the select is clocked by it crossed
Vtap_p tap_source_p 0 PULSE({low} {high} {period - half} {edge} {edge} {period/2 - edge} {period})
Vtap_n tap_source_n 0 PULSE({high} {low} {period - half} {edge} {edge} {period/2 - edge} {period})
Rtap_p tap_source_p tap_p 250
Rtap_n tap_source_n tap_n 250
Xtap_load tap_p tap_n vbn vcc 0 tap_load

* open until 1 ns
Vopen_p open_source_p 0 PWL(0 {high} 1n {high} 1.025n {low})
Vopen_n open_source_n 0 PWL(0 {low} 1n {low} 1.025n {high})
Ropen_p open_source_p open_p 250
Ropen_n open_source_n open_n 250

* select on its own stimulus: f/4 clock, terminal count through cmos2cml, reference, mask low, open until 1 ns
Vsdiv_p sdiv_source_p 0 PULSE({low} {high} {2n + 1.3 * period} {edge} {edge} {2 * period - edge} {4 * period})
Vsdiv_n sdiv_source_n 0 PULSE({high} {low} {2n + 1.3 * period} {edge} {edge} {2 * period - edge} {4 * period})
Rsdiv_p sdiv_source_p sdiv_p 250
Rsdiv_n sdiv_source_n sdiv_n 250
Vstc stc_source 0 PULSE(0 @VDD@ 3.45n 30p 30p {4 * period - 30p} {16 * period})
Rstc stc_source stc 100
Rstc_enable vdd stc_enable 1k
Xstc stc stc_enable stc_p stc_n vbn 0 vcc vdd 0 cmos2cml
Vsref_p sref_source_p 0 PWL(0 {low} 4.75n {low} 4.775n {high} 6.75n {high} 6.775n {low} 8.75n {low} 8.775n {high})
Vsref_n sref_source_n 0 PWL(0 {high} 4.75n {high} 4.775n {low} 6.75n {low} 6.775n {high} 8.75n {high} 8.775n {low})
Rsref_p sref_source_p sref_p 250
Rsref_n sref_source_n sref_n 250
Vsmask_p smask_source_p 0 {low}
Vsmask_n smask_source_n 0 {high}
Rsmask_p smask_source_p smask_p 250
Rsmask_n smask_source_n smask_n 250
* neither gate sets, so the backstop closes the select
Vgate_low gate_low 0 {low}
Vgate_high gate_high 0 {high}
Xselect tap_n tap_p sdiv_p sdiv_n stc_p stc_n sref_p sref_n smask_p smask_n open_p open_n gate_low gate_high sel_p sel_n
+ win2_p win2_n gate_low gate_high gate_low gate_high missed_p missed_n vbn vcc 0 select
.subckt follower_pair in_p in_n vbn vcc vss
XQp vcc in_p out_p vss npn13G2 Nx=1
XQn vcc in_n out_n vss npn13G2 Nx=1
XQsp out_p vbn e_p vss npn13G2 Nx=1
XQsn out_n vbn e_n vss npn13G2 Nx=1
XRp e_p vss vss rppd w=1e-6 l=9.3e-6 m=1 b=0
XRn e_n vss vss rppd w=1e-6 l=9.3e-6 m=1 b=0
Cwire_p in_p vss 10f
Cwire_n in_n vss 10f
.ends
Xsel_load sel_p sel_n vbn vcc 0 follower_pair
Xwin_load win2_p win2_n vbn vcc 0 follower_pair

.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(tap_p) v(tap_n) v(sel_p) v(sel_n)
tran 1p @STOP@ 0 2p
wrdata @TABLE@ v(tap_p)-v(tap_n) v(sel_p)-v(sel_n)
.endc
.end
