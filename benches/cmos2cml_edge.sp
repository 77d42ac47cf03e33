cmos2cml edge, delay and enable hold
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/cmos2cml.spice
.include ../build/netlists/cmos2cml_static.spice
.include ../build/netlists/bias.spice

* supplies, the cell's own kept apart from the bench's
vcc_dut vcc_dut 0 {vcc}
vdd_dut vdd_dut 0 {vdd}
vcc_bench vcc 0 {vcc}
vdd_bench vdd 0 {vdd}

* bias cell, its pump and v2i currents into diode loads
xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
xbias_pump ipump ipump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xbias_v2i iv2i iv2i vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* 250 MHz CMOS clock, 50 ps edges, 100 Ohm source
vclock clock_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclock clock_src in 100
* same clock with 100 ps edges for the slope check
vslow slow_src 0 pulse(0 {vdd} 0.975n 100p 100p 1.9n 4n)
rslow slow_src in_slow 100
* enable drops at 14 ns, halfway through a high phase of the clock
venable enable_src 0 pwl(0 {vdd} 14n {vdd} 14.05n 0)
renable enable_src en 100

xdut in en out_p out_n vbn 0 vcc_dut vdd_dut 0 cmos2cml
vcc_static vcc_static 0 {vcc}
vdd_static vdd_static 0 {vdd}
xstatic in en static_p static_n vbn 0 vcc_static vdd_static 0 cmos2cml_static
xslow in_slow en slow_p slow_n vbn 0 vcc vdd 0 cmos2cml

* load: 10 fF of wire, a follower pair at 300 uA each and a ring-stage input pair (Nx=2, 1.2 mA)
xwire_p out_p 0 cap_cmim w=2.5u l=2.5u m=1
xwire_n out_n 0 cap_cmim w=2.5u l=2.5u m=1
xfollow_p vcc out_p follow_p 0 npn13G2 Nx=1
xfollow_n vcc out_n follow_n 0 npn13G2 Nx=1
xsink_p follow_p vbn sink_p_e 0 npn13G2 Nx=3
xsink_n follow_n vbn sink_n_e 0 npn13G2 Nx=3
xsink_p_r sink_p_e 0 0 rppd w=1u l=9.3u m=3 b=0
xsink_n_r sink_n_e 0 0 rppd w=1u l=9.3u m=3 b=0
xpair_p pair_n out_p pair_e 0 npn13G2 Nx=2
xpair_n pair_p out_n pair_e 0 npn13G2 Nx=2
xpair_rp vcc pair_p 0 rppd w=1u l=0.7u m=1 b=0
xpair_rn vcc pair_n 0 rppd w=1u l=0.7u m=1 b=0
xpair_tail_a pair_e vbn pair_ta 0 npn13G2 Nx=6
xpair_tail_b pair_e vbn pair_tb 0 npn13G2 Nx=6
xpair_ra pair_ta 0 0 rppd w=1u l=9.3u m=6 b=0
xpair_rb pair_tb 0 0 rppd w=1u l=9.3u m=6 b=0
* the static variant drives the select's mask input and the dividers' resets: a follower pair and a pair
xstatic_fp vcc static_p static_fp 0 npn13G2 Nx=1
xstatic_fn vcc static_n static_fn 0 npn13G2 Nx=1
xstatic_sp static_fp vbn static_sp_e 0 npn13G2 Nx=3
xstatic_sn static_fn vbn static_sn_e 0 npn13G2 Nx=3
xstatic_sp_r static_sp_e 0 0 rppd w=1u l=9.3u m=3 b=0
xstatic_sn_r static_sn_e 0 0 rppd w=1u l=9.3u m=3 b=0
xstatic_wp static_p 0 cap_cmim w=2.5u l=2.5u m=1
xstatic_wn static_n 0 cap_cmim w=2.5u l=2.5u m=1
xstatic_pp static_pn static_p static_pe 0 npn13G2 Nx=2
xstatic_pn static_pp static_n static_pe 0 npn13G2 Nx=2
xstatic_rp vcc static_pp 0 rppd w=1u l=0.7u m=1 b=0
xstatic_rn vcc static_pn 0 rppd w=1u l=0.7u m=1 b=0
xstatic_ta static_pe vbn static_ta_e 0 npn13G2 Nx=6
xstatic_ra static_ta_e 0 0 rppd w=1u l=9.3u m=6 b=0

* same load on the slope-check copy
xslow_wp slow_p 0 cap_cmim w=2.5u l=2.5u m=1
xslow_wn slow_n 0 cap_cmim w=2.5u l=2.5u m=1
xslow_fp vcc slow_p slow_fp 0 npn13G2 Nx=1
xslow_fn vcc slow_n slow_fn 0 npn13G2 Nx=1
xslow_sp slow_fp vbn slow_sp_e 0 npn13G2 Nx=3
xslow_sn slow_fn vbn slow_sn_e 0 npn13G2 Nx=3
xslow_sp_r slow_sp_e 0 0 rppd w=1u l=9.3u m=3 b=0
xslow_sn_r slow_sn_e 0 0 rppd w=1u l=9.3u m=3 b=0
xslow_pp slow_pn slow_p slow_pe 0 npn13G2 Nx=2
xslow_pn slow_pp slow_n slow_pe 0 npn13G2 Nx=2
xslow_rp vcc slow_pp 0 rppd w=1u l=0.7u m=1 b=0
xslow_rn vcc slow_pn 0 rppd w=1u l=0.7u m=1 b=0
xslow_ta slow_pe vbn slow_ta_e 0 npn13G2 Nx=6
xslow_tb slow_pe vbn slow_tb_e 0 npn13G2 Nx=6
xslow_ra slow_ta_e 0 0 rppd w=1u l=9.3u m=6 b=0
xslow_rb slow_tb_e 0 0 rppd w=1u l=9.3u m=6 b=0

.control
set num_threads=1
option method=trap
tran 1p 22n 0 1p

let out = v(out_p) - v(out_n)
let slow = v(slow_p) - v(slow_n)
meas tran vdd_level avg v(vdd_dut) from=1n to=2n
meas tran vcc_level avg v(vcc_dut) from=1n to=2n
let half = vdd_level/2

* third enabled cycle
meas tran t_in_rise when v(in)=half rise=3
meas tran t_out_rise when out=0 rise=3
meas tran t_in_fall when v(in)=half fall=3
meas tran t_out_fall when out=0 fall=3
meas tran t_slow_in when v(in_slow)=half rise=3
meas tran t_slow_out when slow=0 rise=3
meas tran settled_high max out from=6.5n to=7n
meas tran settled_low min out from=8.5n to=9n
let level20 = settled_low + 0.2*(settled_high - settled_low)
let level80 = settled_low + 0.8*(settled_high - settled_low)
meas tran t20 when out=level20 rise=3
meas tran t80 when out=level80 rise=3
meas tran high_p max v(out_p) from=9.6n to=10.8n
meas tran low_p min v(out_p) from=11.6n to=12.8n
meas tran held_max max out from=15n to=22n
meas tran held_min min out from=15n to=22n
meas tran held_p avg v(out_p) from=15n to=22n
meas tran i_vcc avg i(vcc_dut) from=5n to=13n
let static = v(static_p) - v(static_n)
meas tran t_static_rise when static=0 rise=3
meas tran t_static_fall when static=0 fall=3
meas tran static_high max v(static_p) from=9.6n to=10.8n
meas tran static_low min v(static_p) from=11.6n to=12.8n
meas tran static_settled_high max static from=6.5n to=7n
meas tran static_settled_low min static from=8.5n to=9n
let static20 = static_settled_low + 0.2*(static_settled_high - static_settled_low)
let static80 = static_settled_low + 0.8*(static_settled_high - static_settled_low)
meas tran static_t20 when static=static20 rise=3
meas tran static_t80 when static=static80 rise=3
meas tran static_held_max max static from=15n to=22n
meas tran i_static_cc avg i(vcc_static) from=5n to=13n
meas tran i_static_dd avg i(vdd_static) from=5n to=13n
meas tran i_vdd avg i(vdd_dut) from=5n to=13n

let delay_rise_ps = (t_out_rise - t_in_rise)*1e12
let delay_fall_ps = (t_out_fall - t_in_fall)*1e12
let out_rise_ps = (t80 - t20)*1e12
let swing_mv = (high_p - low_p)*1e3
let slope_shift_ps = (t_slow_out - t_slow_in)*1e12 - delay_rise_ps
let en0_diff_max_mv = held_max*1e3
let en0_diff_min_mv = held_min*1e3
let en0_out_p_below_vcc_mv = (vcc_level - held_p)*1e3
let vcc_ua = -i_vcc*1e6
let vdd_ua = -i_vdd*1e6
let vcc_mw = -i_vcc*vcc_level*1e3
let vdd_mw = -i_vdd*vdd_level*1e3
let static_delay_ps = (t_static_rise - t_in_rise + t_static_fall - t_in_fall)/2*1e12
let static_rise_ps = (static_t80 - static_t20)*1e12
let static_swing_mv = (static_high - static_low)*1e3
let static_en0_max_mv = static_held_max*1e3
let static_mw = -(i_static_cc*vcc_level + i_static_dd*vdd_level)*1e3
echo "static_delay_ps = $&static_delay_ps"
echo "static_rise_ps = $&static_rise_ps"
echo "static_swing_mv = $&static_swing_mv"
echo "static_en0_max_mv = $&static_en0_max_mv"
echo "static_mw = $&static_mw"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "out_rise_ps = $&out_rise_ps"
echo "swing_mv = $&swing_mv"
echo "slope_shift_ps = $&slope_shift_ps"
echo "en0_diff_max_mv = $&en0_diff_max_mv"
echo "en0_diff_min_mv = $&en0_diff_min_mv"
echo "en0_out_p_below_vcc_mv = $&en0_out_p_below_vcc_mv"
echo "vcc_ua = $&vcc_ua"
echo "vdd_ua = $&vdd_ua"
echo "vcc_mw = $&vcc_mw"
echo "vdd_mw = $&vdd_mw"
.endc
.end
