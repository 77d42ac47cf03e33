edge_gate latency of both gates on one arming signal, false sets and clear
.param edge=25p
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/bias.spice
.include ../build/netlists/edge_gate.spice

.param low={vcc-0.3} high={vcc}
.param half={edge/2}

* supplies, each gate on its own source
vcc_bench vcc 0 {vcc}
vdd_bench vdd 0 {vdd}
vcc_ref vcc_ref 0 {vcc}
vcc_ring vcc_ring 0 {vcc}

* bias cell, its current outputs into diode-connected PMOS
xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
xpump_load ipump ipump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xv2i_load iv2i iv2i vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* ring tap at 4 GHz, rising crossings on every 250 ps from 0.25 ns
vring_p ring_src_p 0 pulse({low} {high} {250p-half} {edge} {edge} {125p-edge} 250p)
vring_n ring_src_n 0 pulse({high} {low} {250p-half} {edge} {edge} {125p-edge} 250p)
rring_p ring_src_p ring_p 250
rring_n ring_src_n ring_n 250

* reference, rising crossings at 1 + 6k ns, high 3 ns (4.5 ns in the fifth cycle)
vref_p ref_src_p 0 pwl(0 {low}
+ {1n-half} {low} {1n+half} {high} {4n-half} {high} {4n+half} {low}
+ {7n-half} {low} {7n+half} {high} {10n-half} {high} {10n+half} {low}
+ {13n-half} {low} {13n+half} {high} {16n-half} {high} {16n+half} {low}
+ {19n-half} {low} {19n+half} {high} {22n-half} {high} {22n+half} {low}
+ {25n-half} {low} {25n+half} {high} {29.5n-half} {high} {29.5n+half} {low}
+ {31n-half} {low} {31n+half} {high})
vref_n ref_src_n 0 pwl(0 {high}
+ {1n-half} {high} {1n+half} {low} {4n-half} {low} {4n+half} {high}
+ {7n-half} {high} {7n+half} {low} {10n-half} {low} {10n+half} {high}
+ {13n-half} {high} {13n+half} {low} {16n-half} {low} {16n+half} {high}
+ {19n-half} {high} {19n+half} {low} {22n-half} {low} {22n+half} {high}
+ {25n-half} {high} {25n+half} {low} {29.5n-half} {low} {29.5n+half} {high}
+ {31n-half} {high} {31n+half} {low})
rref_p ref_src_p ref_p 250
rref_n ref_src_n ref_n 250

* arming signal of both gates: en setup 100, 60, 40 ps, none, inside a high phase, 60 ps; it falls
* 875 ps after the edge, as the select's window does at 4 GHz
.param fall=875p
vwin_p win_src_p 0 pwl(0 {low}
+ {1n-100p-half} {low} {1n-100p+half} {high} {1n+fall-half} {high} {1n+fall+half} {low}
+ {7n-60p-half} {low} {7n-60p+half} {high} {7n+fall-half} {high} {7n+fall+half} {low}
+ {13n-40p-half} {low} {13n-40p+half} {high} {13n+fall-half} {high} {13n+fall+half} {low}
+ {25n+40p-half} {low} {25n+40p+half} {high} {25n+100p-half} {high} {25n+100p+half} {low}
+ {31n-60p-half} {low} {31n-60p+half} {high} {31n+fall-half} {high} {31n+fall+half} {low})
vwin_n win_src_n 0 pwl(0 {high}
+ {1n-100p-half} {high} {1n-100p+half} {low} {1n+fall-half} {low} {1n+fall+half} {high}
+ {7n-60p-half} {high} {7n-60p+half} {low} {7n+fall-half} {low} {7n+fall+half} {high}
+ {13n-40p-half} {high} {13n-40p+half} {low} {13n+fall-half} {low} {13n+fall+half} {high}
+ {25n+40p-half} {high} {25n+40p+half} {low} {25n+100p-half} {low} {25n+100p+half} {high}
+ {31n-60p-half} {high} {31n-60p+half} {low} {31n+fall-half} {low} {31n+fall+half} {high})
rwin_p win_src_p win_p 250
rwin_n win_src_n win_n 250

* clear at start, then from 2 ns to 4 ns after each reference edge
vclr_p clr_src_p 0 pwl(0 {high} 0.5n {high} 0.55n {low}
+ 3n {low} 3.05n {high} 5n {high} 5.05n {low}
+ 9n {low} 9.05n {high} 11n {high} 11.05n {low}
+ 15n {low} 15.05n {high} 17n {high} 17.05n {low}
+ 21n {low} 21.05n {high} 23n {high} 23.05n {low}
+ 27n {low} 27.05n {high} 29n {high} 29.05n {low})
vclr_n clr_src_n 0 pwl(0 {low} 0.5n {low} 0.55n {high}
+ 3n {high} 3.05n {low} 5n {low} 5.05n {high}
+ 9n {high} 9.05n {low} 11n {low} 11.05n {high}
+ 15n {high} 15.05n {low} 17n {low} 17.05n {high}
+ 21n {high} 21.05n {low} 23n {low} 23.05n {high}
+ 27n {high} 27.05n {low} 29n {low} 29.05n {high})
rclr_p clr_src_p clr_p 250
rclr_n clr_src_n clr_n 250

* both gates on the window, as the select arms them in the loop
xref ref_p ref_n win_p win_n clr_p clr_n qref_p qref_n vbn vcc_ref 0 edge_gate
xring ring_p ring_n win_p win_n clr_p clr_n qring_p qring_n vbn vcc_ring 0 edge_gate

* cml2cmos input stand-in: follower pair at 3 units each
xfref_p vcc qref_p fref_p 0 npn13G2 Nx=1
xfref_n vcc qref_n fref_n 0 npn13G2 Nx=1
xsref_p fref_p vbn sref_p 0 npn13G2 Nx=3
xsref_n fref_n vbn sref_n 0 npn13G2 Nx=3
xrref_p sref_p 0 0 rppd w=1u l=9.3u m=3 b=0
xrref_n sref_n 0 0 rppd w=1u l=9.3u m=3 b=0
xfring_p vcc qring_p fring_p 0 npn13G2 Nx=1
xfring_n vcc qring_n fring_n 0 npn13G2 Nx=1
xsring_p fring_p vbn sring_p 0 npn13G2 Nx=3
xsring_n fring_n vbn sring_n 0 npn13G2 Nx=3
xrring_p sring_p 0 0 rppd w=1u l=9.3u m=3 b=0
xrring_n sring_n 0 0 rppd w=1u l=9.3u m=3 b=0

* select loads on each gate: q_n drives one base in the sel gate's level 1 group (2 units, 100 fF and a
* quarter-unit keep-alive on its emitter node) and one in the missed master's data group (half a unit),
* each group with a device on the 45% threshold
vvref vref 0 {vcc-0.135}
xsel_ref vcc qref_n sel_e 0 npn13G2 Nx=1
xsel_ring vcc qring_n sel_e 0 npn13G2 Nx=1
xsel_vref vcc vref sel_e 0 npn13G2 Nx=1
xsel_tail sel_e vbn sel_deg 0 npn13G2 Nx=2
xsel_rdeg sel_deg 0 0 rppd w=1u l=9.3u m=2 b=0
xsel_cap sel_e 0 cap_cmim w=8u l=8u m=1
xsel_keep sel_e vbn keep_deg 0 npn13G2 Nx=1
xsel_rkeep keep_deg 0 0 rppd w=1u l=37.2u m=1 b=0
xmiss_ref vcc qref_n miss_e 0 npn13G2 Nx=1
xmiss_ring vcc qring_n miss_e 0 npn13G2 Nx=1
xmiss_vref vcc vref miss_e 0 npn13G2 Nx=1
xmiss_tail miss_e vbn miss_deg 0 npn13G2 Nx=1
xmiss_rdeg miss_deg 0 0 rppd w=1u l=18.6u m=1 b=0

* estimated wire to the converter, about 5 fF a side
xwref_p qref_p 0 cap_cmim w=1.8u l=1.8u m=1
xwref_n qref_n 0 cap_cmim w=1.8u l=1.8u m=1
xwring_p qring_p 0 cap_cmim w=1.8u l=1.8u m=1
xwring_n qring_n 0 cap_cmim w=1.8u l=1.8u m=1

.control
set num_threads=1
option method=trap
let edge_ring = vector(2)
let edge_ref = vector(2)
let base_ring = 0
let base_ref = 0
let slot = 0
tran 1p 33n 0 5p

let dref = v(ref_p) - v(ref_n)
let dring = v(ring_p) - v(ring_n)
let qref = v(qref_p) - v(qref_n)
let qring = v(qring_p) - v(qring_n)

* latency, d crossing to q crossing at each pin
meas tran ring_100 trig dring val=0 rise=1 td=0.9n targ qring val=0 rise=1 td=0.9n
meas tran ring_60 trig dring val=0 rise=1 td=6.9n targ qring val=0 rise=1 td=6.9n
meas tran ring_40 trig dring val=0 rise=1 td=12.9n targ qring val=0 rise=1 td=12.9n
meas tran ring_60b trig dring val=0 rise=1 td=30.9n targ qring val=0 rise=1 td=30.9n
meas tran ref_1 trig dref val=0 rise=1 td=0.9n targ qref val=0 rise=1 td=0.9n
meas tran ref_2 trig dref val=0 rise=1 td=6.9n targ qref val=0 rise=1 td=6.9n
meas tran ref_3 trig dref val=0 rise=1 td=12.9n targ qref val=0 rise=1 td=12.9n
meas tran ref_6 trig dref val=0 rise=1 td=30.9n targ qref val=0 rise=1 td=30.9n

let ring = vector(4)
let ring[0] = ring_100
let ring[1] = ring_60
let ring[2] = ring_40
let ring[3] = ring_60b
let ref = vector(4)
let ref[0] = ref_1
let ref[1] = ref_2
let ref[2] = ref_3
let ref[3] = ref_6
let all_max = vecmax(ring) gt vecmax(ref) ? vecmax(ring) : vecmax(ref)
let all_min = vecmin(ring) lt vecmin(ref) ? vecmin(ring) : vecmin(ref)
let latency_ps = mean(ref)*1e12
let latency_spread_ps = (all_max - all_min)*1e12
let latency_ring_ps = mean(ring)*1e12
let ring_setup_spread_ps = (vecmax(ring) - vecmin(ring))*1e12
let ref_ring_offset_ps = (mean(ring) - mean(ref))*1e12
let setup_100_ps = ring_100*1e12
let setup_60_ps = ring_60*1e12
let setup_40_ps = ring_40*1e12

* reference less ring latency at each setup, the one furthest from zero
let difference = (ref - ring)*1e12
let largest = vecmax(difference)
let smallest = vecmin(difference)
let gate_difference_ps = abs(largest) gt abs(smallest) ? largest : smallest

* q held high until clear
meas tran hold_ring_1 min qring from=1.3n to=3n
meas tran hold_ring_2 min qring from=7.3n to=9n
meas tran hold_ring_3 min qring from=13.3n to=15n
meas tran hold_ref_1 min qref from=1.3n to=3n
meas tran hold_ref_5 min qref from=31.3n to=33n

* q low during clear
meas tran clr_ring_1 max qring from=3.3n to=5n
meas tran clr_ring_2 max qring from=9.3n to=11n
meas tran clr_ring_3 max qring from=15.3n to=17n
meas tran clr_ref_1 max qref from=3.3n to=5n
meas tran clr_ref_2 max qref from=9.3n to=11n
meas tran clr_ref_3 max qref from=15.3n to=17n
meas tran clr_ref_4 max qref from=21.3n to=23n
meas tran clr_ref_5 max qref from=27.3n to=29n

* no set between windows, nor with en low, nor on a level present when en rises
meas tran false_ring_1 max qring from=5.3n to=6.95n
meas tran false_ring_2 max qring from=11.3n to=12.95n
meas tran false_ring_3 max qring from=17.3n to=30.95n
meas tran false_ref_1 max qref from=5.3n to=6.95n
meas tran false_ref_5 max qref from=17.3n to=30.95n

let hold = vector(5)
let hold[0] = hold_ring_1
let hold[1] = hold_ring_2
let hold[2] = hold_ring_3
let hold[3] = hold_ref_1
let hold[4] = hold_ref_5
let cleared = vector(8)
let cleared[0] = clr_ring_1
let cleared[1] = clr_ring_2
let cleared[2] = clr_ring_3
let cleared[3] = clr_ref_1
let cleared[4] = clr_ref_2
let cleared[5] = clr_ref_3
let cleared[6] = clr_ref_4
let cleared[7] = clr_ref_5
let quiet = vector(5)
let quiet[0] = false_ring_1
let quiet[1] = false_ring_2
let quiet[2] = false_ring_3
let quiet[3] = false_ref_1
let quiet[4] = false_ref_5
let false_set_count = length(quiet)*mean(quiet gt 0)
let clear_fail_count = length(cleared)*mean(cleared gt 0)
let clear_works = clear_fail_count eq 0
let q_high_min_mv = vecmin(hold)*1e3
let q_clear_max_mv = vecmax(cleared)*1e3
let q_quiet_max_mv = vecmax(quiet)*1e3

* supply current of one gate, set and idle
meas tran i_ring avg i(vcc_ring) from=1n to=31n
meas tran i_ref avg i(vcc_ref) from=1n to=31n
let gate_ua = -i_ring*1e6
let gate_mw = -i_ring*mean(v(vcc_ring))*1e3
let ref_gate_ua = -i_ref*1e6

echo "latency_ps = $&latency_ps"
echo "latency_spread_ps = $&latency_spread_ps"
echo "latency_ring_ps = $&latency_ring_ps"
echo "ref_ring_offset_ps = $&ref_ring_offset_ps"
echo "gate_difference_ps = $&gate_difference_ps"
echo "ring_setup_spread_ps = $&ring_setup_spread_ps"
echo "setup_100_ps = $&setup_100_ps"
echo "setup_60_ps = $&setup_60_ps"
echo "setup_40_ps = $&setup_40_ps"
echo "false_set_count = $&false_set_count"
echo "clear_works = $&clear_works"
echo "q_high_min_mv = $&q_high_min_mv"
echo "q_clear_max_mv = $&q_clear_max_mv"
echo "q_quiet_max_mv = $&q_quiet_max_mv"
echo "gate_ua = $&gate_ua"
echo "ref_gate_ua = $&ref_gate_ua"
echo "gate_mw = $&gate_mw"

* same sequence with 15 ps and 40 ps input edges
let base_ring = ring_60
let base_ref = ref_2
foreach edge 15p 40p
  alterparam edge=$edge
  reset
  tran 1p 14n 0 5p
  let dref = v(ref_p) - v(ref_n)
  let dring = v(ring_p) - v(ring_n)
  let qref = v(qref_p) - v(qref_n)
  let qring = v(qring_p) - v(qring_n)
  meas tran slope_ring trig dring val=0 rise=1 td=6.9n targ qring val=0 rise=1 td=6.9n
  meas tran slope_ref trig dref val=0 rise=1 td=6.9n targ qref val=0 rise=1 td=6.9n
  let edge_ring[slot] = (slope_ring - base_ring)*1e12
  let edge_ref[slot] = (slope_ref - base_ref)*1e12
  let slot = slot + 1
end
let ring_edge15_shift_ps = edge_ring[0]
let ring_edge40_shift_ps = edge_ring[1]
let ref_edge15_shift_ps = edge_ref[0]
let ref_edge40_shift_ps = edge_ref[1]
echo "ring_edge15_shift_ps = $&ring_edge15_shift_ps"
echo "ring_edge40_shift_ps = $&ring_edge40_shift_ps"
echo "ref_edge15_shift_ps = $&ref_edge15_shift_ps"
echo "ref_edge40_shift_ps = $&ref_edge40_shift_ps"
.endc
.end
