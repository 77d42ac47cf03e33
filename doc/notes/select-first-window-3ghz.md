# First window after a restart lost at 3 GHz

## What failed

select_window restarts the taps two nanoseconds into the run and expects the first window on the sixteenth natural edge after the restart. At 4 GHz it comes there at tt, ss and ff, and at 3 GHz at tt and ss. At 3 GHz at ff there is no window on that edge (at tt too, before R1 and Q1's master were made faster); the next one comes a whole reference period later, on time, and every later window is right. The bench then measures the first case against the next window, so sel_after_ref_3g_ps reads about 5.4 ns at ff and the rows at 3 GHz fail.

## Cause

Not found yet. The divider and the counter leave reset while t0 is still static, so the first terminal count after the restart depends on how the TSPC comes out of reset, and its phase against R0 moves with the period. We have not yet saved the counter's nodes at 3 GHz.

## Status

Open. In the loop a lost first window after a re-phase shows as one missed window, which the logic treats as a missing reference edge.
