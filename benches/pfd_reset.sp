* pfd reset width, pulse swing and small-offset gain into the charge pump
.param tref=1n
.param width=2n
.param period=4n
.param edge=40p
.param clear_end=6n
.param o3=0 o4=0 o5=0 o6=0 o7=0 o8=0 o9=0 o10=0 o11=0 o12=0 o13=0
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

* edge-gate outputs as the cml2cmos output stage drives them
* the ring edge of cycle k moves by the parameter ok, set from the sweep below
vref refsource 0 pulse({vdd} 0 {tref} {edge} {edge} {width-edge} {period})
rref refsource refdrive 200
xrefp ref refdrive vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xrefn ref refdrive 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vring ringsource 0 pwl(0 {vdd}
+ {tref+0*period} {vdd} {tref+0*period+edge} 0 {tref+0*period+width} 0 {tref+0*period+width+edge} {vdd}
+ {tref+1*period} {vdd} {tref+1*period+edge} 0 {tref+1*period+width} 0 {tref+1*period+width+edge} {vdd}
+ {tref+2*period} {vdd} {tref+2*period+edge} 0 {tref+2*period+width} 0 {tref+2*period+width+edge} {vdd}
+ {tref+3*period+o3} {vdd} {tref+3*period+o3+edge} 0 {tref+3*period+o3+width} 0 {tref+3*period+o3+width+edge} {vdd}
+ {tref+4*period+o4} {vdd} {tref+4*period+o4+edge} 0 {tref+4*period+o4+width} 0 {tref+4*period+o4+width+edge} {vdd}
+ {tref+5*period+o5} {vdd} {tref+5*period+o5+edge} 0 {tref+5*period+o5+width} 0 {tref+5*period+o5+width+edge} {vdd}
+ {tref+6*period+o6} {vdd} {tref+6*period+o6+edge} 0 {tref+6*period+o6+width} 0 {tref+6*period+o6+width+edge} {vdd}
+ {tref+7*period+o7} {vdd} {tref+7*period+o7+edge} 0 {tref+7*period+o7+width} 0 {tref+7*period+o7+width+edge} {vdd}
+ {tref+8*period+o8} {vdd} {tref+8*period+o8+edge} 0 {tref+8*period+o8+width} 0 {tref+8*period+o8+width+edge} {vdd}
+ {tref+9*period+o9} {vdd} {tref+9*period+o9+edge} 0 {tref+9*period+o9+width} 0 {tref+9*period+o9+width+edge} {vdd}
+ {tref+10*period+o10} {vdd} {tref+10*period+o10+edge} 0 {tref+10*period+o10+width} 0 {tref+10*period+o10+width+edge} {vdd}
+ {tref+11*period+o11} {vdd} {tref+11*period+o11+edge} 0 {tref+11*period+o11+width} 0 {tref+11*period+o11+width+edge} {vdd}
+ {tref+12*period+o12} {vdd} {tref+12*period+o12+edge} 0 {tref+12*period+o12+width} 0 {tref+12*period+o12+width+edge} {vdd}
+ {tref+13*period+o13} {vdd} {tref+13*period+o13+edge} 0 {tref+13*period+o13+width} 0 {tref+13*period+o13+width+edge} {vdd})
rring ringsource ringdrive 200
xringp ring ringdrive vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xringn ring ringdrive 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* restart clear through 1 kOhm, as the logic drives it, held over the first two cycles
vclear clearsource 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end+50p} 0)
rclear clearsource clear 1k

xdut ref ring clear up upb dn dnb early late vdd vss pfd

* the next stage: the charge pump's gate drivers, pumping at code 55 (the loop's code at tt and 250 MHz)
* into vctrl held at 0.6 V
xbias vbn vlow ipump iv2i 0 vcc vdd_pump 0 bias
xiv2i iv2i iv2i vdd_pump vdd_pump sg13_lv_pmos w=4u l=1u ng=1 m=8
xpump up upb dn dnb hold pre_en preset c0 c1 c2 c3 c4 c5 c6 ipump vctrl vdd_pump 0 charge_pump
xcint vctrl 0 cap_cmim w=36.5u l=36.5u m=1
vforce force 0 0.6
rforce force vctrl 1
rhold hold 0 1k
rpre_en pre_en 0 1k
rpreset preset force 10k
rc0 c0 vdd_pump 1k
rc1 c1 vdd_pump 1k
rc2 c2 vdd_pump 1k
rc3 c3 0 1k
rc4 c4 vdd_pump 1k
rc5 c5 vdd_pump 1k
rc6 c6 0 1k
xcearly early vss cap_cmim w=2u l=2u
xclate late vss cap_cmim w=2u l=2u

.control
set num_threads=1
set unit = _ps
option method=trap reltol=1e-4

* one transient: clear over cycles 0 and 1, cycle 2 must come out whole after it,
* then one ring offset per cycle from cycle 3 on, zero first and then pairs of opposite sign
let offsets = vector(11)
let offsets[0] = 0
let offsets[1] = -5e-12
let offsets[2] = 5e-12
let offsets[3] = -10e-12
let offsets[4] = 10e-12
let offsets[5] = -20e-12
let offsets[6] = 20e-12
let offsets[7] = -35e-12
let offsets[8] = 35e-12
let offsets[9] = -50e-12
let offsets[10] = 50e-12
let runs = length(offsets)
let middle = 0
let pairs = (runs - 1) / 2
let first_cycle = 3
let step = 0.25e-12
let tstop = 57e-9

let run = 0
foreach name o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13
  let shift = offsets[run]
  alterparam $name = $&shift
  let run = run + 1
end
reset
tran $&step $&tstop 0 1e-12
linearize v(up) v(upb) v(dn) v(dnb) v(ref) v(vdd) vsupply#branch
let finished = time[length(time) - 1] ge 0.999 * tstop

* every figure starts at a failing value and is written only from a window that measured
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

let level = mean(v(vdd))
let vhalf = level / 2
let points = length(time)
let before = time[0,points-2]
let total = points - 1

* clear: nothing may fire while it is held, and the first pair after it must come out whole
let held = (time gt 0.5e-9) * (time lt 8.7e-9)
let later = (time gt 8.7e-9) * (time lt 12.7e-9)
let quiet = (vecmax(v(up) * held) lt 0.1 * level) & (vecmax(v(dn) * held) lt 0.1 * level)
let quiet = quiet & (vecmin(v(upb) + 10 * (1 - held)) gt 0.9 * level)
let quiet = quiet & (vecmin(v(dnb) + 10 * (1 - held)) gt 0.9 * level)
let fired = (vecmax(v(up) * later) gt 0.5 * level) & (vecmax(v(dn) * later) gt 0.5 * level)
if finished
  let clear_result[0] = quiet & fired
end

* 50% crossings of each output, interpolated inside the step
foreach name up upb dn dnb
  let signal = v($name)
  let first = signal[0,points-2]
  let second = signal[1,points-1]
  let slope = second - first
  let slope = slope + (slope eq 0)
  let crossing_$name = before + step * (vhalf - first) / slope
  let rising_$name = (first lt vhalf) * (second ge vhalf)
  let falling_$name = (first ge vhalf) * (second lt vhalf)
end
let first = v(ref)[0,points-2]
let second = v(ref)[1,points-1]
let slope = second - first
let slope = slope + (slope eq 0)
let low_cross = (first lt 0.1 * level) * (second ge 0.1 * level)
let high_cross = (first lt 0.9 * level) * (second ge 0.9 * level)
let low_at = before + step * (0.1 * level - first) / slope
let high_at = before + step * (0.9 * level - first) / slope
let up_part = v(up)[0,points-2]
let dn_part = v(dn)[0,points-2]
let upb_part = v(upb)[0,points-2]
let dnb_part = v(dnb)[0,points-2]
let drawn = vsupply#branch[0,points-2]

let run = 0
while run < runs
  let start = 1e-9 + (first_cycle + run) * 4e-9 - 0.3e-9
  let stop = start + 4e-9
  let window = (before gt start) * (before lt stop)

  * one 50% crossing each way per output in the window
  let count = 0
  foreach name up upb dn dnb
    let rising = rising_$name * window
    let falling = falling_$name * window
    let rises = mean(rising) * total
    let falls = mean(falling) * total
    let missing = (abs(rises - 1) gt 0.5) + (abs(falls - 1) gt 0.5)
    let count = count + missing
    let missing_$name = missing
    let rise_$name = mean(rising * crossing_$name) * total
    let fall_$name = mean(falling * crossing_$name) * total
  end
  let count_true = missing_up + missing_dn

  * input edge, 10 to 90%, in the zero-offset window
  if run = middle
    let lows = mean(low_cross * window) * total
    let highs = mean(high_cross * window) * total
    if (abs(lows - 1) lt 0.5) & (abs(highs - 1) lt 0.5)
      let input_edge[0] = (mean(high_cross * window * high_at) * total - mean(low_cross * window * low_at) * total) * 1e12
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
  let peaks = vector(4)
  let peaks[0] = vecmax(up_part * window) / level
  let peaks[1] = vecmax(dn_part * window) / level
  let peaks[2] = 1 - vecmin(upb_part + 10 * (1 - window)) / level
  let peaks[3] = 1 - vecmin(dnb_part + 10 * (1 - window)) / level

  * a window counts only when the run reached tstop with one pulse on up and on dn
  if finished & (count_true = 0)
    let valid[run] = 1
    let edges_ok[run] = count eq 0
    let overlap[run] = (first_fall - last_rise) * 1e12
    let difference[run] = (fall_up - rise_up - fall_dn + rise_dn) * 1e12
    let area[run] = mean((up_part - dn_part) * window) * total * step / level * 1e12
    let peak[run] = vecmin(peaks)
    let current[run] = -1e6 * mean(drawn * window) / mean(window)
    if count = 0
      let skew[run] = vecmax(skews) * 1e12
    end
    if run = middle
      let supply[0] = level
    end
  end
  let run = run + 1
end

* gain from each pair of opposite offsets, (area(+d) - area(-d)) / 2d; the area at zero
* offset drops out of it, and is reported on its own as area_0_ps
let gain = vector(pairs) * 0
let pair = 0
while pair < pairs
  let negative = 2 * pair + 1
  let positive = 2 * pair + 2
  let gain[pair] = (area[positive] - area[negative]) / ((offsets[positive] - offsets[negative]) * 1e12)
  let pair = pair + 1
end
let gain_mean = mean(gain)
let gain_spread_pct = 1000
if (mean(valid) gt 0.999) & (gain_mean gt 0.1)
  let gain_spread_pct = 100 * (vecmax(gain) - vecmin(gain)) / gain_mean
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
let run = 1
foreach label m5 p5 m10 p10 m20 p20 m35 p35 m50 p50
  let up_minus_dn = difference[run]
  let net_area = area[run]
  echo "up_minus_dn_$label$unit = $&up_minus_dn"
  echo "area_$label$unit = $&net_area"
  let run = run + 1
end
let pair = 0
foreach label 5 10 20 35 50
  let gain_here = gain[pair]
  echo "gain_$label = $&gain_here"
  let pair = pair + 1
end
echo "gain_mean = $&gain_mean"
echo "gain_spread_pct = $&gain_spread_pct"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
.endc

.end
