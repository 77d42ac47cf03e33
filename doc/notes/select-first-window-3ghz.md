# First window after a restart lost at 3 GHz

## What failed

select_window restarts the taps two nanoseconds into the run and expects the first window on the sixteenth natural edge after the restart. At 3 GHz at ff the bench found no window on that edge and measured the first case against the next window, a whole reference period later, so sel_before_ring_fall_3g read -5278 ps and backstop_3g 62.9 ps, and late_ref_injected, no_ref_missed and window_check failed. At 4 GHz, and at tt and ss, every window was found.

## Cause

The window was there. A hand deck of the bench at ff and 3 GHz with the select's nodes saved shows the whole chain on time for the first window:

| node | edge, ps from the natural edge |
|---|---|
| sampled tc (R0) | -560 |
| req (R1) | -513 |
| q1 | -177 |
| win | -153 |
| sel rise | -155 |
| sel fall, reference on time | +63 |

t2 rises five delays (208 ps) ahead of the natural edge, and at ff q1 follows it by 31 ps, so the window rises 3.7 delays ahead, 13 ps after the ring node falls. The bench looked for the window from 3.5 delays ahead and so passed over it. The README's ff lead at 3 GHz (153.2 ps) was measured on the same window.

## Fix

select_window now looks for the window from six delays ahead of the natural edge. A window that rose before the ring node's fall would still fail window_after_ring_fall, and one taken from the wrong t2 edge would land at least eight delays off and fail the natural edge check inside window_check.
