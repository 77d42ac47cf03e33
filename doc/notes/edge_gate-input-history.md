# edge_gate: latency followed the input's history

## What failed

In the first cut of the edge gate the reference gate answered later than the ring gate at tt, although both are the same cell and see the same edge. The reference gate's d sits low for nanoseconds before its edge, while the ring gate's d toggles every 125 ps. The reference gate took 29.2 ps from d to q and the ring gate 25.4 ps, so a 3.8 ps offset would have gone straight into the injection offset.

## Cause

The set pair (QSA1 to QSA3) and the master's track and hold pairs sit on the collectors of clock pairs. While their clock side is off, their common emitter node carries no current and drifts up. The longer d stays in one state, the further the node drifts, and the next edge first has to pull it back before any current reaches q_n.

## Fix

Each of these nodes (s_top, m_track, m_hold) now has its own small keep-alive current, an Nx=1 device on vbn over a longer rppd. The one on s_top is kept to about 12 uA because it flows into q_n through QSA1 whenever m is high, and a larger current would pre-bias q_n. With the fix and a faster master (4 units) the gates differ by 0.66 ps at tt, 1.48 ps at ss and 0.33 ps at ff (gate_latency, ref_ring_offset_ps).

## What is left

The remaining offset comes from m itself. In the reference gate m has been high for nanoseconds, in the ring gate only for the en setup. With en windowed on both gates the difference drops to 0.1 to 0.3 ps at tt, so most of the rest is not a matter of d. We have not removed it yet.
