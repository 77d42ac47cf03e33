select window, request flop, injection mask, skip and open release at 4 GHz
.param period=250p edge=25p
.param low={vcc-0.3}
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/select.spice
.include ../build/netlists/bias.spice
.include ../build/netlists/cmos2cml.spice

* supplies, the cell's own kept apart from the bench's
vcc_dut vcc_dut 0 {vcc}
vcc_bench vcc 0 {vcc}
vdd_bench vdd 0 {vdd}

* bias cell, its pump and v2i sinks parked on vdd
xbias vbn vlow ipump iv2i vcc vdd 0 bias
rpump vdd ipump 10k
rv2i vdd iv2i 10k

* 4 GHz tap clock through 250 Ohm, static high until 2 ns so the first edge falls
vclock_p clock_src_p 0 pulse({vcc} {low} 2n {edge} {edge} {period/2-edge} {period})
vclock_n clock_src_n 0 pulse({low} {vcc} 2n {edge} {edge} {period/2-edge} {period})
rclock_p clock_src_p clk_p 250
rclock_n clock_src_n clk_n 250

* f/4 divider clock through 250 Ohm, rising 0.8 period after a clock rise
* At this phase R0's output reaches R1 near the clock rise, midway between the falls that close R1.
vdiv_p div_src_p 0 pulse({low} {vcc} {2n+1.3*period} {edge} {edge} {2*period-edge} {4*period})
vdiv_n div_src_n 0 pulse({vcc} {low} {2n+1.3*period} {edge} {edge} {2*period-edge} {4*period})
rdiv_p div_src_p div_p 250
rdiv_n div_src_n div_n 250

* terminal count from the TSPC, 4 periods high in 16, through its cmos2cml
* Its CML edge lands 2.8 periods after a div fall, well clear of the sampling div rise.
vtc tc_src 0 pulse(0 {vdd} 3.45n 30p 30p {4*period-30p} {16*period})
rtc tc_src tc_cmos 100
ren vdd tc_enable 1k
xtc tc_cmos tc_enable tc_p tc_n vbn vcc vdd 0 cmos2cml

* 250 MHz reference near the window centre
* The fourth edge comes 75 ps before its clock edge, so that window must be skipped.
vref_p ref_src_p 0 pwl(0 {low} 4.75n {low} 4.775n {vcc} 6.75n {vcc} 6.775n {low}
+ 8.75n {low} 8.775n {vcc} 10.75n {vcc} 10.775n {low}
+ 12.75n {low} 12.775n {vcc} 14.75n {vcc} 14.775n {low}
+ 16.55n {low} 16.575n {vcc} 18.75n {vcc} 18.775n {low}
+ 20.75n {low} 20.775n {vcc} 22.75n {vcc} 22.775n {low}
+ 24.75n {low} 24.775n {vcc})
vref_n ref_src_n 0 pwl(0 {vcc} 4.75n {vcc} 4.775n {low} 6.75n {low} 6.775n {vcc}
+ 8.75n {vcc} 8.775n {low} 10.75n {low} 10.775n {vcc}
+ 12.75n {vcc} 12.775n {low} 14.75n {low} 14.775n {vcc}
+ 16.55n {vcc} 16.575n {low} 18.75n {low} 18.775n {vcc}
+ 20.75n {vcc} 20.775n {low} 22.75n {low} 22.775n {vcc}
+ 24.75n {vcc} 24.775n {low})
rref_p ref_src_p ref_p 250
rref_n ref_src_n ref_n 250

* mask over the third window, open until 1 ns
vmask_p mask_src_p 0 pwl(0 {low} 11.75n {low} 11.775n {vcc} 13.75n {vcc} 13.775n {low})
vmask_n mask_src_n 0 pwl(0 {vcc} 11.75n {vcc} 11.775n {low} 13.75n {low} 13.775n {vcc})
rmask_p mask_src_p mask_p 250
rmask_n mask_src_n mask_n 250
vopen_p open_src_p 0 pwl(0 {vcc} 1n {vcc} 1.025n {low})
vopen_n open_src_n 0 pwl(0 {low} 1n {low} 1.025n {vcc})
ropen_p open_src_p open_p 250
ropen_n open_src_n open_n 250

xdut clk_p clk_n div_p div_n tc_p tc_n ref_p ref_n mask_p mask_n open_p open_n
+ sel_p sel_n win_p win_n vbn vcc_dut 0 select

* second copy with the clock crossed, so it leaves open with the clock static low
xlow clk_n clk_p div_p div_n tc_p tc_n ref_p ref_n mask_p mask_n open_p open_n
+ sel2_p sel2_n win2_p win2_n vbn vcc 0 select

* loads: inj_mux select followers on sel, edge_gate enable followers on win
.subckt follower_pair in_p in_n vbn vcc vss
xq_p vcc in_p out_p vss npn13G2 Nx=1
xq_n vcc in_n out_n vss npn13G2 Nx=1
xs_p out_p vbn e_p vss npn13G2 Nx=1
xs_n out_n vbn e_n vss npn13G2 Nx=1
xr_p e_p vss vss rppd w=1e-6 l=9.3e-6 m=1 b=0
xr_n e_n vss vss rppd w=1e-6 l=9.3e-6 m=1 b=0
cwire_p in_p vss 10f
cwire_n in_n vss 10f
.ends
xsel_load sel_p sel_n vbn vcc 0 follower_pair
xwin_load win_p win_n vbn vcc 0 follower_pair
xsel2_load sel2_p sel2_n vbn vcc 0 follower_pair
xwin2_load win2_p win2_n vbn vcc 0 follower_pair

.options method=trap
.control
set num_threads=1
tran 1p 25.75n 0 5p

let clock = v(clk_p) - v(clk_n)
let sel = v(sel_p) - v(sel_n)
let win = v(win_p) - v(win_n)
let sel2 = v(sel2_p) - v(sel2_n)

* second tc window (the first rise is the release of open)
meas tran win_rise when win=0 rise=3
meas tran win_fall when win=0 fall=3
meas tran sel_rise when sel=0 rise=2
let search = win_rise - 250p
meas tran clock_rise when clock=0 rise=1 td=$&search
let window_delay_ps = (win_rise - clock_rise) * 1e12
let window_width_pct = (win_fall - win_rise) / 250p * 100
echo window_delay_ps = $&window_delay_ps
let sel_after_win_ps = (sel_rise - win_rise) * 1e12
echo window_width_pct = $&window_width_pct
echo sel_after_win_ps = $&sel_after_win_ps

* output levels and edge
meas tran sel_top max v(sel_p) from=4.25n to=24.25n
meas tran sel_bottom min v(sel_p) from=4.25n to=24.25n
let edge_search = sel_rise - 100p
let sel_amplitude = sel_top - sel_bottom
let sel_20 = -0.6 * sel_amplitude
let sel_80 = 0.6 * sel_amplitude
meas tran sel_edge_start when sel=$&sel_20 rise=1 td=$&edge_search
meas tran sel_edge_end when sel=$&sel_80 rise=1 td=$&edge_search
let sel_high_below_vcc_mv = (v(vcc_dut)[0] - sel_top) * 1000
let sel_swing_mv = sel_amplitude * 1000
let sel_rise_20_80_ps = (sel_edge_end - sel_edge_start) * 1e12
echo sel_high_below_vcc_mv = $&sel_high_below_vcc_mv
echo sel_swing_mv = $&sel_swing_mv
echo sel_rise_20_80_ps = $&sel_rise_20_80_ps

* terminal count path delay, CMOS 50% to CML crossing
let tc = v(tc_p) - v(tc_n)
let half_vdd = v(vdd)[0] / 2
meas tran tc_cmos_rise when v(tc_cmos)=$&half_vdd rise=1
meas tran tc_cml_rise when tc=0 rise=1
let tc_delay_ps = (tc_cml_rise - tc_cmos_rise) * 1e12
echo tc_delay_ps = $&tc_delay_ps

* rising crossings inside a time span
let points = length(time)
let sel_high = sel gt 0
let win_high = win gt 0
let sel_step = sel_high[1,points-1] gt sel_high[0,points-2]
let win_step = win_high[1,points-1] gt win_high[0,points-2]
let later = time[1,points-1]
let after_start = later gt 2.5n
let span_masked = (later gt 11.85n) and (later lt 13.65n)
let span_skipped = (later gt 15.85n) and (later lt 17.65n)
let span_normal = ((later gt 2.5n) and (later lt 11.65n)) or (later gt 19.75n)
let steps = points - 1
let windows_per_16 = mean(win_step * after_start) * steps / 6
let sel_masked_count = mean(sel_step * span_masked) * steps
let sel_skipped_count = mean(sel_step * span_skipped) * steps
let sel_normal_count = mean(sel_step * span_normal) * steps
echo windows_per_16 = $&windows_per_16
echo sel_masked_count = $&sel_masked_count
echo sel_skipped_count = $&sel_skipped_count
echo sel_normal_count = $&sel_normal_count
meas tran sel_masked_peak max sel from=11.85n to=13.65n
meas tran sel_skipped_peak max sel from=15.85n to=17.65n
let sel_masked_peak_mv = sel_masked_peak * 1000
let sel_skipped_peak_mv = sel_skipped_peak * 1000
echo sel_masked_peak_mv = $&sel_masked_peak_mv
echo sel_skipped_peak_mv = $&sel_skipped_peak_mv

* request flop, first sampling div edge to its output
let divider = v(div_p) - v(div_n)
let sampled = v(xdut.sampled_p) - v(xdut.sampled_n)
meas tran tc_first_rise when tc=0 rise=1
meas tran div_sample when divider=0 rise=1 td=$&tc_first_rise
meas tran sampled_rise when sampled=0 rise=1
meas tran r1_close when clock=0 fall=1 td=$&sampled_rise
let div_to_request_ps = (sampled_rise - div_sample) * 1e12
let request_to_clock_fall_ps = (r1_close - sampled_rise) * 1e12
echo div_to_request_ps = $&div_to_request_ps
echo request_to_clock_fall_ps = $&request_to_clock_fall_ps

* each tc cycle: windows, and clock rises from the sampling div edge to the window
let clock_high = clock gt 0
let clock_step = clock_high[1,points-1] gt clock_high[0,points-2]
let clocks_min = 100
let clocks_max = 0
let windows_min = 100
let windows_max = 0
let cycle = 1
repeat 6
  meas tran tc_cycle when tc=0 rise=$&cycle
  meas tran div_cycle when divider=0 rise=1 td=$&tc_cycle
  let window_index = cycle + 1
  meas tran win_cycle when win=0 rise=$&window_index
  let between = (later gt div_cycle) and (later lt win_cycle)
  let clocks = mean(clock_step * between) * steps
  let cycle_span = (later gt div_cycle) and (later lt div_cycle + 16 * 250p)
  let windows = mean(win_step * cycle_span) * steps
  let clocks_min = clocks_min * (clocks_min le clocks) + clocks * (clocks lt clocks_min)
  let clocks_max = clocks_max * (clocks_max ge clocks) + clocks * (clocks gt clocks_max)
  let windows_min = windows_min * (windows_min le windows) + windows * (windows lt windows_min)
  let windows_max = windows_max * (windows_max ge windows) + windows * (windows gt windows_max)
  let cycle = cycle + 1
end
echo div_to_window_clocks_min = $&clocks_min
echo div_to_window_clocks_max = $&clocks_max
echo windows_per_16_min = $&windows_min
echo windows_per_16_max = $&windows_max
let window_check = (windows_min eq 1) and (windows_max eq 1) and (clocks_min eq clocks_max) and (clocks_min ge 1) and (clocks_max le 2)
echo window_check = $&window_check

* open release with the clock static high (first edge falls at 2 ns)
meas tran sel_held_min find sel at=1.99n
meas tran win_during_open find win at=0.9n
meas tran sel_during_open find sel at=0.9n
meas tran sel_fall when sel=0 fall=1
meas tran first_edge when clock=0 fall=1
let sel_held_mv = sel_held_min * 1000
let sel_fall_after_first_edge_ps = (sel_fall - first_edge) * 1e12
let sel_open_mv = sel_during_open * 1000
let win_open_mv = win_during_open * 1000
echo sel_during_open_mv = $&sel_open_mv
echo win_during_open_mv = $&win_open_mv
echo sel_held_after_open_mv = $&sel_held_mv
echo sel_fall_after_first_edge_ps = $&sel_fall_after_first_edge_ps

* open release with the clock static low (first edge rises at 2 ns)
meas tran sel2_held find sel2 at=1.99n
meas tran sel2_fall when sel2=0 fall=1
let sel2_held_mv = sel2_held * 1000
let sel_fall_after_first_rise_ps = (sel2_fall - first_edge) * 1e12
echo sel_held_static_low_mv = $&sel2_held_mv
echo sel_fall_after_first_rise_ps = $&sel_fall_after_first_rise_ps

* cell supply over whole tc cycles
meas tran icc_avg avg i(vcc_dut) from=4.25n to=24.25n
meas tran supply avg v(vcc_dut) from=4.25n to=24.25n
let select_icc_ma = -icc_avg * 1000
let select_power_mw = select_icc_ma * supply
echo select_icc_ma = $&select_icc_ma
echo select_power_mw = $&select_power_mw
.endc
.end
