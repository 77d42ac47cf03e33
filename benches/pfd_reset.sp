* pfd reset width and transfer near zero phase
.param vdd=1.2
.param offset=0
.param tref=1n
.param width=2n
.param period=4n
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/netlists/pfd.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* edge-gate pulses, 30 ps edges through 200 ohm
vref refsource 0 pulse(0 {vdd} {tref} 30p 30p {width-30p} {period})
rref refsource ref 200
vring ringsource 0 pulse(0 {vdd} {tref+offset} 30p 30p {width-30p} {period})
rring ringsource ring 200

xdut ref ring vss up upb dn dnb early late vdd vss pfd

* pump switch gates, 15 fF each
xcup up vss cap_cmim w=3.16u l=3.16u
xcupb upb vss cap_cmim w=3.16u l=3.16u
xcdn dn vss cap_cmim w=3.16u l=3.16u
xcdnb dnb vss cap_cmim w=3.16u l=3.16u
xcearly early vss cap_cmim w=2u l=2u
xclate late vss cap_cmim w=2u l=2u

.control
set num_threads=1
option method=trap

* ring edge delay against ref, positive when the ring lags
let offsets = vector(5)
let offsets[0] = -50e-12
let offsets[1] = -10e-12
let offsets[2] = 0
let offsets[3] = 10e-12
let offsets[4] = 50e-12
let difference = vector(5)
let overlap = vector(5)
let skew = vector(5)
let edges_ok = vector(5)
let current = vector(5)
let peak = vector(5)
let area = vector(5)
let step = 0.25e-12
let tstop = 13e-9

* third pulse pair only, after the start-up state has cleared
let start = 1e-9 + 2 * 4e-9 - 0.3e-9
let stop = start + 4e-9

let run = 0
while run < 5
  let shift = offsets[run]
  alterparam offset = $&shift
  reset
  tran $&step $&tstop 0 2e-12
  linearize v(up) v(upb) v(dn) v(dnb) v(vdd) vsupply#branch
  let vhalf = mean(v(vdd)) / 2
  let points = length(time)
  let before = time[0,points-2]
  let window = (before gt start) * (before lt stop)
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
    let count = count + (mean(rising) * length(rising) ne 1) + (mean(falling) * length(falling) ne 1)
    let rise_$name = mean(rising * crossing) * length(rising)
    let fall_$name = mean(falling * crossing) * length(falling)
  end

  let edges_ok[run] = count eq 0
  let width_up = fall_up - rise_up
  let width_dn = fall_dn - rise_dn
  let difference[run] = (width_up - width_dn) * 1e12
  let last_rise = rise_up
  if rise_dn gt rise_up
    let last_rise = rise_dn
  end
  let first_fall = fall_up
  if fall_dn lt fall_up
    let first_fall = fall_dn
  end
  let overlap[run] = (first_fall - last_rise) * 1e12
  let skews = vector(4)
  let skews[0] = abs(fall_upb - rise_up)
  let skews[1] = abs(rise_upb - fall_up)
  let skews[2] = abs(fall_dnb - rise_dn)
  let skews[3] = abs(rise_dnb - fall_dn)
  let skew[run] = vecmax(skews) * 1e12
  let up_part = v(up)[0,points-2]
  let dn_part = v(dn)[0,points-2]
  let upb_part = v(upb)[0,points-2]
  let dnb_part = v(dnb)[0,points-2]
  let peaks = vector(4)
  let peaks[0] = vecmax(up_part * window) / (2 * vhalf)
  let peaks[1] = vecmax(dn_part * window) / (2 * vhalf)
  let peaks[2] = 1 - vecmin(upb_part + 10 * (1 - window)) / (2 * vhalf)
  let peaks[3] = 1 - vecmin(dnb_part + 10 * (1 - window)) / (2 * vhalf)
  let peak[run] = vecmin(peaks)
  let area[run] = mean((up_part - dn_part) * window) * length(window) * step / (2 * vhalf) * 1e12
  let drawn = vsupply#branch[0,points-2]
  let current[run] = -1e6 * mean(drawn * window) / mean(window)
  let run = run + 1
end

let reset_ps = overlap[2]
let reset_max_ps = vecmax(overlap)
let up_minus_dn_m50_ps = difference[0]
let up_minus_dn_m10_ps = difference[1]
let up_minus_dn_0_ps = difference[2]
let up_minus_dn_p10_ps = difference[3]
let up_minus_dn_p50_ps = difference[4]
let area_m50_ps = area[0]
let area_m10_ps = area[1]
let area_0_ps = area[2]
let area_p10_ps = area[3]
let area_p50_ps = area[4]
let complement_skew_ps = vecmax(skew)
let pulses_ok = edges_ok[0] * edges_ok[1] * edges_ok[2] * edges_ok[3] * edges_ok[4]
let idd_ua = current[2]
let swing_at_zero = peak[2]
let power_uw = idd_ua * mean(v(vdd))
echo "pulses_ok = $&pulses_ok"
echo "reset_ps = $&reset_ps"
echo "reset_max_ps = $&reset_max_ps"
echo "up_minus_dn_m50_ps = $&up_minus_dn_m50_ps"
echo "up_minus_dn_m10_ps = $&up_minus_dn_m10_ps"
echo "up_minus_dn_0_ps = $&up_minus_dn_0_ps"
echo "up_minus_dn_p10_ps = $&up_minus_dn_p10_ps"
echo "up_minus_dn_p50_ps = $&up_minus_dn_p50_ps"
echo "up_minus_dn_area_m50_ps = $&area_m50_ps"
echo "up_minus_dn_area_m10_ps = $&area_m10_ps"
echo "up_minus_dn_area_0_ps = $&area_0_ps"
echo "up_minus_dn_area_p10_ps = $&area_p10_ps"
echo "up_minus_dn_area_p50_ps = $&area_p50_ps"
echo "complement_skew_ps = $&complement_skew_ps"
echo "swing_at_zero = $&swing_at_zero"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
.endc

.end
