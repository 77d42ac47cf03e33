* SULMA cml_stage delay, swing and tail bias against tail current
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/bias.spice
.include ../build/netlists/v2i.spice
.include ../build/netlists/cml_stage.spice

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
* stands in for the charge pump reference diode
xpump_load ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u

* tail current set through v2i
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

* 1 GHz level-1 clock with 25 ps edges
vclock_p clock_p_source 0 pulse({vcc-0.3} {vcc} 200p 25p 25p 475p 1n)
vclock_n clock_n_source 0 pulse({vcc} {vcc-0.3} 200p 25p 25p 475p 1n)
rclock_p clock_p_source clock_p 100
rclock_n clock_n_source clock_n 100

* driver, device under test and its next stage, each output with a tap load and wire
xdriver clock_p clock_n in_p in_n vtn vld vcc 0 cml_stage
xdut in_p in_n out_p out_n vtn vld vcc dut_vss cml_stage
vsense dut_vss 0 0
xnext out_p out_n next_p next_n vtn vld vcc 0 cml_stage
xload_in in_p in_n vbn vcc 0 tap_load
xload_out out_p out_n vbn vcc 0 tap_load
xload_next next_p next_n vbn vcc 0 tap_load
cwire_in_p in_p 0 20f
cwire_in_n in_n 0 20f
cwire_out_p out_p 0 20f
cwire_out_n out_n 0 20f
cwire_next_p next_p 0 20f
cwire_next_n next_n 0 20f

.csparam supply = {vdd}

.control
set num_threads=1

foreach band 0 3 7
  let level = supply * ($band % 2)
  alter vbit0 dc = $&level
  let level = supply * (floor($band / 2) % 2)
  alter vbit1 dc = $&level
  let level = supply * floor($band / 4)
  alter vbit2 dc = $&level

  foreach tenths 3 9
    let control = $tenths / 10
    alter vcontrol dc = $&control

    op
    let tail = i(vsense) * 1e3
    let static_swing = (v(out_n) - v(out_p)) * 1e3
    let vce = v(xdut.tail) - v(xdut.emitter)
    let vbe = v(vtn) - v(xdut.emitter)
    let vre = v(xdut.emitter)
    let gate = v(vcc) - v(vld)
    echo tail_b{$band}_0p{$tenths}_ma = $&tail
    echo vce_b{$band}_0p{$tenths}_v = $&vce
    echo vbe_b{$band}_0p{$tenths}_v = $&vbe
    echo vre_b{$band}_0p{$tenths}_v = $&vre
    echo static_swing_b{$band}_0p{$tenths}_mv = $&static_swing
    echo load_vgs_b{$band}_0p{$tenths}_v = $&gate
    let tail_bias = v(vtn)
    let load_gate = v(vld)
    echo vtn_b{$band}_0p{$tenths}_v = $&tail_bias
    echo vld_b{$band}_0p{$tenths}_v = $&load_gate

    tran 2p 3.3n 0 2p
    meas tran in_rise when v(in_p)=v(in_n) rise=2
    meas tran out_rise when v(out_p)=v(out_n) rise=2
    meas tran in_fall when v(in_p)=v(in_n) fall=2
    meas tran out_fall when v(out_p)=v(out_n) fall=2
    meas tran high max v(out_p) from=2.2n to=3.2n
    meas tran low min v(out_p) from=2.2n to=3.2n
    let delay = (out_rise - in_rise + out_fall - in_fall) / 2 * 1e12
    let swing = (high - low) * 1e3
    echo delay_b{$band}_0p{$tenths}_ps = $&delay
    echo swing_b{$band}_0p{$tenths}_mv = $&swing
    destroy all
  end
end
.endc
.end
