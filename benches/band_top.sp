band_top: the whole core's free ring in band 7 at the preset DAC's top code, where calibration counts it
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
.include ../spice/mdll_core.sp
.include serializer_input.sp

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* 250 MHz reference, 50 ps edges, 100 Ohm driver
Vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rref ref_source ref 100

* The calibration's count: the line closes at 4 ns with the reference gated off and the mask set, the
* pump held on the preset DAC and the PFD in reset, so the ring runs free on the DAC's level; the controls
* come through 1 kOhm, as from the logic
Vref_en ref_en_source 0 0
Vopen open_source 0 pwl(0 {vdd} 4n {vdd} 4.2n 0)
Vmask mask_source 0 {vdd}
Vhold hold_source 0 {vdd}
Vpre_en pre_en_source 0 {vdd}
Vpfd_rst pfd_rst_source 0 {vdd}
Rref_en ref_en_source ref_en 1k
Ropen open_source open 1k
Rmask mask_source mask 1k
Rhold hold_source hold 1k
Rpre_en pre_en_source pre_en 1k
Rpfd_rst pfd_rst_source pfd_rst 1k
Valign align 0 0
Vpark park 0 0
Vpd pd 0 0

* band 7, preset code 31, and the pump code that the logic holds during calibration (0)
Vp0 p0 0 {vdd}
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
Vp3 p3 0 {vdd}
Vp4 p4 0 {vdd}
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0

Xcore ref ref_en open align park pfd_rst mask hold pre_en pd p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 c4 c5 c6
+ out_p out_n clk16 missed vctrl vcc vdd 0 mdll_core
* the serializer's input stage on the outputs, on a supply of its own
Xserializer out_p out_n vcc_load 0 serializer_input
Vvcc_load vcc_load 0 {vcc}
Cclk16 clk16 0 10f
Cmissed missed 0 10f

.options klu
.control
set num_threads=1
option method=trap

* Transient operating point with the supplies ramped, as in the power and loop benches but over 10 ns: at tt
* it stopped in the bias cell's Q3 with a 5 ns ramp, and with the controls driven without their 1 kOhm.
* It runs 1.5 us, as the preset DAC's level still falls about 30 mV/us at 600 ns after its power-up
* (8 mV above its level, 10 MHz on the ring, at ss).
optran 1 1 1 50p 1500n 10n
save v(out_p) v(out_n) v(vctrl)
tran 5p 25n 0 5p

* ring frequency over 60 periods, from 9 ns
meas tran ring_first when v(out_p)=v(out_n) rise=1 from=9n
meas tran ring_last when v(out_p)=v(out_n) rise=61 from=9n
let ring_ghz = 60 / (ring_last - ring_first) / 1e9
meas tran vctrl_v avg v(vctrl) from=9n to=25n
meas tran vctrl_start avg v(vctrl) from=9n to=11n
meas tran vctrl_end avg v(vctrl) from=23n to=25n
let vctrl_drift_mv = (vctrl_end - vctrl_start) * 1e3

* The ring is taken only on a settled vctrl: under 0.1 mV of change over the window, which leaves it
* within about 2 mV of the DAC's level with the 250 ns tail of its power-up at ss
echo "vctrl_v = $&vctrl_v"
echo "vctrl_drift_mv = $&vctrl_drift_mv"
if abs(vctrl_drift_mv) lt 0.1
  echo "ring_ghz = $&ring_ghz"
else
  echo "band_top: vctrl has not settled on the preset DAC, so no ring figure"
end
.endc
.end
