# Loop at 250 MHz ran away before it turned

## What failed

At tt and 187.5 MHz the loop locks: the natural edge starts 63.5 ps early and settles to 1.45 ps, with 0.03 mV of vctrl drift and a -34.4 dBc spur. At tt and 250 MHz (band 5, vctrl near 0.52 V) the natural edge starts about 41 ps early and then leads further every cycle, out to 198 ps after 16 cycles, before the loop turns it back. The output's periods show the injection taken every cycle (the injected period is stretched by the late reference), while the free periods shorten by about 1 ps every reference cycle, so vctrl rises although the ring leads. The error after 36 cycles is 80 ps.

## Attempts

| run | change | start | settled (last 8) |
|---|---|---|---|
| 1 | first closed loop, PFD complements from their own path | -19 ps | 295 ps, pump net charge of the wrong sign |
| 2 | complements from the true outputs, pump code 6, 28 cycles | -41 ps | 7.59 ps, ringing of about 7 ps |
| 3 | pump code 3, preset switch opened in the search, 36 cycles | -20 ps | 28.7 ps, runs out to 179 ps first |
| 4 | pump code 6, search on the first comparison's error, dividers reset by open | -41 ps | 80.4 ps, runs out to 198 ps first |
| 5 | as run 4, with the transient operating point run for 300 ns in place of 80 ns | -42 ps | 4.52 ps, ringing that decays over about 8 cycles |
| 6 | faster v2i replica and bias start-up, 150 ns operating point, pump code 6 | -41 ps | 1.75 ps, no ringing |
| 7 | reworked PFD and pump, code 53 for a loop gain of 0.135, search on short runs to the first comparison | -62 ps | 2.42 ps, converging monotonically |

## Cause

The loop started on a bias that had not settled. After the 80 ns transient operating point the v2i's replica loop was still slewing (vld moving 1.3 mV/ns at tt, so the free period shortened by about 1.7 ps a reference cycle), and the pump's replica loop that sets the down current was still creeping (sink_bias from 0.16 V to 0.32 V over 140 ns), so the down current was a fraction of the up current. The dummy buffer could not hold the dummy node at vctrl either, and each up switching dumped the charge of source_up into vctrl. The run 4 deck with a 0 V probe most likely converged because the probe moved the fallback's path to a different, better settled point. Run 5 let the same circuits settle for 300 ns and locked at both reference ends (1.47 ps at 187.5 MHz), which confirms the cause. Its ringing came from the v2i's slow replica loop, which lagged the control voltage by a few reference cycles.

## Fix

The bias cell's start-up and the v2i's replica loop now settle within 40 ns of the supplies at every corner (doc/notes/v2i-settling.md), and the pump's replica loop and dummy buffer were reworked (doc/notes/charge_pump-slow-bias-and-code.md). The loop bench runs the transient operating point for 300 ns, which also covers the pump's replica (about 90 ns at tt), and fails unless the v2i replica sits within 5 mV of its reference from the start of the recorded transient to the restart. With the faster replica the ringing went (run 6), and the pump code is now chosen for a loop gain of 0.135 (run 7). Runs 5 to 7 are `signoff sim signoff/sulma.toml loop --corner tt` of the schematic; the figures of this release are in the README.
