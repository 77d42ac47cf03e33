* SULMA model parameters: mux reference-to-output less ring-to-output delay
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/tap_load.sp
.param low={@VCC@ - 0.3} high=@VCC@ edge=25p

Vvcc vcc 0 @VCC@
Vvdd vdd 0 @VDD@
Xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
XMpump ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* injection multiplexer: ring path with select low, reference path with select high, at band 2 and 0.6 V
Vcontrol control_source 0 0.6
Rcontrol control_source vctrl 10k
Rb0 b0 0 1k
Rb1 b1 vdd 1k
Rb2 b2 0 1k
Xv2i vctrl b0 b1 b2 vtn vld iv2i 0 vcc vdd 0 v2i
Vclock_p clock_source_p 0 PULSE({low} {high} 200p {edge} {edge} 475p 1n)
Vclock_n clock_source_n 0 PULSE({high} {low} 200p {edge} {edge} 475p 1n)
Rclock_p clock_source_p clock_p 100
Rclock_n clock_source_n clock_n 100
Vhigh high_source 0 {high}
Vlow low_source 0 {low}
Rhigh high_source static_high 100
Rlow low_source static_low 100
.subckt driven in_p in_n out_p out_n vtn vld vbn vcc vss
Xdriver in_p in_n out_p out_n vtn vld vcc vss cml_stage
Xload out_p out_n vbn vcc vss tap_load
Cwire_p out_p vss 20f
Cwire_n out_n vss 20f
.ends
.subckt next in_p in_n vtn vld vbn vcc vss
Xstage in_p in_n out_p out_n vtn vld vcc vss cml_stage
Xload_in in_p in_n vbn vcc vss tap_load
Xload_out out_p out_n vbn vcc vss tap_load
Cwire_p in_p vss 20f
Cwire_n in_n vss 20f
.ends
Xring_driver clock_p clock_n mring_p mring_n vtn vld vbn vcc 0 driven
Xring_idle static_low static_high mring_idle_p mring_idle_n vtn vld vbn vcc 0 driven
Xring_mux mring_p mring_n mring_idle_p mring_idle_n static_low static_high mring_out_p mring_out_n vtn vld vbn vcc 0 inj_mux
Xring_next mring_out_p mring_out_n vtn vld vbn vcc 0 next
Xref_driver clock_p clock_n mref_p mref_n vtn vld vbn vcc 0 driven
Xref_idle static_low static_high mref_idle_p mref_idle_n vtn vld vbn vcc 0 driven
Xref_mux mref_idle_p mref_idle_n mref_p mref_n static_high static_low mref_out_p mref_out_n vtn vld vbn vcc 0 inj_mux
Xref_next mref_out_p mref_out_n vtn vld vbn vcc 0 next

.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(mring_p) v(mring_n) v(mring_out_p) v(mring_out_n) v(mref_p) v(mref_n) v(mref_out_p) v(mref_out_n)
tran 1p @STOP@ 0 2p
wrdata @TABLE@ v(mring_p)-v(mring_n) v(mring_out_p)-v(mring_out_n) v(mref_p)-v(mref_n) v(mref_out_p)-v(mref_out_n)
.endc
.end
