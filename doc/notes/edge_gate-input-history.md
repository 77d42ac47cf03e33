# edge_gate: latency followed the input's history

## What failed

In the first cut of the edge gate the reference gate answered later than the ring gate at tt, although both are the same cell and see the same edge. The reference gate's d sits low for nanoseconds before its edge, while the ring gate's d toggles every 125 ps. The reference gate took 29.2 ps from d to q and the ring gate 25.4 ps, so a 3.8 ps offset would have gone straight into the injection offset.

## Cause

The set pair (QSA1 to QSA3) and the master's track and hold pairs sit on the collectors of clock pairs. While their clock side is off, their common emitter node carries no current and drifts up. The longer d stays in one state, the further the node drifts, and the next edge first has to pull it back before any current reaches q_n.

## Fix

Each of these nodes (s_top, m_track, m_hold) now has its own small keep-alive current, an Nx=1 device on vbn over a longer rppd. The one on s_top is kept to about 12 uA because it flows into q_n through QSA1 whenever m is high, and a larger current would pre-bias q_n. With the fix and a faster master (4 units) the gates differ by 0.66 ps at tt, 1.48 ps at ss and 0.33 ps at ff (gate_latency, ref_ring_offset_ps).

## What is left

The remaining offset comes from m itself. In the reference gate m has been high for nanoseconds, in the ring gate only for the en setup. With en windowed on both gates the difference drops to 0.1 to 0.3 ps at tt, so most of the rest is not a matter of d. We have not removed it yet.

## Second fix, at 125 C

With both gates armed by the window the difference was 0.34 ps at tt but 1.51 ps at ss, above the 1 ps of the gate_difference row. The worst case was the first window after the clear, where the reference gate's d had been low for the whole run. At 125 C the 12 uA keep-alive on s_top no longer held the node close enough, so the reference gate still had to pull it back. Doubling it to about 24 uA (RSB 93 um to 46.5 um) gives 0.13 ps (tt), 0.66 ps (ss) and 0.03 ps (ff), with the same high, cleared and quiet levels of q and both gates about 3 ps faster (hand runs of the gate_latency deck at each corner, then `signoff sim ... gate_latency`).
