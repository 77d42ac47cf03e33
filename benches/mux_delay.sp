* SULMA inj_mux ring-to-out and ref-to-out delays against a cml_stage, and its tail in the bands in use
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

* driver stage into a data input, with the tap load and wire that the line gives it
.subckt driven in_p in_n out_p out_n vtn vld vbn vcc vss
xdriver in_p in_n out_p out_n vtn vld vcc vss cml_stage
xload out_p out_n vbn vcc vss tap_load
cwire_p out_p vss 20f
cwire_n out_n vss 20f
.ends driven

* next stage after an output
.subckt next in_p in_n vtn vld vbn vcc vss
xstage in_p in_n out_p out_n vtn vld vcc vss cml_stage
xload_in in_p in_n vbn vcc vss tap_load
xload_out out_p out_n vbn vcc vss tap_load
cwire_in_p in_p vss 20f
cwire_in_n in_n vss 20f
cwire_out_p out_p vss 20f
cwire_out_n out_n vss 20f
.ends next

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
* stands in for the charge pump reference diode
xpump_load ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u

vcontrol control_source 0 0.6
rcontrol control_source vctrl 10k
ccontrol vctrl 0 2p
vbit0 bit0_source 0 0
vbit1 bit1_source 0 {vdd}
vbit2 bit2_source 0 0
rbit0 bit0_source b0 1k
rbit1 bit1_source b1 1k
rbit2 bit2_source b2 1k
xv2i vctrl b0 b1 b2 vtn vld iv2i 0 vcc vdd 0 v2i

* 1 GHz level-1 clock with 25 ps edges, and static levels
vclock_p clock_p_source 0 pulse({vcc-0.3} {vcc} 200p 25p 25p 475p 1n)
vclock_n clock_n_source 0 pulse({vcc} {vcc-0.3} 200p 25p 25p 475p 1n)
rclock_p clock_p_source clock_p 100
rclock_n clock_n_source clock_n 100
vhigh high_source 0 {vcc}
vlow low_source 0 {vcc-0.3}
rhigh high_source high 100
rlow low_source low 100

* ring path: sel low, reference held low
xring_driver clock_p clock_n ring_p ring_n vtn vld vbn vcc 0 driven
xring_idle low high ring_idle_p ring_idle_n vtn vld vbn vcc 0 driven
xring_mux ring_p ring_n ring_idle_p ring_idle_n low high ring_out_p ring_out_n vtn vld vbn vcc 0 inj_mux
xring_next ring_out_p ring_out_n vtn vld vbn vcc 0 next

* reference path: sel high, ring held low
xref_driver clock_p clock_n ref_p ref_n vtn vld vbn vcc 0 driven
xref_idle low high ref_idle_p ref_idle_n vtn vld vbn vcc 0 driven
xref_mux ref_idle_p ref_idle_n ref_p ref_n high low ref_out_p ref_out_n vtn vld vbn vcc 0 inj_mux
xref_next ref_out_p ref_out_n vtn vld vbn vcc 0 next

* a stage in the same place, for comparison
xstage_driver clock_p clock_n stage_in_p stage_in_n vtn vld vbn vcc 0 driven
xstage stage_in_p stage_in_n stage_out_p stage_out_n vtn vld vcc 0 cml_stage
xstage_next stage_out_p stage_out_n vtn vld vbn vcc 0 next

* free ring that finds the bands in use
* It has a bias and v2i of its own, so the tails above keep the vtn they had without it.
xbias_ring vbn_ring vlow_ring ipump_ring iv2i_ring 0 vcc vdd 0 bias
xpump_load_ring ipump_ring ipump_ring vdd vdd sg13_lv_pmos w=4u l=1u
xv2i_ring vctrl b0 b1 b2 vtn_ring vld_ring iv2i_ring 0 vcc vdd 0 v2i
vstart_p start_p_source 0 pwl(0 {vcc-0.3} 50p {vcc-0.3} 75p {vcc})
vstart_n start_n_source 0 pwl(0 {vcc} 50p {vcc} 75p {vcc-0.3})
vhand_p hand_p_source 0 pwl(0 {vcc} 150p {vcc} 175p {vcc-0.3})
vhand_n hand_n_source 0 pwl(0 {vcc-0.3} 150p {vcc-0.3} 175p {vcc})
rstart_p start_p_source start_p 100
rstart_n start_n_source start_n 100
rhand_p hand_p_source hand_p 100
rhand_n hand_n_source hand_n 100
xline start_p start_n hand_p hand_n t0_p t0_n t1_p t1_n t2_p t2_n t3_p t3_n vtn_ring vld_ring vbn_ring vcc 0 delay_line
xload0 t0_p t0_n vbn_ring vcc 0 tap_load
xload1 t1_p t1_n vbn_ring vcc 0 tap_load
xload2 t2_p t2_n vbn_ring vcc 0 tap_load
xload3 t3_p t3_n vbn_ring vcc 0 tap_load

.csparam supply = {vdd}
.csparam high_level = {vcc}
.csparam low_level = {vcc-0.3}

* the default solver: with KLU the operating point at ss and -40 C stopped in the bias cell
.control
set num_threads=1
set tail_vre_min = 10

* ring held on the idle start input until the band search, to save run time
alter @vhand_p[pwl] = [ 0 $&high_level 1n $&high_level ]
alter @vhand_n[pwl] = [ 0 $&low_level 1n $&low_level ]

foreach tenths 3 6 9
  let control = $tenths / 10
  alter vcontrol dc = $&control

  op
  let tail_vce = v(xring_mux.tail) - v(xring_mux.emitter)
  let tail_vbc = v(xring_mux.tail_base) - v(xring_mux.tail)
  let tail_vre = v(xring_mux.emitter)
  echo tail_vce_0p{$tenths}_v = $&tail_vce
  echo tail_vbc_0p{$tenths}_v = $&tail_vbc
  echo tail_vre_0p{$tenths}_v = $&tail_vre
  if tail_vre lt $tail_vre_min
    set tail_vre_min = $&tail_vre
  end

  * delays at 0.6 V only, since no row reads them
  if $tenths ne 6
    destroy all
    continue
  end
  tran 2p 3n 0 2p

  meas tran ring_in_rise when v(ring_p)=v(ring_n) rise=2
  meas tran ring_out_rise when v(ring_out_p)=v(ring_out_n) rise=2
  meas tran ring_in_fall when v(ring_p)=v(ring_n) fall=2
  meas tran ring_out_fall when v(ring_out_p)=v(ring_out_n) fall=2
  meas tran ref_in_rise when v(ref_p)=v(ref_n) rise=2
  meas tran ref_out_rise when v(ref_out_p)=v(ref_out_n) rise=2
  meas tran ref_in_fall when v(ref_p)=v(ref_n) fall=2
  meas tran ref_out_fall when v(ref_out_p)=v(ref_out_n) fall=2
  meas tran stage_in_rise when v(stage_in_p)=v(stage_in_n) rise=2
  meas tran stage_out_rise when v(stage_out_p)=v(stage_out_n) rise=2
  meas tran stage_in_fall when v(stage_in_p)=v(stage_in_n) fall=2
  meas tran stage_out_fall when v(stage_out_p)=v(stage_out_n) fall=2

  let ring_rise = (ring_out_rise - ring_in_rise) * 1e12
  let ring_fall = (ring_out_fall - ring_in_fall) * 1e12
  let ref_rise = (ref_out_rise - ref_in_rise) * 1e12
  let ref_fall = (ref_out_fall - ref_in_fall) * 1e12
  let stage_delay = (stage_out_rise - stage_in_rise + stage_out_fall - stage_in_fall) / 2 * 1e12
  let ring_delay = (ring_rise + ring_fall) / 2
  let ref_delay = (ref_rise + ref_fall) / 2
  let rise_difference = ref_rise - ring_rise
  let delay_difference = ref_delay - ring_delay
  let mux_minus_stage = ring_delay - stage_delay
  echo ring_rise_0p{$tenths}_ps = $&ring_rise
  echo ref_rise_0p{$tenths}_ps = $&ref_rise
  echo ring_delay_0p{$tenths}_ps = $&ring_delay
  echo ref_delay_0p{$tenths}_ps = $&ref_delay
  echo ref_minus_ring_rise_0p{$tenths}_ps = $&rise_difference
  echo ref_minus_ring_0p{$tenths}_ps = $&delay_difference
  echo stage_delay_0p{$tenths}_ps = $&stage_delay
  echo mux_minus_stage_0p{$tenths}_ps = $&mux_minus_stage
  destroy all
end
echo tail_vre_band2_min_v = $tail_vre_min

* bands in use
* The highest band in use is the last that is under 4.0 GHz at 0.3 V, and the lowest the first that
* reaches 3.0 GHz at 0.9 V. A band found nowhere leaves -1, which fails the degeneration rows.
* Each search runs only bands near its threshold, so its runs end at 3.2 and 3.5 ns, which hold six
* rises down to 2.0 and 1.8 GHz. The search at 0.9 V starts four bands under the highest, about where
* the threshold lies, and walks up or down until it has crossed it.
set band_lowest = -1
set band_highest = -1
alter @vhand_p[pwl] = [ 0 $&high_level 150p $&high_level 175p $&low_level ]
alter @vhand_n[pwl] = [ 0 $&low_level 150p $&low_level 175p $&high_level ]
alter @vclock_p[pulse] = [ $&low_level $&low_level 200p 25p 25p 475p 1n ]
alter @vclock_n[pulse] = [ $&high_level $&high_level 200p 25p 25p 475p 1n ]

alter vcontrol dc = 0.3
foreach band 7 6 5 4 3 2 1 0
  if $band_highest lt 0
    let level = supply * ($band % 2)
    alter vbit0 dc = $&level
    let level = supply * (floor($band / 2) % 2)
    alter vbit1 dc = $&level
    let level = supply * floor($band / 4)
    alter vbit2 dc = $&level
    tran 2.5p 3.2n 0 2.5p
    meas tran first when v(t3_p)=v(t3_n) rise=3
    meas tran last when v(t3_p)=v(t3_n) rise=6
    let frequency = 3 / (last - first) / 1e9
    echo ring_b{$band}_0p3_ghz = $&frequency
    if frequency le 4.0
      set band_highest = $band
    end
    destroy all
  end
end

alter vcontrol dc = 0.9
if $band_highest ge 0
  let guess = $band_highest - 4
  if guess lt 0
    let guess = 0
  end
  set band = $&guess
  set direction = 0
  set searching = 1
  repeat 8
    if $searching eq 1
      let level = supply * ($band % 2)
      alter vbit0 dc = $&level
      let level = supply * (floor($band / 2) % 2)
      alter vbit1 dc = $&level
      let level = supply * floor($band / 4)
      alter vbit2 dc = $&level
      tran 2.5p 3.5n 0 2.5p
      meas tran first when v(t3_p)=v(t3_n) rise=3
      meas tran last when v(t3_p)=v(t3_n) rise=6
      let frequency = 3 / (last - first) / 1e9
      echo ring_b{$band}_0p9_ghz = $&frequency
      if frequency ge 3.0
        set band_lowest = $band
        if $direction gt 0
          set searching = 0
        end
        if $band eq 0
          set searching = 0
        end
        set direction = -1
        let next = $band - 1
      else
        if $direction lt 0
          set searching = 0
        end
        if $band eq 7
          set searching = 0
        end
        set direction = 1
        let next = $band + 1
      end
      set band = $&next
      destroy all
    end
  end
end
echo band_lowest_in_use = $band_lowest
echo band_highest_in_use = $band_highest

* tail over the bands in use
* Both emitter resistors are made of one rppd unit, 5 in the mux and 12 in a stage, so the tail
* currents compare as drop times unit count.
set in_use_vre_min = -1
set in_use_vce_min = -1
set in_use_vbc_max = -1
set ratio_min = -1
set ratio_max = -1
if $band_lowest ge 0
  if $band_highest ge $band_lowest
    set in_use_vre_min = 10
    set in_use_vce_min = 10
    set ratio_min = 10
    set ratio_max = 0
    foreach band 0 1 2 3 4 5 6 7
      if $band ge $band_lowest
        if $band le $band_highest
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
            let tail_vre = v(xring_mux.emitter)
            let tail_vce = v(xring_mux.tail) - v(xring_mux.emitter)
            let tail_vbc = v(xring_mux.tail_base) - v(xring_mux.tail)
            let ratio = 5 * v(xring_mux.emitter) / (12 * v(xstage.emitter))
            echo tail_vre_b{$band}_0p{$tenths}_v = $&tail_vre
            echo tail_vce_b{$band}_0p{$tenths}_v = $&tail_vce
            echo tail_current_ratio_b{$band}_0p{$tenths} = $&ratio
            if tail_vre lt $in_use_vre_min
              set in_use_vre_min = $&tail_vre
            end
            if tail_vce lt $in_use_vce_min
              set in_use_vce_min = $&tail_vce
            end
            if tail_vbc gt $in_use_vbc_max
              set in_use_vbc_max = $&tail_vbc
            end
            if ratio lt $ratio_min
              set ratio_min = $&ratio
            end
            if ratio gt $ratio_max
              set ratio_max = $&ratio
            end
            destroy all
          end
        end
      end
    end
  end
end
echo tail_vre_in_use_min_v = $in_use_vre_min
echo tail_vce_in_use_min_v = $in_use_vce_min
echo tail_vbc_in_use_max_v = $in_use_vbc_max
echo tail_current_ratio_in_use_min = $ratio_min
echo tail_current_ratio_in_use_max = $ratio_max

* the smaller of band 2 and the bands in use
set tail_vre_figure = $tail_vre_min
if $in_use_vre_min lt $tail_vre_min
  set tail_vre_figure = $in_use_vre_min
end
echo tail_vre_min_v = $tail_vre_figure
.endc
.end
