* SULMA model parameters: divider chain and edge gate latencies at 4 GHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/tap_load.sp
.param low={@VCC@ - 0.3} high=@VCC@ edge=25p half=12.5p period=250p

Vvcc vcc 0 @VCC@
Vvdd vdd 0 @VDD@
Xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
XMpump ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMv2i iv2i iv2i vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8

* ring tap at 4 GHz, rising crossings at k periods, for the divider chain and the ring gate
Vtap_p tap_source_p 0 PULSE({low} {high} {period - half} {edge} {edge} {period/2 - edge} {period})
Vtap_n tap_source_n 0 PULSE({high} {low} {period - half} {edge} {edge} {period/2 - edge} {period})
Rtap_p tap_source_p tap_p 250
Rtap_n tap_source_n tap_n 250
Xtap_load tap_p tap_n vbn vcc 0 tap_load

* divider chain as the core wires it, held open until 1 ns
Vopen open_source 0 PWL(0 @VDD@ 1n @VDD@ 1.025n 0)
Ropen open_source open 1k
Vopen_p open_source_p 0 PWL(0 {high} 1n {high} 1.025n {low})
Vopen_n open_source_n 0 PWL(0 {low} 1n {low} 1.025n {high})
Ropen_p open_source_p open_p 250
Ropen_n open_source_n open_n 250
Xdiv1 tap_p tap_n open_p open_n d1_p d1_n vbn vcc 0 cml_div2
Xdiv2 d1_p d1_n open_p open_n d2_p d2_n vbn vcc 0 cml_div2
Xtocount d2_n d2_p ck4 vbn 0 vcc vdd 0 cml2cmos
Xcount ck4 open 0 0 tc clr clk16 vdd 0 tspc_div4
Xtc tc vdd tc_p tc_n vbn 0 vcc vdd 0 cmos2cml
Xclr clr vdd clr_p clr_n vbn 0 vcc vdd 0 cmos2cml
XCd1_p d1_p 0 cap_cmim w=1.8u l=1.8u m=1
XCd1_n d1_n 0 cap_cmim w=1.8u l=1.8u m=1
XCd2_p d2_p 0 cap_cmim w=1.8u l=1.8u m=1
XCd2_n d2_n 0 cap_cmim w=1.8u l=1.8u m=1
XCclk16 clk16 0 cap_cmim w=1.8u l=1.8u m=1

* edge gates into their converters and the PFD: reference rising at 1.5 and 3.5 ns, always enabled; the ring
* gate on the tap, windowed from 60 ps before those edges; both cleared from 2.5 to 3 ns
Vgref_p gref_source_p 0 PWL(0 {low} {1.5n - half} {low} {1.5n + half} {high} {2.5n - half} {high} {2.5n + half} {low}
+ {3.5n - half} {low} {3.5n + half} {high})
Vgref_n gref_source_n 0 PWL(0 {high} {1.5n - half} {high} {1.5n + half} {low} {2.5n - half} {low} {2.5n + half} {high}
+ {3.5n - half} {high} {3.5n + half} {low})
Rgref_p gref_source_p gref_in_p 250
Rgref_n gref_source_n gref_in_n 250
Vwin_p win_source_p 0 PWL(0 {low} {1.5n - 60p - half} {low} {1.5n - 60p + half} {high} {1.5n + 62.5p - half} {high}
+ {1.5n + 62.5p + half} {low} {3.5n - 60p - half} {low} {3.5n - 60p + half} {high} {3.5n + 62.5p - half} {high}
+ {3.5n + 62.5p + half} {low})
Vwin_n win_source_n 0 PWL(0 {high} {1.5n - 60p - half} {high} {1.5n - 60p + half} {low} {1.5n + 62.5p - half} {low}
+ {1.5n + 62.5p + half} {high} {3.5n - 60p - half} {high} {3.5n - 60p + half} {low} {3.5n + 62.5p - half} {low}
+ {3.5n + 62.5p + half} {high})
Rwin_p win_source_p win_p 250
Rwin_n win_source_n win_n 250
Vgclr_p gclr_source_p 0 PWL(0 {high} 0.5n {high} 0.55n {low} 2.5n {low} 2.55n {high} 3n {high} 3.05n {low})
Vgclr_n gclr_source_n 0 PWL(0 {low} 0.5n {low} 0.55n {high} 2.5n {high} 2.55n {low} 3n {low} 3.05n {high})
Rgclr_p gclr_source_p gclr_p 250
Rgclr_n gclr_source_n gclr_n 250
Xgateref gref_in_p gref_in_n vcc vlow gclr_p gclr_n gref_p gref_n vbn vcc 0 edge_gate
Xgatering tap_p tap_n win_p win_n gclr_p gclr_n gring_p gring_n vbn vcc 0 edge_gate
Xtoref gref_p gref_n refpfd vbn 0 vcc vdd 0 cml2cmos
Xtoring gring_p gring_n ringpfd vbn 0 vcc vdd 0 cml2cmos
Vpfd_clear pfd_clear 0 0
Xpfd refpfd ringpfd pfd_clear up upb dn dnb early late vdd 0 pfd

.options method=trap
.control
set num_threads=1
set wr_singlescale
* The counter's dynamic nodes need the transient operating point, as in the closed-loop decks
optran 1 1 1 50p 40n 5n
save v(tap_p) v(tap_n) v(d1_p) v(d1_n) v(d2_p) v(d2_n) v(ck4) v(clk16) v(gref_in_p) v(gref_in_n) v(refpfd) v(ringpfd)
tran 1p @STOP@ 0 2p
wrdata @TABLE@ v(tap_p)-v(tap_n) v(d1_p)-v(d1_n) v(d2_p)-v(d2_n) v(ck4) v(clk16) v(gref_in_p)-v(gref_in_n) v(refpfd) v(ringpfd)
.endc
.end
