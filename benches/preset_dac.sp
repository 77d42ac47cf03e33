* SULMA preset DAC: end points, steps and settling onto the pump's preset input
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/preset_dac.spice
.include ../build/netlists/charge_pump.spice
.include ../build/netlists/bias.spice

* supplies; the DAC has sources of its own for its power
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vdac_vcc vcc_dac 0 {vcc}
vdac_vdd vdd_dac 0 {vdd}

* bias and its loads, as the pump sees them in the core
xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
xiv2i iv2i iv2i vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xunits vcc vbn units_e 0 npn13G2 Nx=10
xunits_r units_e 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0

* pump held with its preset gate on, as in holdover, into the 2 pF integrating capacitor
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 {vdd}
vpre_en pre_en 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}
vc6 c6 0 0
xpump up upb dn dnb hold pre_en preset c0 c1 c2 c3 c4 c5 c6 ipump vctrl vdd 0 charge_pump
xcap vctrl 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* code from the logic through 500 Ohm with 100 ps edges: 0, then 31 at 100 ns, 0 at 400 ns,
* 15 at 550 ns, 16 at 700 ns (every bit changes) and 15 at 1000 ns
vp0 p0_source 0 dc 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0 550n 0 550.1n {vdd} 700n {vdd} 700.1n 0 1000n 0 1000.1n {vdd})
vp1 p1_source 0 dc 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0 550n 0 550.1n {vdd} 700n {vdd} 700.1n 0 1000n 0 1000.1n {vdd})
vp2 p2_source 0 dc 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0 550n 0 550.1n {vdd} 700n {vdd} 700.1n 0 1000n 0 1000.1n {vdd})
vp3 p3_source 0 dc 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0 550n 0 550.1n {vdd} 700n {vdd} 700.1n 0 1000n 0 1000.1n {vdd})
vp4 p4_source 0 dc 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0 700n 0 700.1n {vdd} 1000n {vdd} 1000.1n 0)
rp0 p0_source p0 500
rp1 p1_source p1 500
rp2 p2_source p2 500
rp3 p3_source p3 500
rp4 p4_source p4 500
xdac p0 p1 p2 p3 p4 preset vcc_dac vdd_dac 0 preset_dac

.control
set num_threads=1
option method=trap

* static transfer, every code
op
let supply = v(vdd)
set supply = $&supply
let first_power = (-i(vdac_vcc) * v(vcc) - i(vdac_vdd) * v(vdd)) * 1e6
set power_max = $&first_power
let first_level = v(vctrl)
set out_code0 = $&first_level
set previous = $&first_level
set step_min = 1e3
set step_max = -1e3
set code = 1
while $code lt 32
  let code = $code
  let level0 = (floor(code / 1) - 2 * floor(code / 2)) * $supply
  let level1 = (floor(code / 2) - 2 * floor(code / 4)) * $supply
  let level2 = (floor(code / 4) - 2 * floor(code / 8)) * $supply
  let level3 = (floor(code / 8) - 2 * floor(code / 16)) * $supply
  let level4 = floor(code / 16) * $supply
  alter vp0 dc = $&level0
  alter vp1 dc = $&level1
  alter vp2 dc = $&level2
  alter vp3 dc = $&level3
  alter vp4 dc = $&level4
  op
  let step = (v(vctrl) - $previous) * 1e3
  if step lt $step_min
    set step_min = $&step
  end
  if step gt $step_max
    set step_max = $&step
  end
  let code_power = (-i(vdac_vcc) * v(vcc) - i(vdac_vdd) * v(vdd)) * 1e6
  if code_power gt $power_max
    set power_max = $&code_power
  end
  let level = v(vctrl)
  set previous = $&level
  let next = $code + 1
  set code = $&next
end
echo "out_code0_v = $out_code0"
echo "out_code31_v = $previous"
echo "step_min_mv = $step_min"
echo "step_max_mv = $step_max"
echo "power_uw = $power_max"

* settling at vctrl to half a step after each code change, against its level 130 to 140 ns after it
save v(vctrl) v(preset)
tran 100p 1150n 0 100p
let tolerance = ($previous - $out_code0) / 31 / 2
set settle_max = 0
foreach edge 100e-9 400e-9 550e-9 700e-9 1000e-9
  let start = $edge
  let stop = $edge + 130e-9
  let stop_end = stop + 10e-9
  let final = 1e3
  meas tran final avg v(vctrl) from=$&stop to=$&stop_end
  let outside = (abs(v(vctrl) - final) gt tolerance) * (time gt start) * (time lt stop)
  let settle = (vecmax(outside * time) - start) * 1e9
  if settle gt $settle_max
    set settle_max = $&settle
  end
end
echo "settle_ns = $settle_max"
.endc
.end
