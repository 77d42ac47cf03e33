* net charge of the pfd and charge pump against phase offset near lock
.param low={vcc-0.3}
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/netlists/cml2cmos.spice
.include ../build/netlists/pfd.spice
.include ../build/netlists/charge_pump.spice
.include ../build/netlists/bias.spice

vsupply vdd 0 {vdd}
vcc_bench vcc 0 {vcc}
vforce force 0 0.6

* edge-gate outputs: level-1 CML, 30 ps edges, 2 ns pulses every 4 ns, 250 Ohm into each converter
* cycles 0 and 1 under clear, cycle 2 whole, then from cycle 3 one ring offset per cycle
* (ps, ring late is positive): 0 2 -2 5 -5 10 -10 20 -20 50 -50 0
vref_p ref_src_p 0 pwl(0 {low}
+ 1n {low} 1.03n {vcc} 3n {vcc} 3.03n {low}
+ 5n {low} 5.03n {vcc} 7n {vcc} 7.03n {low}
+ 9n {low} 9.03n {vcc} 11n {vcc} 11.03n {low}
+ 13n {low} 13.03n {vcc} 15n {vcc} 15.03n {low}
+ 17n {low} 17.03n {vcc} 19n {vcc} 19.03n {low}
+ 21n {low} 21.03n {vcc} 23n {vcc} 23.03n {low}
+ 25n {low} 25.03n {vcc} 27n {vcc} 27.03n {low}
+ 29n {low} 29.03n {vcc} 31n {vcc} 31.03n {low}
+ 33n {low} 33.03n {vcc} 35n {vcc} 35.03n {low}
+ 37n {low} 37.03n {vcc} 39n {vcc} 39.03n {low}
+ 41n {low} 41.03n {vcc} 43n {vcc} 43.03n {low}
+ 45n {low} 45.03n {vcc} 47n {vcc} 47.03n {low}
+ 49n {low} 49.03n {vcc} 51n {vcc} 51.03n {low}
+ 53n {low} 53.03n {vcc} 55n {vcc} 55.03n {low}
+ 57n {low} 57.03n {vcc} 59n {vcc} 59.03n {low})
vref_n ref_src_n 0 pwl(0 {vcc}
+ 1n {vcc} 1.03n {low} 3n {low} 3.03n {vcc}
+ 5n {vcc} 5.03n {low} 7n {low} 7.03n {vcc}
+ 9n {vcc} 9.03n {low} 11n {low} 11.03n {vcc}
+ 13n {vcc} 13.03n {low} 15n {low} 15.03n {vcc}
+ 17n {vcc} 17.03n {low} 19n {low} 19.03n {vcc}
+ 21n {vcc} 21.03n {low} 23n {low} 23.03n {vcc}
+ 25n {vcc} 25.03n {low} 27n {low} 27.03n {vcc}
+ 29n {vcc} 29.03n {low} 31n {low} 31.03n {vcc}
+ 33n {vcc} 33.03n {low} 35n {low} 35.03n {vcc}
+ 37n {vcc} 37.03n {low} 39n {low} 39.03n {vcc}
+ 41n {vcc} 41.03n {low} 43n {low} 43.03n {vcc}
+ 45n {vcc} 45.03n {low} 47n {low} 47.03n {vcc}
+ 49n {vcc} 49.03n {low} 51n {low} 51.03n {vcc}
+ 53n {vcc} 53.03n {low} 55n {low} 55.03n {vcc}
+ 57n {vcc} 57.03n {low} 59n {low} 59.03n {vcc})
vring_p ring_src_p 0 pwl(0 {low}
+ 1n {low} 1.03n {vcc} 3n {vcc} 3.03n {low}
+ 5n {low} 5.03n {vcc} 7n {vcc} 7.03n {low}
+ 9n {low} 9.03n {vcc} 11n {vcc} 11.03n {low}
+ 13n {low} 13.03n {vcc} 15n {vcc} 15.03n {low}
+ 17.002n {low} 17.032n {vcc} 19.002n {vcc} 19.032n {low}
+ 20.998n {low} 21.028n {vcc} 22.998n {vcc} 23.028n {low}
+ 25.005n {low} 25.035n {vcc} 27.005n {vcc} 27.035n {low}
+ 28.995n {low} 29.025n {vcc} 30.995n {vcc} 31.025n {low}
+ 33.01n {low} 33.04n {vcc} 35.01n {vcc} 35.04n {low}
+ 36.99n {low} 37.02n {vcc} 38.99n {vcc} 39.02n {low}
+ 41.02n {low} 41.05n {vcc} 43.02n {vcc} 43.05n {low}
+ 44.98n {low} 45.01n {vcc} 46.98n {vcc} 47.01n {low}
+ 49.05n {low} 49.08n {vcc} 51.05n {vcc} 51.08n {low}
+ 52.95n {low} 52.98n {vcc} 54.95n {vcc} 54.98n {low}
+ 57n {low} 57.03n {vcc} 59n {vcc} 59.03n {low})
vring_n ring_src_n 0 pwl(0 {vcc}
+ 1n {vcc} 1.03n {low} 3n {low} 3.03n {vcc}
+ 5n {vcc} 5.03n {low} 7n {low} 7.03n {vcc}
+ 9n {vcc} 9.03n {low} 11n {low} 11.03n {vcc}
+ 13n {vcc} 13.03n {low} 15n {low} 15.03n {vcc}
+ 17.002n {vcc} 17.032n {low} 19.002n {low} 19.032n {vcc}
+ 20.998n {vcc} 21.028n {low} 22.998n {low} 23.028n {vcc}
+ 25.005n {vcc} 25.035n {low} 27.005n {low} 27.035n {vcc}
+ 28.995n {vcc} 29.025n {low} 30.995n {low} 31.025n {vcc}
+ 33.01n {vcc} 33.04n {low} 35.01n {low} 35.04n {vcc}
+ 36.99n {vcc} 37.02n {low} 38.99n {low} 39.02n {vcc}
+ 41.02n {vcc} 41.05n {low} 43.02n {low} 43.05n {vcc}
+ 44.98n {vcc} 45.01n {low} 46.98n {low} 47.01n {vcc}
+ 49.05n {vcc} 49.08n {low} 51.05n {low} 51.08n {vcc}
+ 52.95n {vcc} 52.98n {low} 54.95n {low} 54.98n {vcc}
+ 57n {vcc} 57.03n {low} 59n {low} 59.03n {vcc})

* restart clear through 1 kOhm, as the logic drives it
vclear clear_src 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)

* code 9: two converters, the pfd and the pump into vctrl on 20 pF; the charge is sensed in vmeter
xbias_9 vbn_9 vlow_9 ipump_9 iv2i_9 vcc vdd 0 bias
xiv2i_9 iv2i_9 iv2i_9 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_9 ref_src_p ref_p_9 250
rref_n_9 ref_src_n ref_n_9 250
xref_9 ref_p_9 ref_n_9 ref_9 vbn_9 vcc vdd 0 cml2cmos
rring_p_9 ring_src_p ring_p_9 250
rring_n_9 ring_src_n ring_n_9 250
xring_9 ring_p_9 ring_n_9 ring_9 vbn_9 vcc vdd 0 cml2cmos
rclear_9 clear_src clear_9 1k
xpfd_9 ref_9 ring_9 clear_9 up_9 upb_9 dn_9 dnb_9 early_9 late_9 vdd 0 pfd
xearly_9 early_9 0 cap_cmim w=2u l=2u
xlate_9 late_9 0 cap_cmim w=2u l=2u
rc0_9 c0_9 vdd 1k
rc1_9 c1_9 0 1k
rc2_9 c2_9 0 1k
rc3_9 c3_9 vdd 1k
rc4_9 c4_9 0 1k
rc5_9 c5_9 0 1k
rc6_9 c6_9 0 1k
rhold_9 hold_9 0 1k
rpre_en_9 pre_en_9 0 1k
rpreset_9 preset_9 force 10k
xpump_9 up_9 upb_9 dn_9 dnb_9 hold_9 pre_en_9 preset_9 c0_9 c1_9 c2_9 c3_9 c4_9 c5_9 c6_9 ipump_9 vctrl_9 vdd 0 charge_pump
vmeter_9 vctrl_9 cint_9 0
xcint_9 cint_9 0 cap_cmim w=115u l=115u m=1
rforce_9 force cint_9 20k
* static up and dn currents of the same code at 0.6 V, each pump on a bias cell of its own
xbias_up_9 vbn_up_9 vlow_up_9 ipump_up_9 iv2i_up_9 vcc vdd 0 bias
xiv2i_up_9 iv2i_up_9 iv2i_up_9 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_up_9 vdd 0 0 vdd hold_9 pre_en_9 preset_9 c0_9 c1_9 c2_9 c3_9 c4_9 c5_9 c6_9 ipump_up_9 vstatic_up_9 vdd 0 charge_pump
vstatic_up_9 vstatic_up_9 force 0
xbias_dn_9 vbn_dn_9 vlow_dn_9 ipump_dn_9 iv2i_dn_9 vcc vdd 0 bias
xiv2i_dn_9 iv2i_dn_9 iv2i_dn_9 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_dn_9 0 vdd vdd 0 hold_9 pre_en_9 preset_9 c0_9 c1_9 c2_9 c3_9 c4_9 c5_9 c6_9 ipump_dn_9 vstatic_dn_9 vdd 0 charge_pump
vstatic_dn_9 vstatic_dn_9 force 0

* code 41: two converters, the pfd and the pump into vctrl on 20 pF; the charge is sensed in vmeter
xbias_41 vbn_41 vlow_41 ipump_41 iv2i_41 vcc vdd 0 bias
xiv2i_41 iv2i_41 iv2i_41 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_41 ref_src_p ref_p_41 250
rref_n_41 ref_src_n ref_n_41 250
xref_41 ref_p_41 ref_n_41 ref_41 vbn_41 vcc vdd 0 cml2cmos
rring_p_41 ring_src_p ring_p_41 250
rring_n_41 ring_src_n ring_n_41 250
xring_41 ring_p_41 ring_n_41 ring_41 vbn_41 vcc vdd 0 cml2cmos
rclear_41 clear_src clear_41 1k
xpfd_41 ref_41 ring_41 clear_41 up_41 upb_41 dn_41 dnb_41 early_41 late_41 vdd 0 pfd
xearly_41 early_41 0 cap_cmim w=2u l=2u
xlate_41 late_41 0 cap_cmim w=2u l=2u
rc0_41 c0_41 vdd 1k
rc1_41 c1_41 0 1k
rc2_41 c2_41 0 1k
rc3_41 c3_41 vdd 1k
rc4_41 c4_41 0 1k
rc5_41 c5_41 vdd 1k
rc6_41 c6_41 0 1k
rhold_41 hold_41 0 1k
rpre_en_41 pre_en_41 0 1k
rpreset_41 preset_41 force 10k
xpump_41 up_41 upb_41 dn_41 dnb_41 hold_41 pre_en_41 preset_41 c0_41 c1_41 c2_41 c3_41 c4_41 c5_41 c6_41 ipump_41 vctrl_41 vdd 0 charge_pump
vmeter_41 vctrl_41 cint_41 0
xcint_41 cint_41 0 cap_cmim w=115u l=115u m=1
rforce_41 force cint_41 20k
* static up and dn currents of the same code at 0.6 V, each pump on a bias cell of its own
xbias_up_41 vbn_up_41 vlow_up_41 ipump_up_41 iv2i_up_41 vcc vdd 0 bias
xiv2i_up_41 iv2i_up_41 iv2i_up_41 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_up_41 vdd 0 0 vdd hold_41 pre_en_41 preset_41 c0_41 c1_41 c2_41 c3_41 c4_41 c5_41 c6_41 ipump_up_41 vstatic_up_41 vdd 0 charge_pump
vstatic_up_41 vstatic_up_41 force 0
xbias_dn_41 vbn_dn_41 vlow_dn_41 ipump_dn_41 iv2i_dn_41 vcc vdd 0 bias
xiv2i_dn_41 iv2i_dn_41 iv2i_dn_41 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_dn_41 0 vdd vdd 0 hold_41 pre_en_41 preset_41 c0_41 c1_41 c2_41 c3_41 c4_41 c5_41 c6_41 ipump_dn_41 vstatic_dn_41 vdd 0 charge_pump
vstatic_dn_41 vstatic_dn_41 force 0

* code 73: two converters, the pfd and the pump into vctrl on 20 pF; the charge is sensed in vmeter
xbias_73 vbn_73 vlow_73 ipump_73 iv2i_73 vcc vdd 0 bias
xiv2i_73 iv2i_73 iv2i_73 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_73 ref_src_p ref_p_73 250
rref_n_73 ref_src_n ref_n_73 250
xref_73 ref_p_73 ref_n_73 ref_73 vbn_73 vcc vdd 0 cml2cmos
rring_p_73 ring_src_p ring_p_73 250
rring_n_73 ring_src_n ring_n_73 250
xring_73 ring_p_73 ring_n_73 ring_73 vbn_73 vcc vdd 0 cml2cmos
rclear_73 clear_src clear_73 1k
xpfd_73 ref_73 ring_73 clear_73 up_73 upb_73 dn_73 dnb_73 early_73 late_73 vdd 0 pfd
xearly_73 early_73 0 cap_cmim w=2u l=2u
xlate_73 late_73 0 cap_cmim w=2u l=2u
rc0_73 c0_73 vdd 1k
rc1_73 c1_73 0 1k
rc2_73 c2_73 0 1k
rc3_73 c3_73 vdd 1k
rc4_73 c4_73 0 1k
rc5_73 c5_73 0 1k
rc6_73 c6_73 vdd 1k
rhold_73 hold_73 0 1k
rpre_en_73 pre_en_73 0 1k
rpreset_73 preset_73 force 10k
xpump_73 up_73 upb_73 dn_73 dnb_73 hold_73 pre_en_73 preset_73 c0_73 c1_73 c2_73 c3_73 c4_73 c5_73 c6_73 ipump_73 vctrl_73 vdd 0 charge_pump
vmeter_73 vctrl_73 cint_73 0
xcint_73 cint_73 0 cap_cmim w=115u l=115u m=1
rforce_73 force cint_73 20k
* static up and dn currents of the same code at 0.6 V, each pump on a bias cell of its own
xbias_up_73 vbn_up_73 vlow_up_73 ipump_up_73 iv2i_up_73 vcc vdd 0 bias
xiv2i_up_73 iv2i_up_73 iv2i_up_73 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_up_73 vdd 0 0 vdd hold_73 pre_en_73 preset_73 c0_73 c1_73 c2_73 c3_73 c4_73 c5_73 c6_73 ipump_up_73 vstatic_up_73 vdd 0 charge_pump
vstatic_up_73 vstatic_up_73 force 0
xbias_dn_73 vbn_dn_73 vlow_dn_73 ipump_dn_73 iv2i_dn_73 vcc vdd 0 bias
xiv2i_dn_73 iv2i_dn_73 iv2i_dn_73 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_dn_73 0 vdd vdd 0 hold_73 pre_en_73 preset_73 c0_73 c1_73 c2_73 c3_73 c4_73 c5_73 c6_73 ipump_dn_73 vstatic_dn_73 vdd 0 charge_pump
vstatic_dn_73 vstatic_dn_73 force 0

* code 105: two converters, the pfd and the pump into vctrl on 20 pF; the charge is sensed in vmeter
xbias_105 vbn_105 vlow_105 ipump_105 iv2i_105 vcc vdd 0 bias
xiv2i_105 iv2i_105 iv2i_105 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_105 ref_src_p ref_p_105 250
rref_n_105 ref_src_n ref_n_105 250
xref_105 ref_p_105 ref_n_105 ref_105 vbn_105 vcc vdd 0 cml2cmos
rring_p_105 ring_src_p ring_p_105 250
rring_n_105 ring_src_n ring_n_105 250
xring_105 ring_p_105 ring_n_105 ring_105 vbn_105 vcc vdd 0 cml2cmos
rclear_105 clear_src clear_105 1k
xpfd_105 ref_105 ring_105 clear_105 up_105 upb_105 dn_105 dnb_105 early_105 late_105 vdd 0 pfd
xearly_105 early_105 0 cap_cmim w=2u l=2u
xlate_105 late_105 0 cap_cmim w=2u l=2u
rc0_105 c0_105 vdd 1k
rc1_105 c1_105 0 1k
rc2_105 c2_105 0 1k
rc3_105 c3_105 vdd 1k
rc4_105 c4_105 0 1k
rc5_105 c5_105 vdd 1k
rc6_105 c6_105 vdd 1k
rhold_105 hold_105 0 1k
rpre_en_105 pre_en_105 0 1k
rpreset_105 preset_105 force 10k
xpump_105 up_105 upb_105 dn_105 dnb_105 hold_105 pre_en_105 preset_105 c0_105 c1_105 c2_105 c3_105 c4_105 c5_105 c6_105 ipump_105 vctrl_105 vdd 0 charge_pump
vmeter_105 vctrl_105 cint_105 0
xcint_105 cint_105 0 cap_cmim w=115u l=115u m=1
rforce_105 force cint_105 20k
* static up and dn currents of the same code at 0.6 V, each pump on a bias cell of its own
xbias_up_105 vbn_up_105 vlow_up_105 ipump_up_105 iv2i_up_105 vcc vdd 0 bias
xiv2i_up_105 iv2i_up_105 iv2i_up_105 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_up_105 vdd 0 0 vdd hold_105 pre_en_105 preset_105 c0_105 c1_105 c2_105 c3_105 c4_105 c5_105 c6_105 ipump_up_105 vstatic_up_105 vdd 0 charge_pump
vstatic_up_105 vstatic_up_105 force 0
xbias_dn_105 vbn_dn_105 vlow_dn_105 ipump_dn_105 iv2i_dn_105 vcc vdd 0 bias
xiv2i_dn_105 iv2i_dn_105 iv2i_dn_105 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_dn_105 0 vdd vdd 0 hold_105 pre_en_105 preset_105 c0_105 c1_105 c2_105 c3_105 c4_105 c5_105 c6_105 ipump_dn_105 vstatic_dn_105 vdd 0 charge_pump
vstatic_dn_105 vstatic_dn_105 force 0

.control
set num_threads=1
option method=trap reltol=1e-4

let tstop = 61n
let step = 0.5e-12
tran $&step $&tstop 0 5e-12
linearize v(vdd) i(vmeter_9) v(up_9) v(dn_9) i(vstatic_up_9) i(vstatic_dn_9) i(vmeter_41) v(up_41) v(dn_41) i(vstatic_up_41) i(vstatic_dn_41) i(vmeter_73) v(up_73) v(dn_73) i(vstatic_up_73) i(vstatic_dn_73) i(vmeter_105) v(up_105) v(dn_105) i(vstatic_up_105) i(vstatic_dn_105)
let points = length(time)
let finished = time[points - 1] ge 0.999 * tstop
let level = v(vdd)[0]

* the static pumps' currents at the operating point
let static_up = vector(8) * 0
let static_dn = vector(8) * 0
let index = 0
foreach code 9 41 73 105
  let static_up[index] = i(vstatic_up_$code)[0]
  let static_dn[index] = -i(vstatic_dn_$code)[0]
  let index = index + 1
end

* offsets in the order of the ring source, zero first and last
let offsets = vector(12)
let offsets[0] = 0
let offsets[1] = 2
let offsets[2] = -2
let offsets[3] = 5
let offsets[4] = -5
let offsets[5] = 10
let offsets[6] = -10
let offsets[7] = 20
let offsets[8] = -20
let offsets[9] = 50
let offsets[10] = -50
let offsets[11] = 0
let cycles = length(offsets)

* every figure starts at a failing value and is written only from windows that measured
let spread_worst = 1000
let offset_worst = 1000
let gain_low = 0
let gain_high = 1000
let index = 0
foreach code 9 41 73 105
  let charge = vector(cycles) * 0
  let fired = vector(cycles) * 0
  let cycle = 0
  while cycle < cycles
    let start = 1e-9 + (3 + cycle) * 4e-9 - 1.5e-9
    let window = (time gt start) * (time lt start + 4e-9)
    let charge[cycle] = mean(i(vmeter_$code) * window) * points * step
    let fired[cycle] = (vecmax(v(up_$code) * window) gt 0.5 * level) * (vecmax(v(dn_$code) * window) gt 0.5 * level)
    let cycle = cycle + 1
  end

  * gain of each offset against the mean of the two zero cycles, in units of the static current
  let icp = (static_up[index] + static_dn[index]) / 2
  let valid = finished * (mean(fired) gt 0.999) * (icp gt 1e-6)
  let zero = (charge[0] + charge[11]) / 2
  let gain = vector(cycles) * 0
  let cycle = 1
  while cycle < 11
    let gain[cycle] = (charge[cycle] - zero) / (icp * offsets[cycle] * 1e-12)
    let cycle = cycle + 1
  end
  let wide = gain[3,10]
  let gain_mean = mean(wide)
  let spread = 1000
  let gain_top = 1000
  let offset_ps = 1000
  let drift_ps = 1000
  if valid
    let spread = 100 * (vecmax(wide) - vecmin(wide)) / gain_mean
    let gain_top = gain_mean
    let offset_ps = zero / icp * 1e12
    let drift_ps = (charge[11] - charge[0]) / icp * 1e12
  else
    let gain = gain * 0
    let gain_mean = 0
  end
  let icp_ua = icp * 1e6
  let mismatch_pct = 100 * (static_up[index] - static_dn[index]) / icp
  echo "icp_ua_c$code = $&icp_ua"
  echo "static_mismatch_pct_c$code = $&mismatch_pct"
  let cycle = 1
  foreach label p2 m2 p5 m5 p10 m10 p20 m20 p50 m50
    let value = gain[cycle]
    echo "gain_{$label}_c$code = $&value"
    let cycle = cycle + 1
  end
  let gain_2 = (gain[1] + gain[2]) / 2
  echo "gain_2ps_c$code = $&gain_2"
  echo "gain_mean_c$code = $&gain_mean"
  echo "gain_spread_pct_c$code = $&spread"
  echo "static_offset_ps_c$code = $&offset_ps"
  echo "zero_drift_ps_c$code = $&drift_ps"

  if index = 0
    let spread_worst = spread
    let offset_worst = offset_ps
    let gain_low = gain_mean
    let gain_high = gain_top
  else
    if spread gt spread_worst
      let spread_worst = spread
    end
    if abs(offset_ps) gt abs(offset_worst)
      let offset_worst = offset_ps
    end
    if gain_mean lt gain_low
      let gain_low = gain_mean
    end
    if gain_top gt gain_high
      let gain_high = gain_top
    end
  end
  let index = index + 1
end

echo "gain_spread_pct = $&spread_worst"
echo "static_offset_ps = $&offset_worst"
echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"
.endc

.end
