* SULMA power-down: the whole core's supply power in power-down, and the bias and tails' return after it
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

* Times: the core leaves power-down early in the run, pd rises on the running core, the power is read
* over the 40 ns before pd falls, once the preset DAC has started, and the run ends 600 ns after pd falls,
* half as long again as the limit
.param pd_start=20n pd_rise=350n pd_fall=700n stop=1300n
.csparam pd_rise = {pd_rise}
.csparam pd_fall = {pd_fall}
.csparam stop = {stop}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* The reference is held low. Gated by ref_en it moves one inverter of the counter; at 250 MHz that would
* add a few uW (an estimate, not run here) and force a short time step at each of its edges.
Vref ref_source 0 0
Rref ref_source ref 100

* MODE 0's pin state, 100 ps edges through 1 kOhm: the line open with the reference gated low, the
* injection masked, the PFD reset, the pump held and vctrl on the preset DAC
Vopen open_source 0 {vdd}
Vref_en ref_en_source 0 0
Vmask mask_source 0 {vdd}
Vpfd_rst pfd_rst_source 0 {vdd}
Vhold hold_source 0 {vdd}
Vpre_en pre_en_source 0 {vdd}
Valign align_source 0 0
Vpark park_source 0 0
Ropen open_source open 1k
Rref_en ref_en_source ref_en 1k
Rmask mask_source mask 1k
Rpfd_rst pfd_rst_source pfd_rst 1k
Rhold hold_source hold 1k
Rpre_en pre_en_source pre_en 1k
Ralign align_source align 1k
Rpark park_source park 1k

* pd rising on the running core, as the logic raises it 4 cfg_clk cycles after open, and falling as the
* logic leaves MODE 0. An aid for ngspice: the core starts in power-down and leaves it at pd_start, since
* with KLU the operating point of the running core failed at ff (time step too small).
Vpd pd_source 0 pwl(0 {vdd} {pd_start} {vdd} {pd_start + 100p} 0 {pd_rise} 0 {pd_rise + 100p} {vdd}
+ {pd_fall} {vdd} {pd_fall + 100p} 0)
Rpd pd_source pd 1k

* An aid for ngspice: the edges of these sources hold the time step for 60 ns from 5 ns after each fall
* of pd, while vbn comes up through the tails' threshold and the converters' input switches close, and
* from 1 ns before pd rises, while the bias and tails go off. At 50 ps and longer steps ngspice stopped at
* each point (time step too small), and at 10 ps after the second fall at ff, so that window is at 5 ps.
Vstep_start step_start_source 0 pulse(0 1 {pd_start + 5n} 10p 10p 10p 40p 1500)
Rstep_start step_start_source 0 1k
Vstep_rise step_rise_source 0 pulse(0 1 {pd_rise - 1n} 10p 10p 10p 40p 1500)
Rstep_rise step_rise_source 0 1k
Vstep_fall step_fall_source 0 pulse(0 1 {pd_fall + 5n} 5p 5p 5p 20p 3000)
Rstep_fall step_fall_source 0 1k

* codes as calibrated at tt and 4 GHz, as in the power bench: preset about 0.63 V, band 5, pump code 89
Vp0 p0 0 {vdd}
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vp4 p4 0 {vdd}
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Vb2 b2 0 {vdd}
Vc0 c0 0 {vdd}
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 {vdd}
Vc4 c4 0 {vdd}
Vc5 c5 0 0
Vc6 c6 0 {vdd}

Xcore ref ref_en open align park pfd_rst mask hold pre_en pd p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 c4 c5 c6
+ out_p out_n clk16 missed vctrl vcc vdd 0 mdll_core
Xserializer out_p out_n vcc_serializer 0 serializer_input
Vvcc_serializer vcc_serializer 0 {vcc}
Cclk16 clk16 0 10f
Cmissed missed 0 10f

.csparam supply_cc = {vcc}
.csparam supply_dd = {vdd}

.options klu
.control
set num_threads=1
let failures = 0

* Transient operating point with the supplies ramped and pd high, at 50 ps a step as in the loop bench, but
* over 100 ns: the preset DAC goes on starting in the run. The line is open with the reference low, so
* outside the window above nothing switches and a 1 ns step resolves the bias loops; gear, since trap
* rang on the v2i's replica follower at long steps (v2i_settle).
optran 1 1 1 50p 100n 5n
option method=gear
save i(vcc) i(vdd) v(vctrl) v(xcore.xv2i.vrep) v(xcore.xv2i.vref) v(xcore.ipump) v(pd)
save v(xcore.xtoref.low_p) v(xcore.xtoref.low_n) v(xcore.xtoring.low_p) v(xcore.xtoring.low_n)
save v(xcore.xtomissed.low_p) v(xcore.xtomissed.low_n) v(xcore.xtocount.low_p) v(xcore.xtocount.low_n)
tran 1n $&stop 0 1n

* a run that stopped early has no return to time
let last_time = time[length(time) - 1]
if last_time lt stop - 1n
  echo "power_down: the transient stopped at $&last_time s"
  let failures = failures + 1
end

* the running core before pd rises, which must carry its tails
let on_from = pd_rise - 40n
meas tran cc_on avg i(vcc) from=$&on_from to=$&pd_rise
meas tran dd_on avg i(vdd) from=$&on_from to=$&pd_rise
let on_power_mw = -(cc_on * supply_cc + dd_on * supply_dd) * 1e3
echo "on_power_mw = $&on_power_mw"
if on_power_mw lt 30
  echo "power_down: the core draws $&on_power_mw mW before pd rises, so it was not running"
  let failures = failures + 1
end

* supply power over the 40 ns before pd falls, the serializer's supply left out
let read_from = pd_fall - 40n
meas tran cc_avg avg i(vcc) from=$&read_from to=$&pd_fall
meas tran dd_avg avg i(vdd) from=$&read_from to=$&pd_fall
let power_uw = -(cc_avg * supply_cc + dd_avg * supply_dd) * 1e6
echo "power_uw = $&power_uw"

* the converters' level nodes in power-down, on lv nmos drains and gates
let in_power_down = (time ge read_from) * (time le pd_fall)
let lv_level_max_v = 0
foreach converter toref toring tomissed tocount
  foreach side low_p low_n
    let level = vecmax(v(xcore.x{$converter}.{$side}) * in_power_down)
    if level gt lv_level_max_v
      let lv_level_max_v = level
    end
  end
end
echo "lv_level_max_v = $&lv_level_max_v"

* the return: the latest of the vcc current within 0.5% of its end value (the bias cell, the v2i and every
* CML tail), the v2i replica within 5 mV of its reference (the line's load, as in v2i_settle) and the pump's
* reference gate within 2 mV of its end value, each for good: the last step outside, from pd falling
let end_from = stop - 40n
let before_from = stop - 140n
let before_to = stop - 100n
meas tran cc_end avg i(vcc) from=$&end_from to=$&stop
meas tran cc_before avg i(vcc) from=$&before_from to=$&before_to
meas tran pump_end avg v(xcore.ipump) from=$&end_from to=$&stop
let off_pct = cc_avg / cc_end * 100
echo "off_pct = $&off_pct"
if off_pct gt 1
  echo "power_down: the vcc current in power-down is $&off_pct % of its value after the return"
  let failures = failures + 1
end
if abs(cc_before / cc_end - 1) gt 5m
  echo "power_down: the vcc current still moves at the end of the run"
  let failures = failures + 1
end
let after = time gt pd_fall
let cc_out = abs(i(vcc) / cc_end - 1) gt 5m
let replica_out = abs(v(xcore.xv2i.vrep) - v(xcore.xv2i.vref)) gt 5m
let pump_out = abs(v(xcore.ipump) - pump_end) gt 2m
let cc_last = time * cc_out * after
let replica_last = time * replica_out * after
let pump_last = time * pump_out * after
let cc_ns = 0
let replica_ns = 0
let pump_ns = 0
if vecmax(cc_last) gt 0
  let cc_ns = (vecmax(cc_last) - pd_fall) * 1e9
end
if vecmax(replica_last) gt 0
  let replica_ns = (vecmax(replica_last) - pd_fall) * 1e9
end
if vecmax(pump_last) gt 0
  let pump_ns = (vecmax(pump_last) - pd_fall) * 1e9
end
let replica_open_ns = (stop - pd_fall) * 1e9 - 10
if replica_ns gt replica_open_ns
  echo "power_down: the v2i replica is off its reference at the end of the run"
  let failures = failures + 1
end
let return_ns = cc_ns
if replica_ns gt return_ns
  let return_ns = replica_ns
end
if pump_ns gt return_ns
  let return_ns = pump_ns
end
echo "cc_return_ns = $&cc_ns"
echo "replica_return_ns = $&replica_ns"
echo "pump_return_ns = $&pump_ns"
echo "return_ns = $&return_ns"
echo "failures = $&failures"
.endc
.end
