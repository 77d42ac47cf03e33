# Loop bench: ten transistor cycles, started early of the fit's zero

## What failed

The specification's two-run form asks for ten reference cycles on transistors, started in lock. The
loop bench ran sixteen, started 5 ps late of the held runs' fit, and judged the last eight. Over the
first ten comparisons of the same runs at tt (the tables of the sixteen-cycle runs, cut at the tenth
comparison with the bench's own figures code) the loop was still closing in on its lock point:

| tt, fref | settled error | vctrl drift | spur |
|---|---|---|---|
| 187.5 MHz, last 8 of 10 | 7.99 ps | 4.51 mV | -44.5 dBc |
| 187.5 MHz, last 8 of 16 | 1.63 ps | 2.02 mV | -34.9 dBc |
| 250 MHz, last 8 of 10 | 4.37 ps | 4.51 mV | -45.7 dBc |
| 250 MHz, last 8 of 16 | 1.05 ps | 1.78 mV | -34.5 dBc |

So ten cycles from the late start would miss lock_corners at 187.5 MHz and lock_hold at both ends.

## Cause

The closed loop locks a few picoseconds early of the held runs' zero, where the pump's static offset
puts it, so a start 5 ps late of that zero lies 7 to 10 ps from the lock point. After the restart's
swing (doc/notes/loop-restart-laps.md) the loop closes that gap by about 13% a cycle, which takes longer
than ten cycles allow.

## Fix

The transistor run starts 5 ps early of the fit's zero, near the loop's own lock point at tt, and
compares ten cycles, of which the rows judge the last eight. The early start had already locked at ff and 250 MHz,
where the late start lost the ring's cycle (doc/notes/loop-start-and-gain.md). The settling run's 48
comparisons are cut to 36. It closes by about 11% a cycle at tt, and its last eight move by 0.7 ps
(250 MHz) and 1.1 ps (187.5 MHz) against the last eight of 48.

Runs of `signoff sim signoff/sulma.toml loop --corner tt --at fref=...` on the schematic:

| tt, fref | settled error | vctrl drift | spur | mux offset | first error | settling run | power |
|---|---|---|---|---|---|---|---|
| 250 MHz, before (late, 16) | 1.05 ps | 1.78 mV | -34.5 dBc | -1.81 ps | 1.48 ps | 1.69 ps | 58.05 mW |
| 250 MHz, after (early, 10) | 3.21 ps | 0.31 mV | -30.3 dBc | -3.82 ps | 7.81 ps | 2.39 ps | 58.06 mW |
| 187.5 MHz, before (late, 16) | 1.63 ps | 2.02 mV | -34.9 dBc | -2.22 ps | 12.9 ps | 2.46 ps | 54.23 mW |
| 187.5 MHz, after (early, 10) | 4.65 ps | 0.90 mV | -31.3 dBc | -4.44 ps | 17.6 ps | 3.57 ps | 54.24 mW |

Every locked row and every lock row of our own that the bench feeds is met at tt at both ends, and
lock_hold is now met at 187.5 MHz too. The count is exact and the correction's slope is +0.093 mV/ps
(250 MHz) and +0.070 mV/ps (187.5 MHz). The phase step's agreement with the model reads 129% at 250 MHz
(124% before), open as before. At 187.5 MHz the last eight cycles start with the tail of the restart's
swing (-4.65 ps at the third comparison), which sets the settled error there.

The spur at 250 MHz is now the locked loop's, 0.3 dB inside its limit, and 1.3 dB inside at
187.5 MHz. The late start read better because its last eight cycles had not yet reached the lock point, where the natural edge arrives about
4 ps early at the mux inputs (doc/notes/mux_mismatch-offset.md).

## ss and ff, and what is still open

The same bench at ss and ff (`--corner ss`, `--corner ff`):

| corner, fref | settled error | vctrl drift | spur | mux offset | first error | settling run | power |
|---|---|---|---|---|---|---|---|
| ss, 250 MHz | 4.12 ps | 2.66 mV | -22.6 dBc | -6.67 ps | 0.60 ps | 1.80 ps | 49.32 mW |
| ss, 187.5 MHz | 2.67 ps | 1.50 mV | -42.2 dBc | -3.64 ps | 2.42 ps | 3.59 ps | 45.29 mW |
| ff, 250 MHz | 4.21 ps | 2.52 mV | -30.7 dBc | -2.80 ps | 13.7 ps | 4.81 ps | 70.39 mW |

At ss and 250 MHz lock_hold is missed (2.66 mV against 2 mV; 0.82 mV with sixteen cycles started late,
0.36 mV with sixteen started early in an earlier tree, doc/notes/loop-start-and-gain.md). The errors run +0.60, +0.80, +0.07, -1.10, -2.11, -2.85, -3.37,
-3.73, -3.96 and -4.12 ps, so the run started about 5 ps late of the loop's own lock point and was
still closing in. The fit's zero is not the same distance from the lock point at every corner. Aimed
at 5 ps early, the first compared error at 250 MHz is -7.8 ps at tt and +0.6 ps at ss, because the fit
is a straight line through two held runs about 20 and 60 mV above the start, where the error is -27
to -98 ps. A start that lands on the lock point at both corners needs a better estimate of that point, for example
held runs nearer to it. The spur at ss and 250 MHz is open as before.

At ff and 250 MHz the loop locks from the early start, but the restart's swing rings into the judged
cycles (-13.7, +7.4, -4.2, +1.9, -1.7 ps), and vctrl moves 2.52 mV over the last eight (1.08 mV over the
last eight of sixteen in that earlier tree). The settling run closes by only about 7% a cycle there, and its last eight of
36 reach 4.81 ps, inside the 7 ps of lock_settling but with less room than at tt and ss. ff at
187.5 MHz was not run, since the first injection after the restart is lost there with either start.
