* SULMA v2i settling: replica loop and bias from power-up, after vctrl steps and after a band change
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/bias.spice
.include ../build/netlists/v2i.spice
.include ../build/netlists/cml_stage.spice
.include ../build/netlists/inj_mux.spice
.include ../spice/delay_line.sp

* standard tap load
.subckt tap_load in_p in_n vbn vcc vss
xfollower_p vcc in_p out_p vss npn13G2 Nx=1
xfollower_n vcc in_n out_n vss npn13G2 Nx=1
xsink_p out_p vbn emitter_p vss npn13G2 Nx=3
xsink_n out_n vbn emitter_n vss npn13G2 Nx=3
xr_p emitter_p vss vss rppd w=1e-6 l=9.3e-6 m=3 b=0
xr_n emitter_n vss vss rppd w=1e-6 l=9.3e-6 m=3 b=0
.ends tap_load

* case settings, changed for each run
.param band_start=3 band_end=3 band_time=1u
.param control_start=0.6 control_end=0.6 control_time=1u control_edge=50p
.param bit0_start={band_start % 2} bit1_start={floor(band_start / 2) % 2} bit2_start={floor(band_start / 4)}
.param bit0_end={band_end % 2} bit1_end={floor(band_end / 2) % 2} bit2_end={floor(band_end / 4)}

* supplies ramp over 5 ns; bias and v2i have their own so that their power can be read
vcc_cells vcc_cells 0 pwl(0 0 5n {vcc})
vdd_cells vdd_cells 0 pwl(0 0 5n {vdd})
vcc vcc 0 pwl(0 0 5n {vcc})
vdd vdd 0 pwl(0 0 5n {vdd})
xbias vbn vlow ipump iv2i 0 vcc_cells vdd_cells 0 bias
xv2i vctrl b0 b1 b2 vtn vld iv2i 0 vcc_cells vdd_cells 0 v2i
* stands in for the charge pump reference diode
xpump_load ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u

* vctrl on the loop capacitor, driven through 100 Ohm
vcontrol control_source 0 pwl(0 0 5n {control_start} {control_time} {control_start}
+ {control_time + control_edge} {control_end})
rcontrol control_source vctrl 100
ccontrol vctrl 0 2p

* band code through 1 kOhm with 50 ps edges
vbit0 bit0_source 0 pwl(0 0 5n {vdd * bit0_start} {band_time} {vdd * bit0_start} {band_time + 50p} {vdd * bit0_end})
vbit1 bit1_source 0 pwl(0 0 5n {vdd * bit1_start} {band_time} {vdd * bit1_start} {band_time + 50p} {vdd * bit1_end})
vbit2 bit2_source 0 pwl(0 0 5n {vdd * bit2_start} {band_time} {vdd * bit2_start} {band_time + 50p} {vdd * bit2_end})
rbit0 bit0_source b0 1k
rbit1 bit1_source b1 1k
rbit2 bit2_source b2 1k

* the line with its tap loads, held static on the reference path
vref_p ref_p_source 0 pwl(0 0 5n {vcc - 0.3})
vref_n ref_n_source 0 pwl(0 0 5n {vcc})
vsel_p sel_p_source 0 pwl(0 0 5n {vcc})
vsel_n sel_n_source 0 pwl(0 0 5n {vcc - 0.3})
rref_p ref_p_source ref_p 100
rref_n ref_n_source ref_n 100
rsel_p sel_p_source sel_p 100
rsel_n sel_n_source sel_n 100
xline ref_p ref_n sel_p sel_n t0_p t0_n t1_p t1_n t2_p t2_n t3_p t3_n vtn vld vbn vcc 0 delay_line
xload0 t0_p t0_n vbn vcc 0 tap_load
xload1 t1_p t1_n vbn vcc 0 tap_load
xload2 t2_p t2_n vbn vcc 0 tap_load
xload3 t3_p t3_n vbn vcc 0 tap_load

.options klu
.control
set num_threads=1
* the small-step cases resolve vld to well under 0.1 mV
option reltol=1e-5
let worst_powerup = 0
let worst_power = 0
let worst_error = 0
let worst_step = 0
let worst_overshoot = 0
let worst_band = 0
let worst_control = 0
let failures = 0

* Each case is a band, a vctrl level and an event at 250 ns: 1 a 10 mV vctrl step up, 2 the same step
* down, 3 a change to the band in the last column, 4 a vctrl step to the level in the last column over
* 10 ns, about as fast as the pump can slew it.
compose case_band values 3 0 7 3 0 7 7 0
compose case_level values 0.6 0.3 0.9 0.6 0.6 0.6 0.3 0.9
compose case_event values 1 1 2 2 3 3 4 4
compose case_target values 0 0 0 0 7 0 0.9 0.3
let index = 0
while index < length(case_band)
  let band = case_band[index]
  let level = case_level[index]
  let event = case_event[index]
  let target = case_target[index]
  let next_band = band
  let next_level = level
  let edge = 50p
  if event = 1
    let next_level = level + 0.01
  end
  if event = 2
    let next_level = level - 0.01
  end
  if event = 3
    let next_band = target
  end
  if event = 4
    let next_level = target
    let edge = 10n
  end
  alterparam band_start = $&band
  alterparam band_end = $&next_band
  alterparam band_time = 250n
  alterparam control_start = $&level
  alterparam control_end = $&next_level
  alterparam control_time = 250n
  alterparam control_edge = $&edge
  reset
  * at most 50 ps a step: with 100 ps, trap rang on the replica follower while it was off in the
  * start-up slew, and ngspice stopped there at ff in band 7
  tran 50p 300n 0 50p
  set name = case{$&index}
  let error = abs(v(xv2i.vrep) - v(xv2i.vref))

  * bias and v2i supply power at the end of the settled stretch
  let cells_power = -(i(vcc_cells) * v(vcc_cells) + i(vdd_cells) * v(vdd_cells))
  meas tran cells_power_avg avg cells_power from=240n to=245n
  let power_mw = cells_power_avg * 1e3
  echo {$name}_power_mw = $&power_mw
  set result_power = "$&power_mw"

  * power-up: last time |vrep - vref| leaves 5 mV before 245 ns
  let settle_time = -1
  meas tran settle_time when error=5m cross=last to=245n
  meas tran error_end find error at=245n
  let powerup_ns = settle_time * 1e9
  if settle_time < 0 | error_end > 5m
    let powerup_ns = 1000
    let failures = failures + 1
  end
  let error_mv = error_end * 1e3
  echo {$name}_powerup_ns = $&powerup_ns
  echo {$name}_vrep_error_mv = $&error_mv
  set result_powerup = "$&powerup_ns"
  set result_error = "$&error_mv"
  set result_step = 0
  set result_overshoot = 0
  set result_recover = 0

  * small step: vld to within 5% of its own step, and its overshoot
  if event < 3
    meas tran gate_before find v(vld) at=250n
    meas tran gate_after find v(vld) at=298n
    let gate_step = gate_after - gate_before
    let deviation = abs(v(vld) - gate_after)
    let band_edge = 0.05 * abs(gate_step)
    let step_time = -1
    meas tran step_time when deviation=$&band_edge cross=last from=250n to=298n
    let beyond = (v(vld) - gate_after) * gate_step / abs(gate_step)
    meas tran beyond_max max beyond from=250n to=298n
    let step_ns = (step_time - 250e-9) * 1e9
    let overshoot_pct = 100 * beyond_max / abs(gate_step)
    if step_time < 0 | abs(gate_step) < 0.1m
      let step_ns = 1000
      let failures = failures + 1
    end
    let gate_step_mv = gate_step * 1e3
    echo {$name}_vld_step_mv = $&gate_step_mv
    echo {$name}_step_ns = $&step_ns
    echo {$name}_overshoot_pct = $&overshoot_pct
    set result_step = "$&step_ns"
    set result_overshoot = "$&overshoot_pct"
  end

  * band change or large vctrl step: vrep back within 5 mV of vref
  if event > 2
    meas tran error_peak max error from=250n to=298n
    meas tran error_final find error at=298n
    * a case whose error never leaves 5 mV has nothing to cross, so it counts as settled at once
    let recover_ns = 0
    let recover_time = 0
    if error_peak >= 5m
      let recover_time = -1
      meas tran recover_time when error=5m cross=last from=250n to=298n
      let recover_ns = (recover_time - 250e-9) * 1e9
    end
    if recover_time < 0 | error_final > 5m
      let recover_ns = 1000
      let failures = failures + 1
    end
    echo {$name}_recover_ns = $&recover_ns
    set result_recover = "$&recover_ns"
  end
  set result_failures = "$&failures"

  setplot const
  destroy all
  let failures = $result_failures
  let worst_powerup = max(worst_powerup, $result_powerup)
  let worst_power = max(worst_power, $result_power)
  let worst_error = max(worst_error, $result_error)
  let worst_step = max(worst_step, $result_step)
  let worst_overshoot = max(worst_overshoot, $result_overshoot)
  if event = 3
    let worst_band = max(worst_band, $result_recover)
  end
  if event = 4
    let worst_control = max(worst_control, $result_recover)
  end
  let index = index + 1
end

echo powerup_ns = $&worst_powerup
echo vrep_error_mv = $&worst_error
echo step_ns = $&worst_step
echo overshoot_pct = $&worst_overshoot
echo band_ns = $&worst_band
echo swing_ns = $&worst_control
echo power_mw = $&worst_power
echo failures = $&failures
.endc
.end
