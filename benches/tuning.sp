* SULMA tuning: ring frequency over all bands at vctrl 0.3, 0.6 and 0.9 V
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

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
xpump_load ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u

* control voltage and band code through source resistance
vcontrol control_source 0 0.6
rcontrol control_source vctrl 10k
ccontrol vctrl 0 2p
vbit0 bit0_source 0 0
vbit1 bit1_source 0 0
vbit2 bit2_source 0 0
rbit0 bit0_source b0 1k
rbit1 bit1_source b1 1k
rbit2 bit2_source b2 1k
xv2i vctrl b0 b1 b2 vtn vld iv2i 0 vcc vdd 0 v2i

* one reference edge starts the ring, then sel hands over to it
vref_p ref_p_source 0 pwl(0 {vcc-0.3} 50p {vcc-0.3} 75p {vcc})
vref_n ref_n_source 0 pwl(0 {vcc} 50p {vcc} 75p {vcc-0.3})
vsel_p sel_p_source 0 pwl(0 {vcc} 150p {vcc} 175p {vcc-0.3})
vsel_n sel_n_source 0 pwl(0 {vcc-0.3} 150p {vcc-0.3} 175p {vcc})
rref_p ref_p_source ref_p 100
rref_n ref_n_source ref_n 100
rsel_p sel_p_source sel_p 100
rsel_n sel_n_source sel_n 100

xline ref_p ref_n sel_p sel_n t0_p t0_n t1_p t1_n t2_p t2_n t3_p t3_n vtn vld vbn vcc 0 delay_line
xload0 t0_p t0_n vbn vcc 0 tap_load
xload1 t1_p t1_n vbn vcc 0 tap_load
xload2 t2_p t2_n vbn vcc 0 tap_load
xload3 t3_p t3_n vbn vcc 0 tap_load

.csparam supply = {vdd}

* The default solver, not KLU: with KLU the operating point at ff, 125 C and both supplies high failed
* (time step too small), and the other corners gave the same figures with either
.control
set num_threads=1
save v(t3_p) v(t3_n)

* Band 0 at 0.3 V gets the full 12 ns, which 1.3 GHz at ss needs. Every later run stops 0.5 ns plus
* 16 periods of the last 0.3 V frequency after the start. That still holds the 14th rise at 0.9 V in the
* same band and at 0.3 V in the next band up, since both run faster.
set stop = 12n
foreach band 0 1 2 3 4 5 6 7
  let level = supply * ($band % 2)
  alter vbit0 dc = $&level
  let level = supply * (floor($band / 2) % 2)
  alter vbit1 dc = $&level
  let level = supply * floor($band / 4)
  alter vbit2 dc = $&level

  alter vcontrol dc = 0.3
  tran 2.5p $stop 0 2.5p
  meas tran first when v(t3_p)=v(t3_n) rise=4
  meas tran last when v(t3_p)=v(t3_n) rise=14
  let low = 10 / (last - first) / 1e9
  set low$band = "$&low"
  set lowest = "$&low"
  let stop = 0.5n + 16 * (last - first) / 10
  if stop gt 12n
    let stop = 12n
  end
  set stop = "$&stop"

  alter vcontrol dc = 0.9
  tran 2.5p $stop 0 2.5p
  meas tran first when v(t3_p)=v(t3_n) rise=4
  meas tran last when v(t3_p)=v(t3_n) rise=14
  let high = 10 / (last - first) / 1e9
  set high$band = "$&high"

  let gain = (high - $lowest) / 0.6
  let period_gain = (1 / $lowest - 1 / high) / 0.6 * 1e3
  echo f_b{$band}_0p3_ghz = $lowest
  echo f_b{$band}_0p9_ghz = $&high
  echo kvco_b{$band}_ghz_per_v = $&gain
  echo kdl_b{$band}_ps_per_v = $&period_gain
end

* overlap of each band with the next, as a share of the lower band's top
let overlap = vector(7)
let overlap[0] = 100 * ($high0 - $low1) / $high0
let overlap[1] = 100 * ($high1 - $low2) / $high1
let overlap[2] = 100 * ($high2 - $low3) / $high2
let overlap[3] = 100 * ($high3 - $low4) / $high3
let overlap[4] = 100 * ($high4 - $low5) / $high4
let overlap[5] = 100 * ($high5 - $low6) / $high5
let overlap[6] = 100 * ($high6 - $low7) / $high6
let overlap_min = vecmin(overlap)
echo f_low_ghz = $low0
echo f_high_ghz = $high7
echo overlap_min_pct = $&overlap_min
.endc
.end
