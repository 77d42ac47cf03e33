cml_div2 chain, division range, clock-to-q and reset release
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/bias.spice
.include ../build/netlists/cml_div2.spice

.param freq=4e9 edge=25p
.param period={1/freq} low={vcc-0.3} high={vcc}
.param first=0.2n release_a={first+4.25*period}
.param reset_b={release_a+76*period} release_c={reset_b+4.5*period}

* supplies, each divider on its own source
vcc_bench vcc 0 {vcc}
vdd_bench vdd 0 {vdd}
vcc_first vcc_first 0 {vcc}
vcc_second vcc_second 0 {vcc}

* bias cell, its current outputs into diode-connected PMOS
xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
xpump_load ipump ipump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xv2i_load iv2i iv2i vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* ring tap clock, rising crossings at first + k period, through 250 Ohm
vck_p ck_src_p 0 pulse({low} {high} {first-edge/2} {edge} {edge} {period/2-edge} {period})
vck_n ck_src_n 0 pulse({high} {low} {first-edge/2} {edge} {edge} {period/2-edge} {period})
rck_p ck_src_p ck_p 250
rck_n ck_src_n ck_n 250

* reset held from the start, released in the clock's high phase, then again in its low phase
vrst_p rst_src_p 0 pwl(0 {high} {release_a-25p} {high} {release_a+25p} {low}
+ {reset_b-25p} {low} {reset_b+25p} {high} {release_c-25p} {high} {release_c+25p} {low})
vrst_n rst_src_n 0 pwl(0 {low} {release_a-25p} {low} {release_a+25p} {high}
+ {reset_b-25p} {high} {reset_b+25p} {low} {release_c-25p} {low} {release_c+25p} {high})
rrst_p rst_src_p rst_p 250
rrst_n rst_src_n rst_n 250

* tap, divider, divider, cml2cmos input stand-in
xfirst ck_p ck_n rst_p rst_n half_p half_n vbn vcc_first 0 cml_div2
xsecond half_p half_n rst_p rst_n quarter_p quarter_n vbn vcc_second 0 cml_div2
xfollow_p vcc quarter_p follow_p 0 npn13G2 Nx=1
xfollow_n vcc quarter_n follow_n 0 npn13G2 Nx=1
xsink_p follow_p vbn sink_p 0 npn13G2 Nx=3
xsink_n follow_n vbn sink_n 0 npn13G2 Nx=3
xrsink_p sink_p 0 0 rppd w=1u l=9.3u m=3 b=0
xrsink_n sink_n 0 0 rppd w=1u l=9.3u m=3 b=0

* estimated wire on each divider output, about 5 fF a side
xwhalf_p half_p 0 cap_cmim w=1.8u l=1.8u m=1
xwhalf_n half_n 0 cap_cmim w=1.8u l=1.8u m=1
xwquarter_p quarter_p 0 cap_cmim w=1.8u l=1.8u m=1
xwquarter_n quarter_n 0 cap_cmim w=1.8u l=1.8u m=1

.control
set num_threads=1
option method=trap
let fmax_ok = 0
let fmin_ok = 100
let phase_mismatch_runs = 0
let ck_to_q_ps = 0
let second_ck_to_q_ps = 0
let reset_count = 0
let reset_count_first = 0
let first_ua = 0
let second_ua = 0
let pair_mw = 0
let reset_low_mv = 0

* 4 GHz first, it also gives the timing figures. The sweep starts at 2 GHz, well below the 3.0 to
* 4.0 GHz of lock, because 1 GHz alone took a third of the run time.
foreach f 4e9 2e9 3e9 5e9 5.5e9 6.5e9 8e9
  alterparam freq=$f
  reset
  let fnow = $f
  let per = 1/fnow

  * a 5 ps ceiling on the step, the bias cell stalls on 10 ps steps at 2 GHz
  let stop = per*96 + 1.5n
  let most = per/50 lt 5p ? per/50 : 5p
  let step = most
  tran $&step $&stop 0 $&most
  let finished = time[length(time)-1] ge 0.999*stop

  let ck = v(ck_p) - v(ck_n)
  let half = v(half_p) - v(half_n)
  let quarter = v(quarter_p) - v(quarter_n)
  let n = length(time)
  let t_a = 0.2n + 4.25*per
  let t_c = t_a + 80.5*per

  * rising crossings of both levels in a window of exactly 64 input periods
  let window = (time[1,n-1] gt t_a+8.5*per) * (time[1,n-1] lt t_a+72.5*per)
  let s = half gt 0.1
  let half_hi = mean(window*((s[1,n-1] - s[0,n-2]) gt 0))*(n-1)
  let s = half gt -0.1
  let half_lo = mean(window*((s[1,n-1] - s[0,n-2]) gt 0))*(n-1)
  let s = quarter gt 0.1
  let quarter_hi = mean(window*((s[1,n-1] - s[0,n-2]) gt 0))*(n-1)
  let s = quarter gt -0.1
  let quarter_lo = mean(window*((s[1,n-1] - s[0,n-2]) gt 0))*(n-1)
  let divides = (abs(half_hi - 32) lt 0.5) * (abs(half_lo - 32) lt 0.5) * (abs(quarter_hi - 16) lt 0.5) * (abs(quarter_lo - 16) lt 0.5)

  * held low under reset with the clock running
  let held = (time gt 0.5n) * (time lt t_a)
  let reset_high = vecmax(held*(quarter + 1)) - 1
  let reset_high_half = vecmax(held*(half + 1)) - 1
  let holds = (reset_high lt -0.1) * (reset_high_half lt -0.1)

  * input edge that first raises each output after each release
  let after_a = (time gt t_a) * (quarter gt 0)
  let q_a = vecmin(time + (after_a eq 0))
  let after_c = (time gt t_c) * (quarter gt 0)
  let q_c = vecmin(time + (after_c eq 0))
  let count_a = floor((q_a - 0.2n)/per) - floor((t_a - 0.2n)/per)
  let count_c = floor((q_c - 0.2n)/per) - floor((t_c - 0.2n)/per)
  let after_a = (time gt t_a) * (half gt 0)
  let h_a = vecmin(time + (after_a eq 0))
  let half_count_a = floor((h_a - 0.2n)/per) - floor((t_a - 0.2n)/per)
  let in_range = (fnow ge 2e9) * (fnow le 5.5e9)
  let phase_mismatch_runs = phase_mismatch_runs + in_range*(count_a ne count_c)

  let good = divides * holds * finished
  let fghz = fnow/1e9
  let fmax_ok = good * (fghz gt fmax_ok) ? fghz : fmax_ok
  let fmin_ok = good * (fghz lt fmin_ok) ? fghz : fmin_ok
  echo "at $&fghz GHz: counts $&half_hi $&half_lo $&quarter_hi $&quarter_lo, divides $&divides, held in reset $&holds, first output edge on input edge $&count_a and $&count_c"

  if fnow eq 4e9
    meas tran t_half when half=0 rise=10
    let before = t_half - per
    meas tran t_ck when ck=0 rise=1 from=$&before
    meas tran t_quarter when quarter=0 rise=1 from=$&before
    let before = t_quarter - 2*per
    meas tran t_half_before when half=0 rise=1 from=$&before
    meas tran i_first avg i(vcc_first) from=5n to=15n
    meas tran i_second avg i(vcc_second) from=5n to=15n
    let ck_to_q_ps = (t_half - t_ck)*1e12
    let second_ck_to_q_ps = (t_quarter - t_half_before)*1e12
    let reset_count = count_a
    let reset_count_first = half_count_a
    let first_ua = -i_first*1e6
    let second_ua = -i_second*1e6
    let pair_mw = -(i_first + i_second)*v(vcc)[0]*1e3
    let reset_low_mv = reset_high*1e3
  end
end

echo "div2_fmax_ok_ghz = $&fmax_ok"
echo "div2_fmin_ok_ghz = $&fmin_ok"
echo "ck_to_q_ps = $&ck_to_q_ps"
echo "second_ck_to_q_ps = $&second_ck_to_q_ps"
echo "reset_count = $&reset_count"
echo "reset_count_first = $&reset_count_first"
echo "reset_phase_mismatch_2_to_5g5 = $&phase_mismatch_runs"
echo "reset_held_max_mv = $&reset_low_mv"
echo "first_div2_ua = $&first_ua"
echo "second_div2_ua = $&second_ua"
echo "dividers_mw = $&pair_mw"
.endc
.end
