select window, close, backstops, retimed open and parked injection with the divider chain, counter and both edge gates
.param period=250p edge=25p
.param delay={period/8}
.param low={vcc-0.3}
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/select.spice
.include ../build/netlists/bias.spice
.include ../build/netlists/cmos2cml.spice
.include ../build/netlists/cmos2cml_static.spice
.include ../build/netlists/cml2cmos.spice
.include ../build/netlists/cml_div2.spice
.include ../build/netlists/tspc_div4.spice
.include ../build/netlists/edge_gate.spice

* supplies, the cell's own kept apart from the bench's
.param restart=2n
vcc_dut vcc_dut 0 {vcc}
vcc_bench vcc 0 {vcc}
vdd_bench vdd 0 {vdd}

xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
rpump vdd ipump 10k
rv2i vdd iv2i 10k

* Windows come every 16 periods. The ring stops at the natural edge of a parked window until the
* injected edge (or the parked backstop) sends it on, so the taps pause there: after window 7 (no
* reference, held longer than any parked backstop), window 11 (reference two periods late) and
* window 13 (four periods late). Each tap is a chain of pulse trains, one for each stretch of running.
.param stop7=3n stop11={2*period} stop13={4*period}
.subckt tap out rest=0 active=0 offset=0
v0 n1 0 pulse({rest} {active} {restart+offset} {edge} {edge} {period/2-edge} {period} 128)
v1 n2 n1 pulse(0 {active-rest} {restart+offset+128*period+stop7} {edge} {edge} {period/2-edge} {period} 64)
v2 n3 n2 pulse(0 {active-rest} {restart+offset+192*period+stop7+stop11} {edge} {edge} {period/2-edge} {period} 32)
v3 out n3 pulse(0 {active-rest} {restart+offset+224*period+stop7+stop11+stop13} {edge} {edge} {period/2-edge} {period})
.ends

* ring taps through 250 Ohm, stopped with t0 low until the restart edge
xt0_p t0_src_p tap rest={low} active={vcc} offset=0
xt0_n t0_src_n tap rest={vcc} active={low} offset=0
rt0_p t0_src_p t0_p 250
rt0_n t0_src_n t0_n 250
xt2_p t2_src_p tap rest={low} active={vcc} offset={2*delay}
xt2_n t2_src_n tap rest={vcc} active={low} offset={2*delay}
rt2_p t2_src_p t2_p 250
rt2_n t2_src_n t2_n 250
xring_p ring_src_p tap rest={vcc} active={low} offset={3*delay}
xring_n ring_src_n tap rest={low} active={vcc} offset={3*delay}
rring_p ring_src_p ring_p 250
rring_n ring_src_n ring_n 250

* natural edges of the windows (ring crossings), every 16 periods from the 15th after the restart
.param first={restart+7*delay+edge/2+15*period}
.param n0={first} n1={first+16*period} n2={first+32*period} n3={first+48*period}
.param n4={first+64*period} n5={first+80*period} n6={first+96*period} n7={first+112*period}
.param n8={first+128*period+stop7} n9={first+144*period+stop7} n10={first+160*period+stop7}
.param n11={first+176*period+stop7} n12={first+192*period+stop7+stop11} n13={first+208*period+stop7+stop11}
.param late=50p early=20p
.param half={edge/2}
.param hi={8*period}

* reference: on time, 50 ps late, 20 ps early, missing, high before the window opens, masked, on time;
* then the parked windows (7 none, 9 on time, 11 two periods and 13 four periods late) between windows
* on time
.param r0={n0} r1={n1+late} r2={n2-early} r4={n4-6*delay} r5={n5} r6={n6} r8={n8} r9={n9} r10={n10}
.param r11={n11+2*period} r12={n12} r13={n13+4*period}
vref_p ref_src_p 0 pwl(0 {low}
+ {r0-half} {low} {r0+half} {vcc} {r0+hi-half} {vcc} {r0+hi+half} {low}
+ {r1-half} {low} {r1+half} {vcc} {r1+hi-half} {vcc} {r1+hi+half} {low}
+ {r2-half} {low} {r2+half} {vcc} {r2+hi-half} {vcc} {r2+hi+half} {low}
+ {r4-half} {low} {r4+half} {vcc} {r4+hi-half} {vcc} {r4+hi+half} {low}
+ {r5-half} {low} {r5+half} {vcc} {r5+hi-half} {vcc} {r5+hi+half} {low}
+ {r6-half} {low} {r6+half} {vcc} {r6+hi-half} {vcc} {r6+hi+half} {low}
+ {r8-half} {low} {r8+half} {vcc} {r8+hi-half} {vcc} {r8+hi+half} {low}
+ {r9-half} {low} {r9+half} {vcc} {r9+hi-half} {vcc} {r9+hi+half} {low}
+ {r10-half} {low} {r10+half} {vcc} {r10+hi-half} {vcc} {r10+hi+half} {low}
+ {r11-half} {low} {r11+half} {vcc} {r11+hi-half} {vcc} {r11+hi+half} {low}
+ {r12-half} {low} {r12+half} {vcc} {r12+hi-half} {vcc} {r12+hi+half} {low}
+ {r13-half} {low} {r13+half} {vcc} {r13+hi-half} {vcc} {r13+hi+half} {low})
vref_n ref_src_n 0 pwl(0 {vcc}
+ {r0-half} {vcc} {r0+half} {low} {r0+hi-half} {low} {r0+hi+half} {vcc}
+ {r1-half} {vcc} {r1+half} {low} {r1+hi-half} {low} {r1+hi+half} {vcc}
+ {r2-half} {vcc} {r2+half} {low} {r2+hi-half} {low} {r2+hi+half} {vcc}
+ {r4-half} {vcc} {r4+half} {low} {r4+hi-half} {low} {r4+hi+half} {vcc}
+ {r5-half} {vcc} {r5+half} {low} {r5+hi-half} {low} {r5+hi+half} {vcc}
+ {r6-half} {vcc} {r6+half} {low} {r6+hi-half} {low} {r6+hi+half} {vcc}
+ {r8-half} {vcc} {r8+half} {low} {r8+hi-half} {low} {r8+hi+half} {vcc}
+ {r9-half} {vcc} {r9+half} {low} {r9+hi-half} {low} {r9+hi+half} {vcc}
+ {r10-half} {vcc} {r10+half} {low} {r10+hi-half} {low} {r10+hi+half} {vcc}
+ {r11-half} {vcc} {r11+half} {low} {r11+hi-half} {low} {r11+hi+half} {vcc}
+ {r12-half} {vcc} {r12+half} {low} {r12+hi-half} {low} {r12+hi+half} {vcc}
+ {r13-half} {vcc} {r13+half} {low} {r13+hi-half} {low} {r13+hi+half} {vcc})
rref_p ref_src_p ref_p 250
rref_n ref_src_n ref_n 250

* logic controls through 1 kOhm: open until a nanosecond before the restart and twice more at the end,
* a third of a period apart in phase; mask over the sixth window; park over each parked window, past
* the parked backstop in window 7
.param open1={n13+4*period+12*period} open2={open1+6n+period/3} held=3n
vopen open_src 0 pwl(0 {vdd} {restart-1n} {vdd} {restart-1n+50p} 0
+ {open1} 0 {open1+50p} {vdd} {open1+held} {vdd} {open1+held+50p} 0
+ {open2} 0 {open2+50p} {vdd} {open2+held} {vdd} {open2+held+50p} 0)
vmask mask_src 0 pwl(0 0 {n5-8*period} 0 {n5-8*period+50p} {vdd} {n5+4*period} {vdd} {n5+4*period+50p} 0)
vpark park_src 0 pwl(0 0
+ {n7-8*period} 0 {n7-8*period+50p} {vdd} {n7+stop7+2*period} {vdd} {n7+stop7+2*period+50p} 0
+ {n9-8*period} 0 {n9-8*period+50p} {vdd} {n9+7*period} {vdd} {n9+7*period+50p} 0
+ {n11-8*period} 0 {n11-8*period+50p} {vdd} {n11+7*period} {vdd} {n11+7*period+50p} 0
+ {n13-8*period} 0 {n13-8*period+50p} {vdd} {n13+7*period} {vdd} {n13+7*period+50p} 0)
ropen open_src open 1k
rmask mask_src mask 1k
rpark park_src park 1k

* the static converters, as the core has them
xopen open vdd open_p open_n vbn 0 vcc vdd 0 cmos2cml_static
xmask mask vdd mask_p mask_n vbn 0 vcc vdd 0 cmos2cml_static
xpark park vdd park_p park_n vbn 0 vcc vdd 0 cmos2cml_static
xtc tc vdd tc_p tc_n vbn 0 vcc vdd 0 cmos2cml
xclr clr vdd clr_p clr_n vbn 0 vcc vdd 0 cmos2cml_static

* divide by 16 from t0
xdiv1 t0_p t0_n open_p open_n d1_p d1_n vbn vcc 0 cml_div2
xdiv2 d1_p d1_n open_p open_n d2_p d2_n vbn vcc 0 cml_div2
xtocount d2_n d2_p ck4 vbn 0 vcc vdd 0 cml2cmos
xcount ck4 open 0 0 tc clr clk16 vdd 0 tspc_div4

xdut t2_p t2_n d2_n d2_p tc_p tc_n ref_p ref_n mask_p mask_n open_p open_n park_p park_n
+ sel_p sel_n win_p win_n gref_p gref_n gring_p gring_n missed_p missed_n vbn vcc_dut 0 select

xgateref ref_p ref_n win_p win_n clr_p clr_n gref_p gref_n vbn vcc 0 edge_gate
xgatering ring_p ring_n win_p win_n clr_p clr_n gring_p gring_n vbn vcc 0 edge_gate
* The gate latches are bistable with the ring tap high and en low, which leaves the operating point
* without a solution at ss and ff unless they start cleared.
.nodeset v(xgateref.m_p)={low} v(xgateref.m_n)={vcc} v(gref_p)={low} v(gref_n)={vcc}
.nodeset v(xgatering.m_p)={low} v(xgatering.m_n)={vcc} v(gring_p)={low} v(gring_n)={vcc}
xtoref gref_p gref_n refpfd vbn 0 vcc vdd 0 cml2cmos
xtoring gring_p gring_n ringpfd vbn 0 vcc vdd 0 cml2cmos
xtomissed missed_p missed_n missed vbn 0 vcc vdd 0 cml2cmos

* inj_mux select followers on sel
xsel_fp vcc sel_p self_p 0 npn13G2 Nx=2
xsel_fn vcc sel_n self_n 0 npn13G2 Nx=2
xsel_tp self_p vbn sele_p 0 npn13G2 Nx=2
xsel_tn self_n vbn sele_n 0 npn13G2 Nx=2
xsel_rp sele_p 0 0 rppd w=1e-6 l=9.3e-6 m=2 b=0
xsel_rn sele_n 0 0 rppd w=1e-6 l=9.3e-6 m=2 b=0


.options method=trap klu
.control
set num_threads=1


* A measure that fails keeps its old value, so every time starts from a sentinel that the checks
* below count as a failure.
let failed = 0
let fig_lead = vector(2)
let fig_after_fall = vector(2)
let fig_sel_ref_on = vector(2)
let fig_sel_ref_late = vector(2)
let fig_sel_later = vector(2)
let fig_sel_ring = vector(2)
let fig_backstop = vector(2)
let fig_late_ok = vector(2)
let fig_none_ok = vector(2)
let fig_skip_ok = vector(2)
let fig_mask_ok = vector(2)
let fig_recover_ok = vector(2)
let fig_check = vector(2)
let fig_park_after = vector(2)
let fig_park_ring = vector(2)
let fig_park_backstop = vector(2)
let fig_park_ok = vector(2)
let fig_open_fall = vector(2)
let fig_open_rise = vector(2)
let fig_open_high = vector(2)
let fig_power = vector(2)
let fig_swing = vector(2)
let slot = 0
foreach period 250e-12 333.33e-12
  alterparam period=$period
  reset
  let tperiod = $period
  let tau = tperiod / 8
  let first = 2n + 7 * tau + 12.5p + 15 * tperiod
  let stop7 = 3n
  let stop11 = 2 * tperiod
  let stop13 = 4 * tperiod
  let open1 = first + 208 * tperiod + stop7 + stop11 + 16 * tperiod
  let open2 = open1 + 6n + tperiod / 3
  let stop = open2 + 4.5n
  * The transient operating point stalls in the bias cell at one corner or another with one step or
  * another, so a run that stops short is repeated with the next step.
  let reached = 0
  foreach opstep 10p 20p 40p
    if reached lt stop - 1p
      reset
      optran 1 1 1 $opstep 40n 10n
      tran 1p $&stop 0 5p
      let reached = time[length(time) - 1]
    end
  end

  let sel = v(sel_p) - v(sel_n)
  let win = v(win_p) - v(win_n)
  let ring = v(ring_p) - v(ring_n)
  let refd = v(ref_p) - v(ref_n)
  let miss = v(missed_p) - v(missed_n)
  let gref = v(gref_p) - v(gref_n)

  * injected windows: on time, 50 ps late, 20 ps early (natural edge later)
  let lead_min = 1
  let after_fall_min = 1
  let sel_ref = vector(3)
  let sel_later = vector(3)
  let sel_ring = vector(3)
  let missed_inj = vector(3)
  let natural_error = vector(4) * 0
  let case = 0
  foreach index 0 1 2
    let nominal = first + 16 * $index * tperiod
    * The search starts six delays ahead, because the window may rise as early as the ring node's fall,
    * four delays ahead of the natural edge (3.7 at ff and 3 GHz).
    let search = nominal - 6 * tau
    let win_rise = -1
    let sel_rise = -1
    meas tran win_rise when win=0 rise=1 td=$&search
    meas tran sel_rise when sel=0 rise=1 td=$&search
    let failed = failed + (win_rise lt 0) + (sel_rise lt 0)
    let last_rise = win_rise * (win_rise ge sel_rise) + sel_rise * (sel_rise gt win_rise)
    let first_rise = win_rise * (win_rise le sel_rise) + sel_rise * (sel_rise lt win_rise)
    let natural = -1
    let ref_edge = -1
    let sel_fall = -1
    meas tran natural when ring=0 rise=1 td=$&last_rise
    meas tran ref_edge when refd=0 rise=1 td=$&search
    meas tran sel_fall when sel=0 fall=1 td=$&sel_rise
    let failed = failed + (natural lt 0) + (ref_edge lt 0) + (sel_fall lt 0)
    let natural_error[case] = abs(natural - nominal)
    let lead = natural - last_rise
    let after_fall = first_rise - (natural - 4 * tau)
    let lead_min = lead_min * (lead_min le lead) + lead * (lead lt lead_min)
    let after_fall_min = after_fall_min * (after_fall_min le after_fall) + after_fall * (after_fall lt after_fall_min)
    let later = ref_edge * (ref_edge ge natural) + natural * (natural gt ref_edge)
    let sel_ref[case] = sel_fall - ref_edge
    let sel_later[case] = sel_fall - later
    let sel_ring[case] = later + 4 * tau - sel_fall
    let check = natural + 8 * tperiod
    let missed_level = 0
    meas tran missed_level find miss at=$&check
    let missed_inj[case] = missed_level gt 0
    let case = case + 1
  end

  * missing reference: the backstop closes the select and raises missed
  let nominal = first + 48 * tperiod
  let search = nominal - 6 * tau
  let sel_rise = -1
  let natural = -1
  let sel_fall = -1
  meas tran sel_rise when sel=0 rise=1 td=$&search
  meas tran natural when ring=0 rise=1 td=$&sel_rise
  meas tran sel_fall when sel=0 fall=1 td=$&sel_rise
  let failed = failed + (sel_rise lt 0) + (natural lt 0) + (sel_fall lt 0)
  let natural_error[3] = abs(natural - nominal)
  let backstop = sel_fall - natural
  let check = natural + 8 * tperiod
  let missed_level = 0
  meas tran missed_level find miss at=$&check
  let missed_none = missed_level gt 0

  * reference already high as the window rises: no select, missed
  let nominal = first + 64 * tperiod
  let from = nominal - 4 * tau
  let to = nominal + 4 * tau
  let sel_peak = 1
  meas tran sel_peak max sel from=$&from to=$&to
  let check = nominal + 8 * tperiod
  let missed_level = 0
  meas tran missed_level find miss at=$&check
  let skip_case = (sel_peak lt 0) and (missed_level gt 0)

  * masked window: no select, the reference gate still sets, not missed
  let nominal = first + 80 * tperiod
  let from = nominal - 4 * tau
  let to = nominal + 4 * tau
  let sel_peak = 1
  let gref_level = 0
  meas tran sel_peak max sel from=$&from to=$&to
  meas tran gref_level find gref at=$&to
  let check = nominal + 8 * tperiod
  let missed_level = 1
  meas tran missed_level find miss at=$&check
  let mask_case = (sel_peak lt 0) and (gref_level gt 0) and (missed_level lt 0)

  * on time again: missed cleared
  let nominal = first + 96 * tperiod
  let check = nominal + 8 * tperiod
  let missed_level = 1
  meas tran missed_level find miss at=$&check
  let recover_case = missed_level lt 0

  * parked window without a reference: the parked backstop closes sel and raises missed
  let nominal = first + 112 * tperiod
  let search = nominal - 6 * tau
  let win_rise = -1
  let sel_fall = -1
  meas tran win_rise when win=0 rise=1 td=$&search
  meas tran sel_fall when sel=0 fall=1 td=$&win_rise
  let failed = failed + (win_rise lt 0) + (sel_fall lt 0)
  let park_backstop = sel_fall - win_rise
  let check = nominal + stop7 + 4 * tperiod
  let missed_level = 0
  meas tran missed_level find miss at=$&check
  let park_none_missed = missed_level gt 0

  * parked windows with the reference on the natural edge, two and four periods after it: sel holds
  * until the reference and falls while the stopped ring node is still high, missed stays low
  let park_after = vector(3)
  let park_ring = vector(3)
  let park_missed = vector(3)
  let case = 0
  foreach late_periods 0 2 4
    let nominal = first + (144 + 16 * $late_periods) * tperiod + stop7
    if $late_periods eq 4
      let nominal = nominal + stop11
    end
    let search = nominal - 6 * tau
    let sel_rise = -1
    let ref_edge = -1
    let sel_fall = -1
    meas tran sel_rise when sel=0 rise=1 td=$&search
    meas tran ref_edge when refd=0 rise=1 td=$&search
    meas tran sel_fall when sel=0 fall=1 td=$&sel_rise
    let failed = failed + (sel_rise lt 0) + (ref_edge lt 0) + (sel_fall lt 0)
    let park_after[case] = sel_fall - ref_edge
    let park_ring[case] = ref_edge + 4 * tau - sel_fall
    let check = ref_edge + 8 * tperiod
    let missed_level = 1
    meas tran missed_level find miss at=$&check
    let park_missed[case] = missed_level gt 0
    let case = case + 1
  end

  * retimed open, twice at phases a third of a period apart: sel rises while the ring node is low, and
  * the node's last high time before it is whole
  let open_fall = vector(2)
  let open_rise = vector(2)
  let open_high = vector(2)
  let case = 0
  foreach start $&open1 $&open2
    let sel_rise = -1
    meas tran sel_rise when sel=0 rise=1 td=$start
    let td = sel_rise - tperiod
    let ring_fall = -1
    meas tran ring_fall when ring=0 fall=1 td=$&td
    let ring_rise = -1
    meas tran ring_rise when ring=0 rise=1 td=$&ring_fall
    let td = ring_fall - tperiod
    let prior_rise = -1
    meas tran prior_rise when ring=0 rise=1 td=$&td
    let failed = failed + (sel_rise lt 0) + (ring_fall lt 0) + (ring_rise lt 0) + (prior_rise lt 0)
    let open_fall[case] = sel_rise - ring_fall
    let open_rise[case] = ring_rise - sel_rise
    let whole = ring_fall - prior_rise
    let cut = sel_rise - ring_rise
    let open_high[case] = (ring_rise gt sel_rise ? whole : cut) / tperiod
    let case = case + 1
  end

  let late_injected = (sel_ref[1] gt tau) and (sel_ring[1] gt 0) and (missed_inj[1] eq 0)
  let cases_ok = late_injected and missed_none and skip_case and mask_case and recover_case and (missed_inj[0] eq 0) and (missed_inj[2] eq 0)
  let on_edge = vecmax(natural_error) lt tau / 2
  let fig_lead[slot] = lead_min * 1e12
  let fig_after_fall[slot] = after_fall_min * 1e12
  let fig_sel_ref_on[slot] = sel_ref[0] * 1e12
  let fig_sel_ref_late[slot] = sel_ref[1] * 1e12
  let fig_sel_later[slot] = vecmax(sel_later) * 1e12
  let fig_sel_ring[slot] = vecmin(sel_ring) * 1e12
  let fig_backstop[slot] = backstop * 1e12
  let fig_late_ok[slot] = late_injected
  let fig_none_ok[slot] = missed_none
  let fig_skip_ok[slot] = skip_case
  let fig_mask_ok[slot] = mask_case
  let fig_recover_ok[slot] = recover_case
  let fig_check[slot] = cases_ok and on_edge
  let fig_park_after[slot] = vecmin(park_after) * 1e12
  let fig_park_ring[slot] = vecmin(park_ring) * 1e12
  let fig_park_backstop[slot] = park_backstop * 1e12
  let fig_park_ok[slot] = park_none_missed and (vecmax(park_missed) eq 0)
  let fig_open_fall[slot] = vecmin(open_fall) * 1e12
  let fig_open_rise[slot] = vecmin(open_rise) * 1e12
  let fig_open_high[slot] = vecmin(open_high) * 100

  * cell supply over whole reference periods, and the select's swing
  let from = first
  let to = first + 64 * tperiod
  meas tran icc_avg avg i(vcc_dut) from=$&from to=$&to
  meas tran supply avg v(vcc_dut) from=$&from to=$&to
  let fig_power[slot] = -icc_avg * supply * 1000
  meas tran sel_top max sel from=$&from to=$&to
  meas tran sel_bottom min sel from=$&from to=$&to
  let fig_swing[slot] = (sel_top - sel_bottom) * 500
  let slot = slot + 1
end

if failed gt 0
  echo select_window: $&failed edge measurements found no edge, so no figure is printed
  quit 1
end

* 4 GHz
let window_lead_4g_ps = fig_lead[0]
let window_after_ring_fall_4g_ps = fig_after_fall[0]
let sel_after_ref_4g_ps = fig_sel_ref_on[0]
let sel_after_late_ref_4g_ps = fig_sel_ref_late[0]
let sel_after_later_gate_4g_ps = fig_sel_later[0]
let sel_before_ring_fall_4g_ps = fig_sel_ring[0]
let backstop_after_natural_4g_ps = fig_backstop[0]
let park_sel_after_ref_4g_ps = fig_park_after[0]
let park_sel_before_ring_fall_4g_ps = fig_park_ring[0]
let park_backstop_after_window_4g_ps = fig_park_backstop[0]
let open_after_ring_fall_4g_ps = fig_open_fall[0]
let open_before_ring_rise_4g_ps = fig_open_rise[0]
let open_last_high_4g_pct = fig_open_high[0]
echo window_lead_4g_ps = $&window_lead_4g_ps
echo window_after_ring_fall_4g_ps = $&window_after_ring_fall_4g_ps
echo sel_after_ref_4g_ps = $&sel_after_ref_4g_ps
echo sel_after_late_ref_4g_ps = $&sel_after_late_ref_4g_ps
echo sel_after_later_gate_4g_ps = $&sel_after_later_gate_4g_ps
echo sel_before_ring_fall_4g_ps = $&sel_before_ring_fall_4g_ps
echo backstop_after_natural_4g_ps = $&backstop_after_natural_4g_ps
echo park_sel_after_ref_4g_ps = $&park_sel_after_ref_4g_ps
echo park_sel_before_ring_fall_4g_ps = $&park_sel_before_ring_fall_4g_ps
echo park_backstop_after_window_4g_ps = $&park_backstop_after_window_4g_ps
echo open_after_ring_fall_4g_ps = $&open_after_ring_fall_4g_ps
echo open_before_ring_rise_4g_ps = $&open_before_ring_rise_4g_ps
echo open_last_high_4g_pct = $&open_last_high_4g_pct

* 3 GHz
let window_lead_3g_ps = fig_lead[1]
let window_after_ring_fall_3g_ps = fig_after_fall[1]
let sel_after_ref_3g_ps = fig_sel_ref_on[1]
let sel_after_late_ref_3g_ps = fig_sel_ref_late[1]
let sel_after_later_gate_3g_ps = fig_sel_later[1]
let sel_before_ring_fall_3g_ps = fig_sel_ring[1]
let backstop_after_natural_3g_ps = fig_backstop[1]
let park_sel_after_ref_3g_ps = fig_park_after[1]
let park_sel_before_ring_fall_3g_ps = fig_park_ring[1]
let park_backstop_after_window_3g_ps = fig_park_backstop[1]
let open_after_ring_fall_3g_ps = fig_open_fall[1]
let open_before_ring_rise_3g_ps = fig_open_rise[1]
let open_last_high_3g_pct = fig_open_high[1]
echo window_lead_3g_ps = $&window_lead_3g_ps
echo window_after_ring_fall_3g_ps = $&window_after_ring_fall_3g_ps
echo sel_after_ref_3g_ps = $&sel_after_ref_3g_ps
echo sel_after_late_ref_3g_ps = $&sel_after_late_ref_3g_ps
echo sel_after_later_gate_3g_ps = $&sel_after_later_gate_3g_ps
echo sel_before_ring_fall_3g_ps = $&sel_before_ring_fall_3g_ps
echo backstop_after_natural_3g_ps = $&backstop_after_natural_3g_ps
echo park_sel_after_ref_3g_ps = $&park_sel_after_ref_3g_ps
echo park_sel_before_ring_fall_3g_ps = $&park_sel_before_ring_fall_3g_ps
echo park_backstop_after_window_3g_ps = $&park_backstop_after_window_3g_ps
echo open_after_ring_fall_3g_ps = $&open_after_ring_fall_3g_ps
echo open_before_ring_rise_3g_ps = $&open_before_ring_rise_3g_ps
echo open_last_high_3g_pct = $&open_last_high_3g_pct

* cases at both frequencies
let late_ref_injected = fig_late_ok[0] and fig_late_ok[1]
let no_ref_missed = fig_none_ok[0] and fig_none_ok[1]
let skip_ok = fig_skip_ok[0] and fig_skip_ok[1]
let mask_ok = fig_mask_ok[0] and fig_mask_ok[1]
let recover_ok = fig_recover_ok[0] and fig_recover_ok[1]
let window_check = fig_check[0] and fig_check[1]
let park_missed_ok = fig_park_ok[0] and fig_park_ok[1]
echo late_ref_injected = $&late_ref_injected
echo no_ref_missed = $&no_ref_missed
echo skip_ok = $&skip_ok
echo mask_ok = $&mask_ok
echo recover_ok = $&recover_ok
echo window_check = $&window_check
echo park_missed_ok = $&park_missed_ok

* supply at 4 GHz and the smallest single-ended sel swing
let select_power_mw = fig_power[0]
let sel_swing_mv = fig_swing[0] lt fig_swing[1] ? fig_swing[0] : fig_swing[1]
echo select_power_mw = $&select_power_mw
echo sel_swing_mv = $&sel_swing_mv
.endc
.end
