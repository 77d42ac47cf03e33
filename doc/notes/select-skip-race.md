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
