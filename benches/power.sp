power: supply power of each block of the loop core with the ring at 4 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/bias.spice
.include ../build/netlists/preset_dac.spice
.include ../build/netlists/cmos2cml.spice
.include ../build/netlists/cmos2cml_static.spice
.include ../build/netlists/cml_stage.spice
.include ../build/netlists/inj_mux.spice
.include ../build/netlists/select.spice
.include ../build/netlists/edge_gate.spice
.include ../build/netlists/cml_div2.spice
.include ../build/netlists/cml2cmos.spice
.include ../build/netlists/tspc_div4.spice
.include ../build/netlists/pfd.spice
.include ../build/netlists/charge_pump.spice
.include ../build/netlists/v2i.spice
.include ../build/netlists/out_buffer.spice
.include ../spice/delay_line.sp
.include serializer_input.sp

* Band and preset that put the free ring at 4.0 GHz at tt; the ring_ghz row checks them
.param band_bit0=1 band_bit1=0 band_bit2=1

* The core is wired exactly as spice/mdll_core.sp, but every block has supplies of its own so that
* their currents can be read apart. This list must follow mdll_core.sp.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias and v2i
vcc_bias vcc_bias 0 {vcc}
vdd_bias vdd_bias 0 {vdd}
Xbias vbn vlow ipump iv2i 0 vcc_bias vdd_bias 0 bias
vcc_v2i vcc_v2i 0 {vcc}
vdd_v2i vdd_v2i 0 {vdd}
Xv2i vctrl b0 b1 b2 vtn vld iv2i 0 vcc_v2i vdd_v2i 0 v2i

* reference and control converters
vcc_refline vcc_refline 0 {vcc}
vdd_refline vdd_refline 0 {vdd}
vcc_refselect vcc_refselect 0 {vcc}
vdd_refselect vdd_refselect 0 {vdd}
vcc_tc vcc_tc 0 {vcc}
vdd_tc vdd_tc 0 {vdd}
Xrefline ref ref_en ref_p ref_n vbn 0 vcc_refline vdd_refline 0 cmos2cml
Xrefselect ref ref_en refs_p refs_n vbn 0 vcc_refselect vdd_refselect 0 cmos2cml
Cwire_ref_p ref_p 0 20f
Cwire_ref_n ref_n 0 20f
Xtc tc vdd tc_p tc_n vbn 0 vcc_tc vdd_tc 0 cmos2cml
vcc_slow vcc_slow 0 {vcc}
vdd_slow vdd_slow 0 {vdd}
Xclr clr vdd clr_p clr_n vbn 0 vcc_slow vdd_slow 0 cmos2cml_static
Xmask mask vdd mask_p mask_n vbn 0 vcc_slow vdd_slow 0 cmos2cml_static
Xopen open vdd open_p open_n vbn 0 vcc_slow vdd_slow 0 cmos2cml_static
Xpark park vdd park_p park_n vbn 0 vcc_slow vdd_slow 0 cmos2cml_static

* line
vcc_line vcc_line 0 {vcc}
Xline ref_p ref_n sel_p sel_n t0_p t0_n t1_p t1_n t2_p t2_n t3_p t3_n vtn vld vbn vcc_line 0 delay_line

* select and edge gates
vcc_select vcc_select 0 {vcc}
Xselect t2_p t2_n d2_n d2_p tc_p tc_n refs_p refs_n mask_p mask_n open_p open_n park_p park_n sel_p sel_n
+ win_p win_n gref_p gref_n gring_p gring_n missed_p missed_n vbn vcc_select 0 select
vcc_gates vcc_gates 0 {vcc}
Xgateref ref_p ref_n win_p win_n clr_p clr_n gref_p gref_n vbn vcc_gates 0 edge_gate
Xgatering t3_n t3_p win_p win_n clr_p clr_n gring_p gring_n vbn vcc_gates 0 edge_gate

* converters to CMOS
vcc_tocmos vcc_tocmos 0 {vcc}
vdd_tocmos vdd_tocmos 0 {vdd}
Xtoref gref_p gref_n refpfd vbn 0 vcc_tocmos vdd_tocmos 0 cml2cmos
Xtoring gring_p gring_n ringpfd vbn 0 vcc_tocmos vdd_tocmos 0 cml2cmos
Xtocount d2_n d2_p ck4 vbn 0 vcc_tocmos vdd_tocmos 0 cml2cmos
Xtomissed missed_p missed_n missed vbn 0 vcc_tocmos vdd_tocmos 0 cml2cmos

* dividers and counter
vcc_dividers vcc_dividers 0 {vcc}
Xdiv1 t0_p t0_n open_p open_n d1_p d1_n vbn vcc_dividers 0 cml_div2
Xdiv2 d1_p d1_n open_p open_n d2_p d2_n vbn vcc_dividers 0 cml_div2
vdd_counter vdd_counter 0 {vdd}
Xcount ck4 open ref 0 tc clr clk16 vdd_counter 0 tspc_div4

* detector, pump and capacitor
vdd_pfd vdd_pfd 0 {vdd}
Xpfd refpfd ringpfd pfd_rst up upb dn dnb early late vdd_pfd 0 pfd
vdd_pump vdd_pump 0 {vdd}
Xpump up upb dn dnb hold pre_en preset c0 c1 c2 c3 c4 c5 c6 ipump vctrl vdd_pump 0 charge_pump
vcc_preset vcc_preset 0 {vcc}
vdd_preset vdd_preset 0 {vdd}
Xpreset p0 p1 p2 p3 p4 preset vcc_preset vdd_preset 0 preset_dac
Xcap vctrl 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* output buffer into the serializer, whose supply is not the IP's
vcc_buffer vcc_buffer 0 {vcc}
Xbuffer t1_p t1_n out_p out_n vbn vcc_buffer 0 out_buffer
vcc_serializer vcc_serializer 0 {vcc}
Xserializer out_p out_n vcc_serializer 0 serializer_input
Cclk16 clk16 0 10f

* 250 MHz reference, 50 ps edges, 100 Ohm driver
Vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rref ref_source ref 100

* The line opens with the reference gated low and closes at 4 ns, as the loop bench restarts it.
* The mask stays set, so the ring runs free at its preset frequency while the select, the gates,
* the dividers, the PFD and the pump all run.
Vref_en ref_en_source 0 pwl(0 0 4n 0 4.2n {vdd})
Vopen open_source 0 pwl(0 {vdd} 4n {vdd} 4.2n 0)
Vpfd_rst pfd_rst_source 0 pwl(0 {vdd} 7n {vdd} 7.2n 0)
Vhold hold_source 0 {vdd}
Vpre_en pre_en_source 0 {vdd}
Vmask mask_source 0 {vdd}
Rref_en ref_en_source ref_en 1k
Ropen open_source open 1k
Rpfd_rst pfd_rst_source pfd_rst 1k
Rhold hold_source hold 1k
Rpre_en pre_en_source pre_en 1k
Rmask mask_source mask 1k
Vpark park_source 0 0
Rpark park_source park 1k

* preset code (about 0.59 V), band and the pump code that the loop bench picks at tt and 250 MHz
Vp0 p0 0 {vdd}
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
Vp3 p3 0 {vdd}
Vp4 p4 0 0
Vb0 b0 0 {vdd * band_bit0}
Vb1 b1 0 {vdd * band_bit1}
Vb2 b2 0 {vdd * band_bit2}
Vc0 c0 0 {vdd}
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 {vdd}
Vc4 c4 0 {vdd}
Vc5 c5 0 0
Vc6 c6 0 {vdd}

.csparam supply_cc = {vcc}
.csparam supply_dd = {vdd}

.options klu
.control
set num_threads=1
option method=trap

* Transient operating point with the supplies ramped, as in the loop bench
optran 1 1 1 50p 600n 5n
tran 5p 25n 0 5p

* ring frequency over 60 periods of the window
meas tran ring_first when v(out_p)=v(out_n) rise=1 from=9n
meas tran ring_last when v(out_p)=v(out_n) rise=61 from=9n
let ring_ghz = 60 / (ring_last - ring_first) / 1e9

* supply currents over four reference periods
meas tran line_i avg i(vcc_line) from=9n to=25n
meas tran refline_cc avg i(vcc_refline) from=9n to=25n
meas tran refline_dd avg i(vdd_refline) from=9n to=25n
meas tran refselect_cc avg i(vcc_refselect) from=9n to=25n
meas tran refselect_dd avg i(vdd_refselect) from=9n to=25n
meas tran tc_cc avg i(vcc_tc) from=9n to=25n
meas tran tc_dd avg i(vdd_tc) from=9n to=25n
meas tran slow_cc avg i(vcc_slow) from=9n to=25n
meas tran slow_dd avg i(vdd_slow) from=9n to=25n
meas tran select_i avg i(vcc_select) from=9n to=25n
meas tran gates_i avg i(vcc_gates) from=9n to=25n
meas tran tocmos_cc avg i(vcc_tocmos) from=9n to=25n
meas tran tocmos_dd avg i(vdd_tocmos) from=9n to=25n
meas tran dividers_i avg i(vcc_dividers) from=9n to=25n
meas tran counter_i avg i(vdd_counter) from=9n to=25n
meas tran pfd_i avg i(vdd_pfd) from=9n to=25n
meas tran pump_i avg i(vdd_pump) from=9n to=25n
meas tran buffer_i avg i(vcc_buffer) from=9n to=25n
meas tran v2i_cc avg i(vcc_v2i) from=9n to=25n
meas tran v2i_dd avg i(vdd_v2i) from=9n to=25n
meas tran bias_cc avg i(vcc_bias) from=9n to=25n
meas tran bias_dd avg i(vdd_bias) from=9n to=25n
meas tran preset_cc avg i(vcc_preset) from=9n to=25n
meas tran preset_dd avg i(vdd_preset) from=9n to=25n

* sources deliver negative current
let cc = -supply_cc * 1e3
let dd = -supply_dd * 1e3
let line_mw = cc * line_i
let refline_mw = cc * refline_cc + dd * refline_dd
let refselect_mw = cc * refselect_cc + dd * refselect_dd
let tc_mw = cc * tc_cc + dd * tc_dd
let slow_mw = cc * slow_cc + dd * slow_dd
let cmos2cml_mw = refline_mw + refselect_mw + tc_mw + slow_mw
let select_mw = cc * select_i
let gates_mw = cc * gates_i
let cml2cmos_mw = cc * tocmos_cc + dd * tocmos_dd
let dividers_mw = cc * dividers_i
let counter_mw = dd * counter_i
let pfd_mw = dd * pfd_i
let pump_mw = dd * pump_i
let buffer_mw = cc * buffer_i
let v2i_mw = cc * v2i_cc + dd * v2i_dd
let bias_mw = cc * bias_cc + dd * bias_dd
let preset_mw = cc * preset_cc + dd * preset_dd
let cml_mw = line_mw + cmos2cml_mw + select_mw + gates_mw + cml2cmos_mw + dividers_mw + buffer_mw
let total_mw = cml_mw + counter_mw + pfd_mw + pump_mw + v2i_mw + bias_mw + preset_mw

echo "ring_ghz = $&ring_ghz"
echo "line_mw = $&line_mw"
echo "refline_mw = $&refline_mw"
echo "refselect_mw = $&refselect_mw"
echo "tc_mw = $&tc_mw"
echo "slow_mw = $&slow_mw"
echo "cmos2cml_mw = $&cmos2cml_mw"
echo "select_mw = $&select_mw"
echo "gates_mw = $&gates_mw"
echo "dividers_mw = $&dividers_mw"
echo "cml2cmos_mw = $&cml2cmos_mw"
echo "buffer_mw = $&buffer_mw"
echo "v2i_mw = $&v2i_mw"
echo "bias_mw = $&bias_mw"
echo "pump_mw = $&pump_mw"
echo "preset_mw = $&preset_mw"
echo "pfd_mw = $&pfd_mw"
echo "counter_mw = $&counter_mw"
echo "total_mw = $&total_mw"
.endc
.end
