* SULMA loop core: the delay line with every block around it
.subckt mdll_core ref ref_en open align park pfd_rst mask hold pre_en pd p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 c4 c5 c6
+ out_p out_n clk16 missed vctrl vcc vdd vss
* pd holds the bias cell off, and with it vbn, ipump and iv2i
Xbias vbn vlow ipump iv2i pd vcc vdd vss bias

* reference, once into the line and once into the select; the line's input carries the same wire-load
* estimate as a tap
Xrefline ref ref_en ref_p ref_n vbn pd vcc vdd vss cmos2cml
Xrefselect ref ref_en refs_p refs_n vbn pd vcc vdd vss cmos2cml
Cwire_ref_p ref_p vss 20f
Cwire_ref_n ref_n vss 20f

* controls into the CML domain
Xtc tc vdd tc_p tc_n vbn pd vcc vdd vss cmos2cml
Xclr clr vdd clr_p clr_n vbn pd vcc vdd vss cmos2cml_static
Xmask mask vdd mask_p mask_n vbn pd vcc vdd vss cmos2cml_static
Xopen open vdd open_p open_n vbn pd vcc vdd vss cmos2cml_static
Xpark park vdd park_p park_n vbn pd vcc vdd vss cmos2cml_static

* oscillator
Xv2i vctrl b0 b1 b2 vtn vld iv2i pd vcc vdd vss v2i
Xline ref_p ref_n sel_p sel_n t0_p t0_n t1_p t1_n t2_p t2_n t3_p t3_n vtn vld vbn vcc vss delay_line

* injection window, opened by t2 rising five delays ahead of the natural edge; the request is taken on d2
* falling. Each tap carries one standard load: t0 the divider, t1 the output buffer, t2 the select and t3
* the ring gate.
Xselect t2_p t2_n d2_n d2_p tc_p tc_n refs_p refs_n mask_p mask_n open_p open_n park_p park_n sel_p
+ sel_n win_p win_n gref_p gref_n gring_p gring_n missed_p missed_n vbn vcc vss select

* edge gates, both armed by win; the ring gate sees the mux ring input, which is t3 crossed
Xgateref ref_p ref_n win_p win_n clr_p clr_n gref_p gref_n vbn vcc vss edge_gate
Xgatering t3_n t3_p win_p win_n clr_p clr_n gring_p gring_n vbn vcc vss edge_gate
Xtoref gref_p gref_n refpfd vbn pd vcc vdd vss cml2cmos
Xtoring gring_p gring_n ringpfd vbn pd vcc vdd vss cml2cmos
Xtomissed missed_p missed_n missed vbn pd vcc vdd vss cml2cmos

* divide by 16, held in reset while the line is open. It runs from t0, so that d2 falls close to a rise
* of t2, half a period from the t2 falls that close the select's retiming latch, and the counter runs on
* d2 falling too, so tc has settled about two periods before the select samples it.
Xdiv1 t0_p t0_n open_p open_n d1_p d1_n vbn vcc vss cml_div2
Xdiv2 d1_p d1_n open_p open_n d2_p d2_n vbn vcc vss cml_div2
Xtocount d2_n d2_p ck4 vbn pd vcc vdd vss cml2cmos
Xcount ck4 open ref align tc clr clk16 vdd vss tspc_div4

* detector, pump, preset DAC and integrating capacitor
Xpfd refpfd ringpfd pfd_rst up upb dn dnb early late vdd vss pfd
Xpump up upb dn dnb hold pre_en preset c0 c1 c2 c3 c4 c5 c6 ipump vctrl vdd vss charge_pump
Xpreset p0 p1 p2 p3 p4 preset vcc vdd vss preset_dac
Xcap vctrl vss cap_cmim w=36.5e-6 l=36.5e-6 m=1

* output
Xbuffer t1_p t1_n out_p out_n vbn vcc vss out_buffer
.ends
