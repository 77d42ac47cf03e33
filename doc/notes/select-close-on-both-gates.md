# Select: close on both gates, retimed open and the parked backstop

## Design

sel now falls once both edge gates have set. The gates' q_n outputs go straight into a level 1 group on node sg_e, each against vref, so sel is held high while either gate is still clear and falls as the later q_n passes vref. q_n is pulled down by the gate's own current and has to fall only 135 mV of its 560 mV swing, so the close no longer waits for a slow rising edge. A 100 fF capacitor on sg_e sets the close about 20 ps later, because the tail must first discharge it by about 135 mV after the later gate lets go. A quarter-unit keep-alive holds sg_e near its level between windows, so the capacitor delays the window's rise far less.

The window's part of sel comes from an enable latch, a copy of the Q1 slave on the same clock edge that skip, mask and open hold low. Its e_n drives the sel tail at level 2 through a one-unit follower, against vref2.

| sel tail at level 2 | when it wins | sel |
|---|---|---|
| enable follower (enf) | the enable is low | low |
| vref2, into sg_e | the enable is high | the gates decide |
| backstop follower (bsf_p) | the backstop has risen | low |
| open2_p, into so_e | open is high | the retimed open decides |

| level 1 group | inputs | sel high while | sel low when |
|---|---|---|---|
| sg_e | gref_n, gring_n against vref | either gate is clear | both gates have set |
| so_e | qo_n against vref | the retimed open has risen | before that |

Open passes an open master and an open slave clocked like Q1, so sel rises on the same clock edge as a window, while the ring node is low. The master is cleared while open is low, so the release needs no clock, and sel falls at once because open2_p no longer takes the tail. The slave has no clear, because a clear that lets go while the slave is transparent lets sel rise at that moment. vref is now set by a diode on its own 50 uA, so it no longer moves with open, and open2_p sits about 190 mV over vref2.

The backstop is a mux. With park low it passes the delayed q2 as before. With park high it passes the parked backstop, a 20k and 100 fF ramp from vcc that a quarter unit starts discharging when the window rises, against park_n, which sits 300 mV under vcc in park. It needs no ring clock. The same mux output clocks the missed flop, whose master now takes gref_n against vref directly.

In a parked window the ring gate sets at the natural edge, so the close on both gates is the close on the reference gate. No other part of the close changes with park.

## What failed

The close before this change ran through a half-unit follower of the reference gate's q_p. A hand copy of select_window at ss and 4 GHz, with the reference 50 ps late, gave the gate's own crossing 36.3 ps after the reference edge, the follower over vref2 at 92.8 ps and sel's fall at 110.0 ps. q_p rises through its load resistor, and the follower carries that slow rise on to the OR.

| cut | change | run | result |
|---|---|---|---|
| 1 | level 1 close on q_n, 3-unit sel, 2-unit enable latch driving sel from e_p | hand copy at ss, 4 GHz | sel 37.0 ps after the late reference |
| 1 | | `signoff sim ... gate_latency` at tt, ss, ff | 0.335, 1.089 and 0.067 ps, ss over the 1 ps row (0.78 ps before); latency 33.1, 47.1 and 24.6 ps |
| 1 | | hand copy of select_window at tt, 3 GHz | select 10.98 mW |
| 2 | 2-unit sel, 1.2-unit enable latch, K, missed latches and two followers lighter | `signoff sim ... select_window --corner ss` | window_lead_4g 31.71 ps, open_before_ring_rise_4g 9.38 ps, parked backstop 2537 ps |
| 3 | enable from e_n through a one-unit follower, retimed open from qo_n | the same at tt and ss | close 32.9 to 40.5 ps after the later edge, so select_after_late_ref_3g misses (33.16 ps at tt) and late_ref_injected fails; at ss the open's sel rose 15.3 ps after the ring node (4.8% high time) |
| 4 | slave of the open flop without its clear, 32 fF on sg_e, ramp and comparator at a quarter unit | the same at tt | close 39.7 ps after a late reference at 3 GHz, still under 41.7 ps; select 9.87 mW |
| 5 | 90 fF on sg_e | the same at ss and ff | ff 40.76 ps after a late reference at 3 GHz; at ss the open's sel rose 9.1 ps after the ring node at 4 GHz (1.3% high time) |
| 6 | 100 fF on sg_e, open master at 1 unit | the same at ff | every row met but skip_ok: a reference 0.75 T ahead of the natural edge reached the enable latch's clear after the clock edge, because K at 1 unit drove an Nx=4 follower |
| 7 | K at 1.5 units into 2k, the skip and mask followers Nx=1, backstop and open followers at 12.5 uA | the same at ff | the transient operating point failed at 10, 20 and 40 ps steps |
| 8 | backstop and open followers back at Nx=4 and 25 uA, skip and mask followers Nx=1 at 25 uA | the same at ss and ff | ss met on every row; at ff see below |

The open master at half a unit (6k) had not settled in the half period it is transparent at ss, so the open slave passed its slow edge on and qo fell late.

In the third cut the open slave was cleared while open was low, through open2_n, whose quarter-unit follower falls slowly. The clear let go while the slave was transparent, so qo followed at that moment instead of at the clock edge. At tt this happened to land in the right place.

The first two runs of the new bench stopped in the bias cell's Q3 with a time step too small (83.04 ns in the 3 GHz run, then 54.37 ns), as div2_range did at 10 ps steps ('div2_range: transient stalled at 2 GHz'). The bench now caps the step at 5 ps. At ff its first time point then stalled in the bias cell's Q1 after the transient operating point, with this select only (the earlier cell on the same bench passed). Seven hand variants of the cell with parts removed all stalled, so we have not found which part of the new cell the bias loop reacts to. The step of the transient operating point that works moves with the cell and the corner (10 ps at tt and ss, 20 ps at ff in the last cut), so the deck now repeats a run that stops short, after a reset, with 20 and then 40 ps. signoff still counts the ff run as not measured, because the first attempt's stall is in its log.

## Figures

Runs of `signoff sim signoff/sulma.toml select_window --corner C` with the cell as committed (build/signoff/sw8_C). At ff signoff counts the run as not measured, because the first attempt of its transient stalls in the bias cell; the figures below at ff are the deck's own, from its second attempt (see 'What failed').

| figure, 4 / 3 GHz | limit | tt | ss | ff |
|---|---|---|---|---|
| window rise ahead of the natural edge | one delay | 86.4 / 137.5 ps | 39.9 / 89.5 ps | 111.1 / 162.3 ps |
| window rise after the ring node's fall | 0 | 27.7 / 18.9 ps | 54.5 / 46.3 ps | 10.7 / 1.09 ps |
| sel fall after a reference 50 ps late | one delay, and 0.4 T less one delay | 50.4 / 50.9 ps | 37.2 / 43.2 ps | 43.7 / 42.4 ps |
| sel fall after the later edge, worst of three | 0.4 T less one delay | 50.4 / 50.9 psR | 46.5 / 48.7 ps | 48.8 / 50.3 ps |
| sel fall before the ring node falls | 0 | 66.9 / 106.2 ps | 78.5 / 117.9 ps | 76.2 / 116.3 ps |
| backstop after the natural edge | 50 ps plus one delay | 202.7 / 192.1 ps | 252.4 / 237.6 ps | 155.3 / 146.5 ps |
| parked sel fall after the reference | 0 | 53.4 / 53.2 ps | 52.8 / 52.2 ps | 43.8 / 43.1 ps |
| parked sel fall before the stopped ring node falls | 0 | 66.8 / 106.0 ps | 69.2 / 110.8 ps | 76.7 / 116.9 ps |
| parked backstop after the window | 1483 to 2500 ps | 1927 / 1930 ps | 2204 / 2208 ps | 1619 / 1619 ps |
| retimed open: sel rise after the ring node's fall | 0 | 29.0 / 21.4 ps | 56.4 / 44.6 ps | 16.8 / 2.97 ps |
| retimed open: sel rise before the ring node's rise | 0 | 64.5 / 129.6 ps | 65.3 / 114.0 ps | 53.0 / 160.4 ps |
| ring node's last high time before the open | 40% | 50.0 / 50.0% | 50.0 / 50.0% | 50.0 / 50.0% |
| select supply, 4 GHz | | 10.09 mW | 8.01 mW | 12.98 mW |

Every case flag (late reference injected, no reference missed, skip, mask, recovery, window check, parked missed) is 1 at every corner. The power bench gives the select 10.09 mW at tt and the core 58.04 mW (`signoff sim signoff/sulma.toml power --corner tt`, build/signoff/pw8_tt), against 10.58 mW and 58.18 mW before. The cuts that pay for the new parts: the sel tail at 2 units, the enable latch as the Q1 slave, the missed latches at half a unit, the divider clock followers at half a unit, the delayed clock's followers, the open followers and the backstop followers at a quarter, the ramp and its comparator at a quarter, and the removed gate followers and gset buffer.

gate_latency with the new loads on q_n (`signoff sim signoff/sulma.toml gate_latency`, build/signoff/gl8_C): reference less ring latency 0.321 ps (tt), 1.073 ps (ss) and 0.064 ps (ff) against 1 ps, latency 33.9, 48.3 and 24.9 ps (28.7 and 42.5 ps at tt and ss before). At ss the reference gate still answers later than the ring gate after its long low, as described in 'edge_gate: latency followed the input's history', and the direct q_n loads make that larger than the 0.78 ps it was with the half-unit followers.

## Left open

gate_difference misses at ss (1.073 ps against 1 ps), and signoff counts select_window at ff as not measured, and both stay open. The bench now takes about 6 to 12 minutes a corner on a shared machine, against 2.4 to 2.7 in CI before. The modes, loop and model benches were not run with this select. The model's parameter files hold the earlier select's latency and backstop, so the model bench's match row will fail until `make params` is run again, and the modes bench's re-phase still restarts the line through open.
