select window, backstop and missed window with the divider chain, counter and both edge gates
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
.include ../build/netlists/cml2cmos.spice
.include ../build/netlists/cml_div2.spice
.include ../build/netlists/tspc_div4.spice
.include ../build/netlists/edge_gate.spice

* supplies, the cell's own kept apart from the bench's
.param restart=2n
vcc_dut vcc_dut 0 {vcc}
vcc_bench vcc 0 {vcc}
vdd_bench vdd 0 {vdd}

xbias vbn vlow ipump iv2i vcc vdd 0 bias
rpump vdd ipump 10k
rv2i vdd iv2i 10k

* ring taps through 250 Ohm, stopped with t0 low until the restart edge
vt0_p t0_src_p 0 pulse({low} {vcc} {restart} {edge} {edge} {period/2-edge} {period})
vt0_n t0_src_n 0 pulse({vcc} {low} {restart} {edge} {edge} {period/2-edge} {period})
rt0_p t0_src_p t0_p 250
rt0_n t0_src_n t0_n 250
vt2_p t2_src_p 0 pulse({low} {vcc} {restart+2*delay} {edge} {edge} {period/2-edge} {period})
vt2_n t2_src_n 0 pulse({vcc} {low} {restart+2*delay} {edge} {edge} {period/2-edge} {period})
rt2_p t2_src_p t2_p 250
rt2_n t2_src_n t2_n 250
vring_p ring_src_p 0 pulse({vcc} {low} {restart+3*delay} {edge} {edge} {period/2-edge} {period})
vring_n ring_src_n 0 pulse({low} {vcc} {restart+3*delay} {edge} {edge} {period/2-edge} {period})
rring_p ring_src_p ring_p 250
rring_n ring_src_n ring_n 250

* natural edges of the windows (ring crossings), every 16 periods from the 15th after the restart
.param first={restart+7*delay+edge/2+15*period}
.param n0={first} n1={first+16*period} n2={first+32*period} n3={first+48*period}
.param n4={first+64*period} n5={first+80*period}
.param late=50p
.param half={edge/2}

* reference: on time, 50 ps late, missing, high before the window opens, masked, on time
vref_p ref_src_p 0 pwl(0 {low}
+ {n0-half} {low} {n0+half} {vcc} {n0+8*period-half} {vcc} {n0+8*period+half} {low}
+ {n1+late-half} {low} {n1+late+half} {vcc} {n1+8*period-half} {vcc} {n1+8*period+half} {low}
+ {n3-6*delay-half} {low} {n3-6*delay+half} {vcc} {n3+8*period-half} {vcc} {n3+8*period+half} {low}
+ {n4-half} {low} {n4+half} {vcc} {n4+8*period-half} {vcc} {n4+8*period+half} {low}
+ {n5-half} {low} {n5+half} {vcc} {n5+8*period-half} {vcc} {n5+8*period+half} {low})
vref_n ref_src_n 0 pwl(0 {vcc}
+ {n0-half} {vcc} {n0+half} {low} {n0+8*period-half} {low} {n0+8*period+half} {vcc}
+ {n1+late-half} {vcc} {n1+late+half} {low} {n1+8*period-half} {low} {n1+8*period+half} {vcc}
+ {n3-6*delay-half} {vcc} {n3-6*delay+half} {low} {n3+8*period-half} {low} {n3+8*period+half} {vcc}
+ {n4-half} {vcc} {n4+half} {low} {n4+8*period-half} {low} {n4+8*period+half} {vcc}
+ {n5-half} {vcc} {n5+half} {low} {n5+8*period-half} {low} {n5+8*period+half} {vcc})
rref_p ref_src_p ref_p 250
rref_n ref_src_n ref_n 250

* logic controls: open until a nanosecond before the restart, mask over the fifth window
vopen open 0 pwl(0 {vdd} {restart-1n} {vdd} {restart-1n+50p} 0)
vmask mask 0 pwl(0 0 {n4-8*period} 0 {n4-8*period+50p} {vdd} {n4+4*period} {vdd} {n4+4*period+50p} 0)

xopen open vdd open_p open_n vbn vcc vdd 0 cmos2cml
xmask mask vdd mask_p mask_n vbn vcc vdd 0 cmos2cml
xtc tc vdd tc_p tc_n vbn vcc vdd 0 cmos2cml
xclr clr vdd clr_p clr_n vbn vcc vdd 0 cmos2cml

* divide by 16 from t0
xdiv1 t0_p t0_n open_p open_n d1_p d1_n vbn vcc 0 cml_div2
xdiv2 d1_p d1_n open_p open_n d2_p d2_n vbn vcc 0 cml_div2
xtocount d2_n d2_p ck4 vbn vcc vdd 0 cml2cmos
xcount ck4 open 0 0 tc clr clk16 vdd 0 tspc_div4

xdut t2_p t2_n d2_n d2_p tc_p tc_n ref_p ref_n mask_p mask_n open_p open_n
+ sel_p sel_n win_p win_n gref_p gref_n gring_p gring_n missed_p missed_n vbn vcc_dut 0 select

xgateref ref_p ref_n win_p win_n clr_p clr_n gref_p gref_n vbn vcc 0 edge_gate
xgatering ring_p ring_n win_p win_n clr_p clr_n gring_p gring_n vbn vcc 0 edge_gate
* The gate latches are bistable with the ring tap high and en low, which leaves the operating point
* without a solution at ss and ff unless they start cleared.
.nodeset v(xgateref.m_p)={low} v(xgateref.m_n)={vcc} v(gref_p)={low} v(gref_n)={vcc}
.nodeset v(xgatering.m_p)={low} v(xgatering.m_n)={vcc} v(gring_p)={low} v(gring_n)={vcc}
xtoref gref_p gref_n refpfd vbn vcc vdd 0 cml2cmos
xtoring gring_p gring_n ringpfd vbn vcc vdd 0 cml2cmos
xtomissed missed_p missed_n missed vbn vcc vdd 0 cml2cmos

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

* transient fallback for the operating point
optran 1 1 1 10p 40n 10n

let fig_lead = vector(2)
let fig_after_fall = vector(2)
let fig_sel_ref_on = vector(2)
let fig_sel_ref_late = vector(2)
let fig_sel_ring = vector(2)
let fig_backstop = vector(2)
let fig_late_ok = vector(2)
let fig_none_ok = vector(2)
let fig_skip_ok = vector(2)
let fig_mask_ok = vector(2)
let fig_recover_ok = vector(2)
let fig_check = vector(2)
let fig_power = vector(2)
let fig_swing = vector(2)
let slot = 0
foreach period 250e-12 333.33e-12
  alterparam period=$period
  reset
  let tperiod = $period
  let tau = tperiod / 8
  let first = 2n + 7 * tau + 12.5p + 15 * tperiod
  let stop = first + 90 * tperiod
  tran 1p $&stop 0 10p

  let sel = v(sel_p) - v(sel_n)
  let win = v(win_p) - v(win_n)
  let ring = v(ring_p) - v(ring_n)
  let refd = v(ref_p) - v(ref_n)
  let miss = v(missed_p) - v(missed_n)
  let gref = v(gref_p) - v(gref_n)

  * on time and 50 ps late: window lead, select fall after the reference edge
  let lead_min = 1
  let after_fall_min = 1
  let sel_ref = vector(2)
  let sel_ring = vector(2)
  let missed_inj = vector(2)
  let natural_error = vector(3) * 0
  let case = 0
  foreach index 0 1
    let nominal = first + 16 * $index * tperiod
    * The search starts six delays ahead, because the window may rise as early as the ring node's fall,
    * four delays ahead of the natural edge (3.7 at ff and 3 GHz).
    let search = nominal - 6 * tau
    meas tran win_rise when win=0 rise=1 td=$&search
    meas tran sel_rise when sel=0 rise=1 td=$&search
    let last_rise = win_rise * (win_rise ge sel_rise) + sel_rise * (sel_rise gt win_rise)
    let first_rise = win_rise * (win_rise le sel_rise) + sel_rise * (sel_rise lt win_rise)
    meas tran natural when ring=0 rise=1 td=$&last_rise
    let natural_error[case] = abs(natural - nominal)
    let lead = natural - last_rise
    let after_fall = first_rise - (natural - 4 * tau)
    let lead_min = lead_min * (lead_min le lead) + lead * (lead lt lead_min)
    let after_fall_min = after_fall_min * (after_fall_min le after_fall) + after_fall * (after_fall lt after_fall_min)
    meas tran ref_edge when refd=0 rise=1 td=$&search
    meas tran sel_fall when sel=0 fall=1 td=$&sel_rise
    let sel_ref[case] = sel_fall - ref_edge
    let sel_ring[case] = ref_edge + 4 * tau - sel_fall
    let check = natural + 8 * tperiod
    meas tran missed_level find miss at=$&check
    let missed_inj[case] = missed_level gt 0
    let case = case + 1
  end

  * missing reference: the backstop closes the select and raises missed
  let nominal = first + 32 * tperiod
  let search = nominal - 6 * tau
  meas tran sel_rise when sel=0 rise=1 td=$&search
  meas tran natural when ring=0 rise=1 td=$&sel_rise
  let natural_error[2] = abs(natural - nominal)
  meas tran sel_fall when sel=0 fall=1 td=$&sel_rise
  let backstop = sel_fall - natural
  let check = natural + 8 * tperiod
  meas tran missed_level find miss at=$&check
  let missed_none = missed_level gt 0

  * reference already high as the window rises: no select, missed
  let nominal = first + 48 * tperiod
  let from = nominal - 4 * tau
  let to = nominal + 4 * tau
  meas tran sel_peak max sel from=$&from to=$&to
  let check = nominal + 8 * tperiod
  meas tran missed_level find miss at=$&check
  let skip_case = (sel_peak lt 0) and (missed_level gt 0)

  * masked window: no select, the reference gate still sets, not missed
  let nominal = first + 64 * tperiod
  let from = nominal - 4 * tau
  let to = nominal + 4 * tau
  meas tran sel_peak max sel from=$&from to=$&to
  meas tran gref_level find gref at=$&to
  let check = nominal + 8 * tperiod
  meas tran missed_level find miss at=$&check
  let mask_case = (sel_peak lt 0) and (gref_level gt 0) and (missed_level lt 0)

  * on time again: missed cleared
  let nominal = first + 80 * tperiod
  let check = nominal + 8 * tperiod
  meas tran missed_level find miss at=$&check
  let recover_case = missed_level lt 0

  let late_injected = (sel_ref[1] gt tau) and (sel_ring[1] gt 0) and (missed_inj[1] eq 0)
  let cases_ok = late_injected and missed_none and skip_case and mask_case and recover_case and (missed_inj[0] eq 0)
  let on_edge = vecmax(natural_error) lt tau / 2
  let fig_lead[slot] = lead_min * 1e12
  let fig_after_fall[slot] = after_fall_min * 1e12
  let fig_sel_ref_on[slot] = sel_ref[0] * 1e12
  let fig_sel_ref_late[slot] = sel_ref[1] * 1e12
  let fig_sel_ring[slot] = (sel_ring[0] lt sel_ring[1] ? sel_ring[0] : sel_ring[1]) * 1e12
  let fig_backstop[slot] = backstop * 1e12
  let fig_late_ok[slot] = late_injected
  let fig_none_ok[slot] = missed_none
  let fig_skip_ok[slot] = skip_case
  let fig_mask_ok[slot] = mask_case
  let fig_recover_ok[slot] = recover_case
  let fig_check[slot] = cases_ok and on_edge

  * cell supply over whole reference periods, and the select's swing
  let to = first + 64 * tperiod
  meas tran icc_avg avg i(vcc_dut) from=$&first to=$&to
  meas tran supply avg v(vcc_dut) from=$&first to=$&to
  let fig_power[slot] = -icc_avg * supply * 1000
  meas tran sel_top max sel from=$&first to=$&to
  meas tran sel_bottom min sel from=$&first to=$&to
  let fig_swing[slot] = (sel_top - sel_bottom) * 500
  let slot = slot + 1
end

* 4 GHz
let window_lead_4g_ps = fig_lead[0]
let window_after_ring_fall_4g_ps = fig_after_fall[0]
let sel_after_ref_4g_ps = fig_sel_ref_on[0]
let sel_after_late_ref_4g_ps = fig_sel_ref_late[0]
let sel_before_ring_fall_4g_ps = fig_sel_ring[0]
let backstop_after_natural_4g_ps = fig_backstop[0]
echo window_lead_4g_ps = $&window_lead_4g_ps
echo window_after_ring_fall_4g_ps = $&window_after_ring_fall_4g_ps
echo sel_after_ref_4g_ps = $&sel_after_ref_4g_ps
echo sel_after_late_ref_4g_ps = $&sel_after_late_ref_4g_ps
echo sel_before_ring_fall_4g_ps = $&sel_before_ring_fall_4g_ps
echo backstop_after_natural_4g_ps = $&backstop_after_natural_4g_ps

* 3 GHz
let window_lead_3g_ps = fig_lead[1]
let window_after_ring_fall_3g_ps = fig_after_fall[1]
let sel_after_ref_3g_ps = fig_sel_ref_on[1]
let sel_after_late_ref_3g_ps = fig_sel_ref_late[1]
let sel_before_ring_fall_3g_ps = fig_sel_ring[1]
let backstop_after_natural_3g_ps = fig_backstop[1]
echo window_lead_3g_ps = $&window_lead_3g_ps
echo window_after_ring_fall_3g_ps = $&window_after_ring_fall_3g_ps
echo sel_after_ref_3g_ps = $&sel_after_ref_3g_ps
echo sel_after_late_ref_3g_ps = $&sel_after_late_ref_3g_ps
echo sel_before_ring_fall_3g_ps = $&sel_before_ring_fall_3g_ps
echo backstop_after_natural_3g_ps = $&backstop_after_natural_3g_ps

* cases at both frequencies
let late_ref_injected = fig_late_ok[0] and fig_late_ok[1]
let no_ref_missed = fig_none_ok[0] and fig_none_ok[1]
let skip_ok = fig_skip_ok[0] and fig_skip_ok[1]
let mask_ok = fig_mask_ok[0] and fig_mask_ok[1]
let recover_ok = fig_recover_ok[0] and fig_recover_ok[1]
let window_check = fig_check[0] and fig_check[1]
echo late_ref_injected = $&late_ref_injected
echo no_ref_missed = $&no_ref_missed
echo skip_ok = $&skip_ok
echo mask_ok = $&mask_ok
echo recover_ok = $&recover_ok
echo window_check = $&window_check

* supply at 4 GHz and the smallest single-ended sel swing
let select_power_mw = fig_power[0]
let sel_swing_mv = fig_swing[0] lt fig_swing[1] ? fig_swing[0] : fig_swing[1]
echo select_power_mw = $&select_power_mw
echo sel_swing_mv = $&sel_swing_mv
.endc
.end
