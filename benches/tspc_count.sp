* tspc_div4 count, phase and clock-to-output check
.param period=1n
.param tstart=0.25n
.param trelease=2.95n
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/netlists/tspc_div4.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vloads vddload 0 {vdd}

* clock and reset, 60 ps edges through 200 ohm
vclock cksource 0 pulse(0 {vdd} {tstart} 60p 60p {period/2-60p} {period})
rclock cksource ck 200
vreset rstsource 0 pwl(0 {vdd} {trelease} {vdd} {trelease+60p} 0)
rreset rstsource rst 200

* a reference at a quarter of the clock with align low, which the count must not follow
vreference referencesource 0 pulse(0 {vdd} {tstart + period/3} 60p 60p {2*period - 60p} {4*period})
rreference referencesource ref 200
valign align 0 0

xdut ck rst ref align tc clr clk16 vdd vss tspc_div4

* loads: 10 fF and one inverter each
xctc tc vss cap_cmim w=2.6u l=2.6u
xcclr clr vss cap_cmim w=2.6u l=2.6u
xcclk clk16 vss cap_cmim w=2.6u l=2.6u
xptc tcload tc vddload vddload sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xntc tcload tc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpclr clrload clr vddload vddload sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xnclr clrload clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpclk clkload clk16 vddload vddload sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xnclk clkload clk16 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
option method=trap

* runs: 0.75, 1.0, 1.4 GHz with the clock running through reset,
* 2.0 GHz for margin only, and 1.0 GHz with the clock stopped low until after
* reset is released (the dividers are held in reset when the line is open)
let periods = vector(5)
let periods[0] = 1.33333e-9
let periods[1] = 1.0e-9
let periods[2] = 0.714286e-9
let periods[3] = 0.5e-9
let periods[4] = 1.0e-9
let ok = vector(5)
let first = vector(5)
let delay_tc = vector(5)
let delay_clr = vector(5)
let delay_clk = vector(5)
let current = vector(5)
let samples = 36
let step = 1e-12

let run = 0
while run < 5
  let per = periods[run]
  let tdel = per / 4
  let trel = tdel + 2.7 * per
  if run eq 4
    let trel = 1e-9
    let tdel = 1.5e-9
  end
  alterparam period = $&per
  alterparam tstart = $&tdel
  alterparam trelease = $&trel
  reset
  let tstop = tdel + (samples + 5) * per
  let tmax = per / 50
  tran $&step $&tstop 0 $&tmax
  linearize v(ck) v(tc) v(clr) v(clk16) v(vdd) vsupply#branch
  let vhalf = mean(v(vdd)) / 2
  let vhigh = 1.6 * vhalf
  let vlow = 0.4 * vhalf

  * first ck edge after release, then the state just before each later edge
  let edge = floor((trel - tdel) / per) + 1
  if edge lt 0
    let edge = 0
  end
  let good = 1
  let n = 0
  while n <= samples
    let tsample = tdel + 30e-12 + (edge + n) * per - 40e-12
    let index = floor(tsample / step)
    let phase = n - 4 * floor(n / 4)
    let want_tc = 0
    let want_clk = 0
    let want_clr = 0
    if n > 0
      let want_tc = phase eq 3
      let want_clk = (phase eq 1) + (phase eq 2)
      let want_clr = (phase eq 1) + (phase eq 2)
    end
    if n eq 0
      if tsample lt trel
        let index = floor((trel + 100e-12) / step)
      end
    end
    let got_tc = v(tc)[index]
    let got_clr = v(clr)[index]
    let got_clk = v(clk16)[index]
    if want_tc
      let good = good * (got_tc gt vhigh)
    else
      let good = good * (got_tc lt vlow)
    end
    if want_clr
      let good = good * (got_clr gt vhigh)
    else
      let good = good * (got_clr lt vlow)
    end
    if want_clk
      let good = good * (got_clk gt vhigh)
    else
      let good = good * (got_clk lt vlow)
    end
    let n = n + 1
  end
  let ok[run] = good

  * first tc rise after release, counted in ck rising edges at the pin
  let length_all = length(time)
  let ckhigh = v(ck) gt vhalf
  let later = ckhigh[1,length_all-1]
  let earlier = ckhigh[0,length_all-2]
  let times = time[1,length_all-1]
  let ckrise = later * (1 - earlier)
  let tchigh = (v(tc) gt vhalf) * (time gt trel)
  let ttc = vecmin(time + (1 - tchigh))
  let counted = ckrise * (times gt trel) * (times lt ttc)
  let first[run] = mean(counted) * length(counted)
  let tck = vecmax(times * ckrise * (times lt ttc))
  let delay_tc[run] = (ttc - tck) * 1e12

  * clr and clk16 fall on the same ck edge as tc rises
  let clrlow = (v(clr) lt vhalf) * (time gt tck)
  let tclr = vecmin(time + (1 - clrlow))
  let delay_clr[run] = (tclr - tck) * 1e12
  let clklow = (v(clk16) lt vhalf) * (time gt tck)
  let tclk = vecmin(time + (1 - clklow))
  let delay_clk[run] = (tclk - tck) * 1e12
  let current[run] = -1e6 * mean(vsupply#branch)
  let run = run + 1
end

* figures
let count_ok = ok[0] * ok[1] * ok[2] * ok[4]
let fmax = 0
let run = 0
while run < 4
  if ok[run]
    let fmax = 1e-9 / periods[run]
  end
  let run = run + 1
end
let first_tc_edge = first[1]
let first_min = vecmin(first)
let first_max = vecmax(first)
let first_stopped = first[4]
let ck_to_tc_ps = vecmax(delay_tc[0,2])
let ck_to_clr_ps = vecmax(delay_clr[0,2])
let ck_to_clk16_ps = vecmax(delay_clk[0,2])
let ok_0g75 = ok[0]
let ok_1g0 = ok[1]
let ok_1g4 = ok[2]
let ok_2g0 = ok[3]
let ok_stopped = ok[4]
let idd_1g0_ua = current[1]
let idd_1g4_ua = current[2]
echo "count_ok_0g75 = $&ok_0g75"
echo "count_ok_1g0 = $&ok_1g0"
echo "count_ok_1g4 = $&ok_1g4"
echo "count_ok_2g0 = $&ok_2g0"
echo "count_ok_stopped = $&ok_stopped"
echo "count_ok = $&count_ok"
echo "first_tc_edge = $&first_tc_edge"
echo "first_tc_edge_stopped = $&first_stopped"
echo "first_tc_edge_min = $&first_min"
echo "first_tc_edge_max = $&first_max"
echo "ck_to_tc_ps = $&ck_to_tc_ps"
echo "ck_to_clr_ps = $&ck_to_clr_ps"
echo "ck_to_clk16_ps = $&ck_to_clk16_ps"
echo "fmax_ok_ghz = $&fmax"
echo "idd_1g0_ua = $&idd_1g0_ua"
echo "idd_1g4_ua = $&idd_1g4_ua"
.endc

.end
