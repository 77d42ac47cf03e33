cml2cmos pulse width, delay and duty cycle
.param low={vcc-0.3}
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/cml2cmos.spice
.include ../build/netlists/bias.spice

* supplies, each cell on its own pair
vcc_pulse vcc_pulse 0 {vcc}
vdd_pulse vdd_pulse 0 {vdd}
vcc_clock vcc_clock 0 {vcc}
vdd_clock vdd_clock 0 {vdd}
vcc_bench vcc 0 {vcc}
vdd_bench vdd 0 {vdd}

* bias cell, its pump and v2i currents into diode loads
xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
xbias_pump ipump ipump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xbias_v2i iv2i iv2i vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* level-1 CML pulses through 250 Ohm, 25 ps edges: 1 ns after a long idle, 1 ns after a 1 ns gap, then 2 ns
vpulse_p pulse_src_p 0 pwl(0 {low} 5n {low} 5.025n {vcc} 6n {vcc} 6.025n {low}
+ 7n {low} 7.025n {vcc} 8n {vcc} 8.025n {low} 11n {low} 11.025n {vcc} 13n {vcc} 13.025n {low})
vpulse_n pulse_src_n 0 pwl(0 {vcc} 5n {vcc} 5.025n {low} 6n {low} 6.025n {vcc}
+ 7n {vcc} 7.025n {low} 8n {low} 8.025n {vcc} 11n {vcc} 11.025n {low} 13n {low} 13.025n {vcc})
rpulse_p pulse_src_p pulse_p 250
rpulse_n pulse_src_n pulse_n 250

* 1.4 GHz level-1 CML clock through 250 Ohm
vclock_p clock_src_p 0 pulse({low} {vcc} 1n 25p 25p 332.14p 714.29p)
vclock_n clock_src_n 0 pulse({vcc} {low} 1n 25p 25p 332.14p 714.29p)
rclock_p clock_src_p clock_p 250
rclock_n clock_src_n clock_n 250

xpulse pulse_p pulse_n pulse_out vbn 0 vcc_pulse vdd_pulse 0 cml2cmos
xclock clock_p clock_n clock_out vbn 0 vcc_clock vdd_clock 0 cml2cmos

* load: 10 fF and a small inverter on each output
xpulse_c pulse_out 0 cap_cmim w=2.5u l=2.5u m=1
xpulse_ip pulse_load pulse_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpulse_in pulse_load pulse_out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclock_c clock_out 0 cap_cmim w=2.5u l=2.5u m=1
xclock_ip clock_load clock_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclock_in clock_load clock_out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
option method=trap
tran 1p 15n 0 1p

meas tran vdd_level avg v(vdd_clock) from=0.5n to=0.9n
meas tran vcc_level avg v(vcc_clock) from=0.5n to=0.9n
let half = vdd_level/2
let pulse_in = v(pulse_p) - v(pulse_n)
let clock_in = v(clock_p) - v(clock_n)

* first pulse after idle, then the one after a 1 ns gap
meas tran t_in_rise when pulse_in=0 rise=1
meas tran t_out_rise when v(pulse_out)=half rise=1
meas tran t_in_fall when pulse_in=0 fall=1
meas tran t_out_fall when v(pulse_out)=half fall=1
meas tran t_in_rise2 when pulse_in=0 rise=2
meas tran t_out_rise2 when v(pulse_out)=half rise=2
meas tran t_in_rise3 when pulse_in=0 rise=3
meas tran t_out_rise3 when v(pulse_out)=half rise=3
meas tran t_out_fall3 when v(pulse_out)=half fall=3
meas tran pulse_high max v(pulse_out) from=5.5n to=6n
meas tran pulse_low min v(pulse_out) from=9n to=11n

* 1.4 GHz clock, cycles 6 to 13
meas tran t_clock_in when clock_in=0 rise=6
meas tran t_clock_rise when v(clock_out)=half rise=6
meas tran t_clock_fall when v(clock_out)=half fall=6
meas tran t_clock_next when v(clock_out)=half rise=13
meas tran t_clock_last when v(clock_out)=half fall=13
meas tran clock_high max v(clock_out) from=5n to=10n
meas tran clock_low min v(clock_out) from=5n to=10n
meas tran i_vcc avg i(vcc_clock) from=4.57n to=9.57n
meas tran i_vdd avg i(vdd_clock) from=4.57n to=9.57n
meas tran i_vdd_idle avg i(vdd_pulse) from=2n to=4n

let delay_rise_ps = (t_out_rise - t_in_rise)*1e12
let delay_fall_ps = (t_out_fall - t_in_fall)*1e12
let pulse_out_ns = (t_out_fall - t_out_rise)*1e9
let pulse2ns_out_ns = (t_out_fall3 - t_out_rise3)*1e9
let rise_history_ps = (t_out_rise2 - t_in_rise2)*1e12 - delay_rise_ps
let pulse_high_v = pulse_high
let pulse_low_v = pulse_low
let clock_delay_ps = (t_clock_rise - t_clock_in)*1e12
let duty_pct = 100*(t_clock_fall - t_clock_rise)/((t_clock_next - t_clock_rise)/7)
let duty_last_pct = 100*(t_clock_last - t_clock_next)/((t_clock_next - t_clock_rise)/7)
let clock_high_v = clock_high
let clock_low_v = clock_low
let vcc_ua = -i_vcc*1e6
let vdd_ua = -i_vdd*1e6
let vdd_idle_ua = -i_vdd_idle*1e6
let vcc_mw = -i_vcc*vcc_level*1e3
let vdd_mw = -i_vdd*vdd_level*1e3
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "pulse_out_ns = $&pulse_out_ns"
echo "pulse2ns_out_ns = $&pulse2ns_out_ns"
echo "rise_history_ps = $&rise_history_ps"
echo "pulse_high_v = $&pulse_high_v"
echo "pulse_low_v = $&pulse_low_v"
echo "clock_delay_ps = $&clock_delay_ps"
echo "duty_pct = $&duty_pct"
echo "duty_last_pct = $&duty_last_pct"
echo "clock_high_v = $&clock_high_v"
echo "clock_low_v = $&clock_low_v"
echo "vcc_ua = $&vcc_ua"
echo "vdd_ua = $&vdd_ua"
echo "vdd_idle_ua = $&vdd_idle_ua"
echo "vcc_mw = $&vcc_mw"
echo "vdd_mw = $&vdd_mw"
.endc
.end
