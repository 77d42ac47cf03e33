* SULMA v2i: line tail current against vctrl for each band
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/bias.spice
.include ../build/netlists/v2i.spice
.include ../build/netlists/cml_stage.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
* stands in for the charge pump reference diode
xpump_load ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u

vcontrol control_source 0 0.6
rcontrol control_source vctrl 10k
vbit0 bit0_source 0 0
vbit1 bit1_source 0 0
vbit2 bit2_source 0 0
rbit0 bit0_source b0 1k
rbit1 bit1_source b1 1k
rbit2 bit2_source b2 1k
xv2i vctrl b0 b1 b2 vtn vld iv2i 0 v2i_vcc v2i_vdd 0 v2i
vsupply_vcc vcc v2i_vcc 0
vsupply_vdd vdd v2i_vdd 0

* four tails on vtn and vld, as in the line; one stage carries the current sense
vhigh high 0 {vcc}
vlow low 0 {vcc-0.3}
xstage0 high low out0_p out0_n vtn vld vcc sense cml_stage
vsense sense 0 0
xstage1 high low out1_p out1_n vtn vld vcc 0 cml_stage
xstage2 high low out2_p out2_n vtn vld vcc 0 cml_stage
xstage3 high low out3_p out3_n vtn vld vcc 0 cml_stage

* a fresh operating point at each band fails in the bias cell at ss without this hint
.nodeset v(vbn)=1.0 v(vtn)=1.0 v(vld)=1.5

.csparam supply = {vdd}

.control
set num_threads=1

foreach band 0 1 2 3 4 5 6 7
  let level = supply * ($band % 2)
  alter vbit0 dc = $&level
  let level = supply * (floor($band / 2) % 2)
  alter vbit1 dc = $&level
  let level = supply * floor($band / 4)
  alter vbit2 dc = $&level

  dc vcontrol 0.3 0.9 0.05
  let tail = i(vsense) * 1e3
  meas dc low find tail at=0.3
  meas dc middle find tail at=0.6
  meas dc high find tail at=0.9
  meas dc gate_low find v(vld) at=0.3
  meas dc gate_high find v(vld) at=0.9
  meas dc out_low find v(out0_n) at=0.9
  meas dc supply_level find v(vcc) at=0.9
  let fraction = (high - low) / (0.6 * middle)
  let swing = (supply_level - out_low) * 1e3
  echo tail_b{$band}_0p3_ma = $&low
  echo tail_b{$band}_0p6_ma = $&middle
  echo tail_b{$band}_0p9_ma = $&high
  echo gain_b{$band}_per_v = $&fraction
  echo vld_b{$band}_0p3_v = $&gate_low
  echo vld_b{$band}_0p9_v = $&gate_high
  echo swing_b{$band}_0p9_mv = $&swing
  set middle$band = "$&middle"
  destroy all
end

* v2i's own supply currents at band 3 and vctrl 0.6 V
let level = supply * 1
alter vbit0 dc = $&level
alter vbit1 dc = $&level
alter vbit2 dc = 0
alter vcontrol dc = 0.6
op
let vcc_current = i(vsupply_vcc) * 1e3
let vdd_current = i(vsupply_vdd) * 1e3
echo v2i_vcc_ma = $&vcc_current
echo v2i_vdd_ma = $&vdd_current
destroy all

* band steps at vctrl 0.6 V
let step = vector(7)
let step[0] = 100 * ($middle1 / $middle0 - 1)
let step[1] = 100 * ($middle2 / $middle1 - 1)
let step[2] = 100 * ($middle3 / $middle2 - 1)
let step[3] = 100 * ($middle4 / $middle3 - 1)
let step[4] = 100 * ($middle5 / $middle4 - 1)
let step[5] = 100 * ($middle6 / $middle5 - 1)
let step[6] = 100 * ($middle7 / $middle6 - 1)
let step_min = vecmin(step)
let step_max = vecmax(step)
echo band_step_min_pct = $&step_min
echo band_step_max_pct = $&step_max
.endc
.end
