# Line stopped by a reference edge between the skip latch and the gates

## What failed

In the loop bench at ss and 187.5 MHz the first held search run stopped the ring for 3.1 ns on the first window after the restart, and the PFD lost a ring edge. With the pump held at 0.50 V the first lap runs slow, and the reference reached the mux 122 ps ahead of the natural edge, 15 ps before win rose. Saved from a copy of that deck:

| node | rise (ns) |
|---|---|
| q1 | 11.785 |
| reference into the skip latch (refs) | 11.798 |
| reference into the gate (ref) | 11.808 |
| win | 11.823 |
| sel | 11.830 |

## Cause

The skip latch K was clocked by a follower of q1 and closed at q1's rise, while the gates are armed by win, which follows q1 by about 40 ps at ss. A reference edge inside that gap is neither skipped (K has already closed) nor seen by the reference gate (it is already high when the gate is armed). sel then rises onto a reference that is high, the mux holds the line high, and t2 never falls, so the backstop, which is taken on t2's fall, never comes. The line waits for the reference to fall, half a reference period.

## Fix

The followers that clock K (QWFP and QWFN, unchanged in size and current) now take win instead of q1. K closes a follower delay after the gates are armed instead of 40 ps before, so the two now overlap by about that follower delay. A reference edge in the overlap is both skipped and seen by the reference gate, which is harmless because the skip takes sel down and the ring runs on its own edge. The same deck now skips the window (K rises at 11.822 ns, sel stays low), the ring runs on, the ring gate sets on the natural edge and the backstop raises missed.

## The loop at ss and 187.5 MHz after the fix

The loop bench at ss and 187.5 MHz no longer stops the line, but it still fails, now because it finds no reference edge at the PFD in the first search run. At ss band 3 reaches only 3.0075 GHz at 0.9 V in the free ring, so the first search run is held at 0.86 V, below the free ring's lock point, and the second at 0.90 V. The first lap after the restart runs slow as well. The ring edge nearest each reference edge at the mux inputs, less the reference edge:

| run | vctrl (V) | first window | next windows (ps) |
|---|---|---|---|
| search_a | 0.86 | +135.3 | -135.8, -64.1, +8.5, +80.3, +150.6, -114.1 |
| search_b | 0.90 | +51.3 | -37.2, +6.3, -7.1, -2.1, -3.9, -3.2 |

In search_a the reference comes 135 ps ahead of the natural edge on the first window, earlier than the window, which opens 104 ps ahead at ss and 3 GHz. The window is skipped as the design asks, nothing is injected, and the ring then runs free, 72 ps late on every lap, so every later window is skipped too and missed is raised each time. search_b is injected from its first window on.

The window cannot open much earlier. It must rise after the ring node falls, four delays ahead, and at ff it already rises 3.7 delays ahead, while the latency from t2 at ss is about 50 ps longer than at ff. The fix belongs in the loop bench's choice of band and search points (band 4, or search points that keep the natural edge inside the window), not in the select.
