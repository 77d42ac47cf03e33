* pfd reset width, pulse swing and small-offset gain into the charge pump
.param offset=0
.param clear_level=0
.param clear_end=6n
.param tref=1n
.param width=2n
.param period=4n
.param edge=40p
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/netlists/pfd.spice
.include ../build/netlists/charge_pump.spice
.include ../build/netlists/bias.spice

* supplies; the input drivers, the pump and the bias have their own, so that the power is the PFD's
vsupply vdd 0 {vdd}
vground vss 0 0
vdrive vdd_drive 0 {vdd}
vpump vdd_pump 0 {vdd}
vbias_vcc vcc 0 {vcc}

* edge-gate outputs as the cml2cmos output stage drives them, about 35 ps 10-90%
vref refsource 0 pulse({vdd} 0 {tref} {edge} {edge} {width-edge} {period})
rref refsource refdrive 200
xrefp ref refdrive vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xrefn ref refdrive 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vring ringsource 0 pulse({vdd} 0 {tref+offset} {edge} {edge} {width-edge} {period})
rring ringsource ringdrive 200
xringp ring ringdrive vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xringn ring ringdrive 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* restart clear through 1 kOhm, as the logic drives it
vclear clearsource 0 pwl(0 {clear_level*vdd} {clear_end} {clear_level*vdd} {clear_end+50p} 0)
rclear clearsource clear 1k

xdut ref ring clear up upb dn dnb early late vdd vss pfd

* the next stage: the charge pump's gate drivers, pumping at code 6 into vctrl held at 0.6 V
xbias vbn vlow ipump iv2i vcc vdd_pump 0 bias
xiv2i iv2i iv2i vdd_pump vdd_pump sg13_lv_pmos w=4u l=1u ng=1 m=8
xpump up upb dn dnb hold pre_en preset c0 c1 c2 c3 ipump vctrl vdd_pump 0 charge_pump
xcint vctrl 0 cap_cmim w=36.5u l=36.5u m=1
vforce force 0 0.6
rforce force vctrl 1
rhold hold 0 1k
rpre_en pre_en 0 1k
rpreset preset force 10k
rc0 c0 0 1k
rc1 c1 vdd_pump 1k
rc2 c2 vdd_pump 1k
rc3 c3 0 1k
xcearly early vss cap_cmim w=2u l=2u
xclate late vss cap_cmim w=2u l=2u

.control
set num_threads=1
set unit = _ps
option method=trap reltol=1e-4

* ring edge delay against ref, positive when the ring lags; zero sits in the middle
let offsets = vector(11)
let offsets[0] = -50e-12
let offsets[1] = -35e-12
let offsets[2] = -20e-12
let offsets[3] = -10e-12
let offsets[4] = -5e-12
let offsets[5] = 0
let offsets[6] = 5e-12
let offsets[7] = 10e-12
let offsets[8] = 20e-12
let offsets[9] = 35e-12
let offsets[10] = 50e-12
let runs = length(offsets)
let middle = 5
let step = 0.25e-12

* every figure starts at a failing value and is written only by a run that finished
let valid = vector(runs) * 0
let edges_ok = vector(runs) * 0
let overlap = vector(runs) * 0 + 1000
let difference = vector(runs) * 0
let area = vector(runs) * 0
let skew = vector(runs) * 0 + 1000
let peak = vector(runs) * 0
let current = vector(runs) * 0
let supply = vector(2) * 0
let input_edge = vector(2) * 0 + 1000
let clear_result = vector(2) * 0

* clear held over the second pair and released while both inputs are high; nothing may fire
* before the third pair, which must come out whole
alterparam clear_level = 1
reset
tran $&step 13e-9 0 1e-12
linearize v(up) v(dn) v(upb) v(dnb) v(vdd)
let level = mean(v(vdd))
let held = (time gt 0.5e-9) * (time lt 8.7e-9)
let later = (time gt 8.7e-9) * (time lt 12.7e-9)
let quiet = (vecmax(v(up) * held) lt 0.1 * level) & (vecmax(v(dn) * held) lt 0.1 * level)
let quiet = quiet & (vecmin(v(upb) + 10 * (1 - held)) gt 0.9 * level)
let quiet = quiet & (vecmin(v(dnb) + 10 * (1 - held)) gt 0.9 * level)
let fired = (vecmax(v(up) * later) gt 0.5 * level) & (vecmax(v(dn) * later) gt 0.5 * level)
if time[length(time) - 1] ge 12.99e-9
  let clear_result[0] = quiet & fired
end
destroy all
alterparam clear_level = 0

* second pulse pair of each run, after the start-up state has cleared
let start = 1e-9 + 4e-9 - 0.3e-9
let stop = start + 4e-9
let tstop = 9e-9

let run = 0
while run < runs
  let shift = offsets[run]
  alterparam offset = $&shift
  reset
  tran $&step $&tstop 0 1e-12
  linearize v(up) v(upb) v(dn) v(dnb) v(ref) v(vdd) vsupply#branch
  let finished = time[length(time) - 1] ge 0.999 * tstop
  let level = mean(v(vdd))
  let vhalf = level / 2
  let points = length(time)
  let before = time[0,points-2]
  let window = (before gt start) * (before lt stop)

  * one 50% crossing each way per output in the window
  let count = 0
  foreach name up upb dn dnb
    let signal = v($name)
    let first = signal[0,points-2]
    let second = signal[1,points-1]
    let slope = second - first
    let slope = slope + (slope eq 0)
    let crossing = before + step * (vhalf - first) / slope
    let rising = (first lt vhalf) * (second ge vhalf) * window
    let falling = (first ge vhalf) * (second lt vhalf) * window
    let rises = mean(rising) * length(rising)
    let falls = mean(falling) * length(falling)
    let missing = (abs(rises - 1) gt 0.5) + (abs(falls - 1) gt 0.5)
    let count = count + missing
    let missing_$name = missing
    let rise_$name = mean(rising * crossing) * length(rising)
    let fall_$name = mean(falling * crossing) * length(falling)
  end

  let count_true = missing_up + missing_dn

  * input edge, 10 to 90%, from the zero-offset run
  if run = middle
    let first = v(ref)[0,points-2]
    let second = v(ref)[1,points-1]
    let slope = second - first
    let slope = slope + (slope eq 0)
    let low_cross = (first lt 0.1 * level) * (second ge 0.1 * level) * window
    let high_cross = (first lt 0.9 * level) * (second ge 0.9 * level) * window
    let low_time = mean(low_cross * (before + step * (0.1 * level - first) / slope)) * length(low_cross)
    let high_time = mean(high_cross * (before + step * (0.9 * level - first) / slope)) * length(high_cross)
    let lows = mean(low_cross) * length(low_cross)
    let highs = mean(high_cross) * length(high_cross)
    if (abs(lows - 1) lt 0.5) & (abs(highs - 1) lt 0.5)
      let input_edge[0] = (high_time - low_time) * 1e12
    end
  end

  let last_rise = rise_up
  if rise_dn gt rise_up
    let last_rise = rise_dn
  end
  let first_fall = fall_up
  if fall_dn lt fall_up
    let first_fall = fall_dn
  end
  let skews = vector(4)
  let skews[0] = abs(fall_upb - rise_up)
  let skews[1] = abs(rise_upb - fall_up)
  let skews[2] = abs(fall_dnb - rise_dn)
  let skews[3] = abs(rise_dnb - fall_dn)
  let up_part = v(up)[0,points-2]
  let dn_part = v(dn)[0,points-2]
  let peaks = vector(4)
  let peaks[0] = vecmax(up_part * window) / level
  let peaks[1] = vecmax(dn_part * window) / level
  let peaks[2] = 1 - vecmin(v(upb)[0,points-2] + 10 * (1 - window)) / level
  let peaks[3] = 1 - vecmin(v(dnb)[0,points-2] + 10 * (1 - window)) / level
  let drawn = vsupply#branch[0,points-2]

  * a run counts only when it reached tstop with one pulse on up and on dn
  if finished & (count_true = 0)
    let valid[run] = 1
    let edges_ok[run] = count eq 0
    let overlap[run] = (first_fall - last_rise) * 1e12
    let difference[run] = (fall_up - rise_up - fall_dn + rise_dn) * 1e12
    let area[run] = mean((up_part - dn_part) * window) * length(window) * step / level * 1e12
    let peak[run] = vecmin(peaks)
    let current[run] = -1e6 * mean(drawn * window) / mean(window)
    if count = 0
      let skew[run] = vecmax(skews) * 1e12
    end
    if run = middle
      let supply[0] = level
    end
  end
  destroy all
  let run = run + 1
end

* gain at each offset, net area over offset, and its spread over the sweep
let gain = vector(runs) * 0
let run = 0
while run < runs
  if run ne middle
    let gain[run] = area[run] / (offsets[run] * 1e12)
  end
  let run = run + 1
end
let outer = vector(runs - 1) * 0
let run = 0
let kept = 0
while run < runs
  if run ne middle
    let outer[kept] = gain[run]
    let kept = kept + 1
  end
  let run = run + 1
end
let gain_mean = mean(outer)
let gain_spread_pct = 1000
if (mean(valid) gt 0.999) & (gain_mean gt 0.1)
  let gain_spread_pct = 100 * (vecmax(outer) - vecmin(outer)) / gain_mean
end

* report
let reset_ps = overlap[middle]
let reset_max_ps = vecmax(overlap)
let complement_skew_ps = vecmax(skew)
let pulses_ok = mean(edges_ok) gt 0.999
let clear_ok = clear_result[0]
let swing_at_zero = peak[middle]
let swing_min = vecmin(peak)
let area_0_ps = area[middle]
let idd_ua = current[middle]
let power_uw = idd_ua * supply[0]
let input_edge_ps = input_edge[0]
echo "pulses_ok = $&pulses_ok"
echo "clear_ok = $&clear_ok"
echo "reset_ps = $&reset_ps"
echo "reset_max_ps = $&reset_max_ps"
echo "complement_skew_ps = $&complement_skew_ps"
echo "swing_at_zero = $&swing_at_zero"
echo "swing_min = $&swing_min"
echo "input_edge_ps = $&input_edge_ps"
echo "area_0_ps = $&area_0_ps"
let run = 0
foreach label m50 m35 m20 m10 m5 0 p5 p10 p20 p35 p50
  if run ne middle
    let up_minus_dn = difference[run]
    let net_area = area[run]
    let gain_here = gain[run]
    echo "up_minus_dn_$label$unit = $&up_minus_dn"
    echo "area_$label$unit = $&net_area"
    echo "gain_$label = $&gain_here"
  end
  let run = run + 1
end
echo "gain_mean = $&gain_mean"
echo "gain_spread_pct = $&gain_spread_pct"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
.endc

.end
