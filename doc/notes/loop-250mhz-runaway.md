# Loop at 250 MHz runs away before it turns

## What fails

At tt and 187.5 MHz the loop locks: the natural edge starts 63.5 ps early and settles to 1.45 ps, with 0.03 mV of vctrl drift and a -34.4 dBc spur. At tt and 250 MHz (band 5, vctrl near 0.52 V) the natural edge starts about 41 ps early and then leads further every cycle, out to 198 ps after 16 cycles, before the loop turns it back. The output's periods show the injection taken every cycle (the injected period is stretched by the late reference), while the free periods shorten by about 1 ps every reference cycle, so vctrl rises although the ring leads. The error after 36 cycles is 80 ps.

## Attempts

| run | change | start | settled (last 8) |
|---|---|---|---|
| 1 | first closed loop, PFD complements from their own path | -19 ps | 295 ps, pump net charge of the wrong sign |
| 2 | complements from the true outputs, pump code 6, 28 cycles | -41 ps | 7.59 ps, ringing of about 7 ps |
| 3 | pump code 3, preset switch opened in the search, 36 cycles | -20 ps | 28.7 ps, runs out to 179 ps first |
| 4 | pump code 6, search on the first comparison's error, dividers reset by open | -41 ps | 80.4 ps, runs out to 198 ps first |

## Cause

Not found yet, but one run narrows it. The deck of run 4 was rerun with only a 0 V source added in series with the pump's output as a probe. That run started 64 ps early and converged (-84, -71, -49, -24 and 0 ps over the next five cycles), with the pump delivering -34 to -18 fC a cycle. The two decks differ only in the probe, so the operating point that ngspice's transient fallback finds is not unique, and some state that the restart sequence does not set decides whether the pump's net charge follows the PFD. The pump's replica loop, which sets the down current, is the first suspect. A bench of the PFD and pump alone with ideal edges gives the right sign at 0.51 V and 0.6 V, so the next step is to probe up, dn and the pump's output current in the 250 MHz run, as was done for run 1, and to check the pump's net charge at vctrl near 0.52 V with the PFD driven through the real cml2cmos converters.
