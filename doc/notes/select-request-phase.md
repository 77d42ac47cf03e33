# Window a period late at ss after the clock moved to t2

## What failed

Moving the select's clock from t0 to t2 (so that the window opens five delays ahead of the natural edge) changed the phase at which the sampled terminal count reaches R1. With the divider still on t0, a hand deck of the divider chain, the counter and the select put the sampled tc at these fractions of a period after a rise of t2 at 4 GHz:

| corner | sampled tc |
|---|---|
| tt | 0.20 |
| ss | 0.40 |
| ff | 0.07 |

R1 closed on the fall of t2, at 0.5, so at ss the tc arrived about 25 ps before R1 closed, and in select_window the window opened one period late, after the natural edge.

## Cause

The latency from the t0 edge through two dividers and R0 is a fixed time, so its phase moves by about a third of a period over the corners and by a quarter between 3 and 4 GHz. Every other tap for the divider moves the phase by whole delays and puts one corner or the other near R1's closing edge, or moves the window to the wrong ring edge.

## Fix

R1 now runs on a copy of the clock delayed by one 100 uA buffer and follower, so it closes between 0.6 and 0.7 of a period, at least 0.2 of a period after the latest tc. R0's slave, R1 and Q1's master run faster (200, 300 and 300 uA) so that the request settles in Q1's master before the clock rises at ss.
