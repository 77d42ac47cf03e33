* charge_pump up/down match, code range, net charge and held leakage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/netlists/charge_pump.spice
.include ../build/netlists/bias.spice

* supplies, the pump on its own vdd source so that its power is measured alone
vsupply vdd 0 {vdd}
vbias_vdd vdd_bias 0 {vdd}
vbias_vcc vcc 0 {vcc}

* bias cell sinks the 20 uA reference from ipump
xbias vbn vlow ipump iv2i vcc vdd_bias 0 bias

* bias loads: the v2i reference diode on iv2i, ten units on vbn, one tie on vlow
xiv2i iv2i iv2i vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u ng=1 m=8
xunits vcc vbn units_e 0 npn13G2 Nx=10
xunits_r units_e 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
xtie vcc vlow tie 0 npn13G2 Nx=1
xtie_tail tie vbn tie_e 0 npn13G2 Nx=3
xtie_r tie_e 0 0 rppd w=1e-6 l=9.3e-6 m=3 b=0

* device under test, loaded by the integrating capacitor
xdut up upb dn dnb hold pre_en preset c0 c1 c2 c3 ipump vctrl vdd 0 charge_pump
xcint vctrl 0 cap_cmim w=36.5u l=36.5u m=1

* vctrl hold source for the static currents, opened for the transient
vforce force 0 0.6
rforce force vctrl 1

* PFD stand-in: 25 ps edges through 200 Ohm
* equal up and dn pulses: four of 100 ps from 250 ns, four of 500 ps from 300 ns
* single up pulse of 500 ps at 350 ns and single dn pulse at 360 ns
.param e=25p
vupp upp 0 pwl(0 0
+ 250n 0 {250n+e} {vdd} 250.1n {vdd} {250.1n+e} 0  260n 0 {260n+e} {vdd} 260.1n {vdd} {260.1n+e} 0
+ 270n 0 {270n+e} {vdd} 270.1n {vdd} {270.1n+e} 0  280n 0 {280n+e} {vdd} 280.1n {vdd} {280.1n+e} 0
+ 300n 0 {300n+e} {vdd} 300.5n {vdd} {300.5n+e} 0  310n 0 {310n+e} {vdd} 310.5n {vdd} {310.5n+e} 0
+ 320n 0 {320n+e} {vdd} 320.5n {vdd} {320.5n+e} 0  330n 0 {330n+e} {vdd} 330.5n {vdd} {330.5n+e} 0
+ 350n 0 {350n+e} {vdd} 350.5n {vdd} {350.5n+e} 0)
vupbp upbp 0 pwl(0 {vdd}
+ 250n {vdd} {250n+e} 0 250.1n 0 {250.1n+e} {vdd}  260n {vdd} {260n+e} 0 260.1n 0 {260.1n+e} {vdd}
+ 270n {vdd} {270n+e} 0 270.1n 0 {270.1n+e} {vdd}  280n {vdd} {280n+e} 0 280.1n 0 {280.1n+e} {vdd}
+ 300n {vdd} {300n+e} 0 300.5n 0 {300.5n+e} {vdd}  310n {vdd} {310n+e} 0 310.5n 0 {310.5n+e} {vdd}
+ 320n {vdd} {320n+e} 0 320.5n 0 {320.5n+e} {vdd}  330n {vdd} {330n+e} 0 330.5n 0 {330.5n+e} {vdd}
+ 350n {vdd} {350n+e} 0 350.5n 0 {350.5n+e} {vdd})
vdnp dnp 0 pwl(0 0
+ 250n 0 {250n+e} {vdd} 250.1n {vdd} {250.1n+e} 0  260n 0 {260n+e} {vdd} 260.1n {vdd} {260.1n+e} 0
+ 270n 0 {270n+e} {vdd} 270.1n {vdd} {270.1n+e} 0  280n 0 {280n+e} {vdd} 280.1n {vdd} {280.1n+e} 0
+ 300n 0 {300n+e} {vdd} 300.5n {vdd} {300.5n+e} 0  310n 0 {310n+e} {vdd} 310.5n {vdd} {310.5n+e} 0
+ 320n 0 {320n+e} {vdd} 320.5n {vdd} {320.5n+e} 0  330n 0 {330n+e} {vdd} 330.5n {vdd} {330.5n+e} 0
+ 360n 0 {360n+e} {vdd} 360.5n {vdd} {360.5n+e} 0)
vdnbp dnbp 0 pwl(0 {vdd}
+ 250n {vdd} {250n+e} 0 250.1n 0 {250.1n+e} {vdd}  260n {vdd} {260n+e} 0 260.1n 0 {260.1n+e} {vdd}
+ 270n {vdd} {270n+e} 0 270.1n 0 {270.1n+e} {vdd}  280n {vdd} {280n+e} 0 280.1n 0 {280.1n+e} {vdd}
+ 300n {vdd} {300n+e} 0 300.5n 0 {300.5n+e} {vdd}  310n {vdd} {310n+e} 0 310.5n 0 {310.5n+e} {vdd}
+ 320n {vdd} {320n+e} 0 320.5n 0 {320.5n+e} {vdd}  330n {vdd} {330n+e} 0 330.5n 0 {330.5n+e} {vdd}
+ 360n {vdd} {360n+e} 0 360.5n 0 {360.5n+e} {vdd})

* preset: vctrl starts at 0.9 V, preset steps to 0.6 V at 1 ns, released at 200 ns
vpresetp presetp 0 pwl(0 0.9 1n 0.9 {1n+e} 0.6)
vpre_enp pre_enp 0 pwl(0 {vdd} 200n {vdd} {200n+e} 0)
vholdp holdp 0 0

* static offsets on every input, zero during the transient
vupd upd upp 0
vupbd upbd upbp 0
vdnd dnd dnp 0
vdnbd dnbd dnbp 0
vpresetd presetd presetp 0
vpre_end pre_end pre_enp 0
vholdd holdd holdp 0
rup upd up 200
rupb upbd upb 200
rdn dnd dn 200
rdnb dnbd dnb 200
rpreset presetd preset 10k
rpre_en pre_end pre_en 200
rhold holdd hold 200

* current code 6 (200 uA)
vc0 c0s 0 0
vc1 c1s 0 {vdd}
vc2 c2s 0 {vdd}
vc3 c3s 0 0
rc0 c0s c0 200
rc1 c1s c1 200
rc2 c2s c2 200
rc3 c3s c3 200

.control
set num_threads=1
option method=trap

* static part: preset gate open, preset at 0.6 V
alter vpre_end dc = -1.5
alter vpresetd dc = -0.3
op
let vd = v(vdd)
let vdneg = -vd
let power = -i(vsupply) * vd * 1e3
set vdv = "$&vd"
set vdn = "$&vdneg"
set power_mw = "$&power"

* up, down, both and held at 0.3, 0.6 and 0.9 V
set mismatch_max = 0
set net_max = 0
set leak_max = 0
foreach tag 3 6 9
  let vforced = $tag / 10
  alter vforce dc = $&vforced
  alter vupd dc = $vdv
  alter vupbd dc = $vdn
  op
  let iu = i(vforce)
  set iup = "$&iu"
  alter vdnd dc = $vdv
  alter vdnbd dc = $vdn
  op
  let inet = i(vforce)
  set inetv = "$&inet"
  alter vupd dc = 0
  alter vupbd dc = 0
  op
  let idn = -i(vforce)
  let iup = $iup
  let mean = (iup + idn) / 2
  let mismatch = abs(iup - idn) / mean * 100
  let net = abs($inetv) / mean * 100
  let iup_ua = iup * 1e6
  let idn_ua = idn * 1e6
  echo "i_up_ua_at_0p$tag = $&iup_ua"
  echo "i_dn_ua_at_0p$tag = $&idn_ua"
  echo "mismatch_pct_at_0p$tag = $&mismatch"
  if mismatch > $mismatch_max
    set mismatch_max = "$&mismatch"
  end
  if net > $net_max
    set net_max = "$&net"
  end
  alter vdnd dc = 0
  alter vdnbd dc = 0
  alter vholdd dc = $vdv
  op
  let leak = abs(i(vforce)) * 1e9
  echo "leak_na_at_0p$tag = $&leak"
  if leak > $leak_max
    set leak_max = "$&leak"
  end
  alter vholdd dc = 0
end
echo "mismatch_pct_max = $mismatch_max"
echo "net_pct_max = $net_max"
echo "leak_na = $leak_max"

* code sweep at 0.6 V, Icp is the mean of up and down
alter vforce dc = 0.6
set step_min = 1e3
set step_max = -1e3
set previous = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code % 2) * $vdv
  let level1 = (floor($code / 2) % 2) * $vdv
  let level2 = (floor($code / 4) % 2) * $vdv
  let level3 = (floor($code / 8) % 2) * $vdv
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vupd dc = $vdv
  alter vupbd dc = $vdn
  op
  let iu = i(vforce)
  let supply = -i(vsupply) * v(vdd) * 1e3
  set iup = "$&iu"
  set power_code = "$&supply"
  alter vupd dc = 0
  alter vupbd dc = 0
  alter vdnd dc = $vdv
  alter vdnbd dc = $vdn
  op
  let icp = ($iup - i(vforce)) / 2 * 1e6
  if $code = 0
    set icp0 = "$&icp"
  else
    let step = icp - $previous
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
  end
  set previous = "$&icp"
  alter vdnd dc = 0
  alter vdnbd dc = 0
end
let step = ($previous - $icp0) / 15
echo "icp_code0_ua = $icp0"
echo "icp_code15_ua = $previous"
echo "step_ua = $&step"
echo "step_min_ua = $step_min"
echo "step_max_ua = $step_max"
echo "power_mw = $power_mw"
echo "power_code15_mw = $power_code"

* transient part: code 6, force opened, preset gate driven from its PWL
alter vc0 dc = 0
alter vc1 dc = $vdv
alter vc2 dc = $vdv
alter vc3 dc = 0
alter vpre_end dc = 0
alter vpresetd dc = 0
alter rforce = 1e12
tran 5p 370n
meas tran vpre find v(vctrl) at=101n
meas tran v100a find v(vctrl) at=249n
meas tran v100b find v(vctrl) at=289.5n
meas tran v500a find v(vctrl) at=299n
meas tran v500b find v(vctrl) at=339.5n
meas tran vupa find v(vctrl) at=349n
meas tran vupb find v(vctrl) at=355n
meas tran vdna find v(vctrl) at=359n
meas tran vdnb find v(vctrl) at=365n
let preset_err_mv = abs(vpre - 0.6) * 1e3
let dv_100ps_mv = (v100b - v100a) / 4 * 1e3
let dv_500ps_mv = (v500b - v500a) / 4 * 1e3
let dv_up_500ps_mv = (vupb - vupa) * 1e3
let dv_dn_500ps_mv = (vdnb - vdna) * 1e3
echo "preset_err_mv = $&preset_err_mv"
echo "dv_100ps_mv = $&dv_100ps_mv"
echo "dv_500ps_mv = $&dv_500ps_mv"
echo "dv_up_500ps_mv = $&dv_up_500ps_mv"
echo "dv_dn_500ps_mv = $&dv_dn_500ps_mv"
.endc
.end
