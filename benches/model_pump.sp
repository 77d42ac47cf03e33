* SULMA model parameters: pump current at the ends of each octave and at the one-bit codes, up and down alone
.include @HEADER@
.include @NETLIST@

Vvcc vcc 0 @VCC@
Vvdd vdd 0 @VDD@
Vpump vdd_pump 0 @VDD@

* bias cell sinks the pump's 20 uA reference; the v2i reference diode loads iv2i
Xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
XMv2i iv2i iv2i vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8

* control voltage forced, its source current is the pump's output
Xpump up upb dn dnb hold pre_en preset c0 c1 c2 c3 c4 c5 c6 ipump vctrl vdd_pump 0 charge_pump
Vforce vctrl 0 @VCTRL@

* inputs through 200 Ohm, the preset through 1 kOhm
Vup up_source 0 0
Vupb upb_source 0 @VDD@
Vdn dn_source 0 0
Vdnb dnb_source 0 @VDD@
Rup up_source up 200
Rupb upb_source upb 200
Rdn dn_source dn 200
Rdnb dnb_source dnb 200
Rhold hold 0 200
Rpre_en pre_en 0 200
Rpreset preset vctrl 1k
Vc0 c0_source 0 0
Vc1 c1_source 0 0
Vc2 c2_source 0 0
Vc3 c3_source 0 0
Vc4 c4_source 0 0
Vc5 c5_source 0 0
Vc6 c6_source 0 0
Rc0 c0_source c0 200
Rc1 c1_source c1 200
Rc2 c2_source c2 200
Rc3 c3_source c3 200
Rc4 c4_source c4 200
Rc5 c5_source c5 200
Rc6 c6_source c6 200

.control
set num_threads=1
option reltol=1e-5
@STEPS@
.endc
.end
