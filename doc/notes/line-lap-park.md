# Delay line: the first lap after a park runs slow

## What failed

A re-phase keeps the ring running and takes one parked injection. The select rises with the window and stays on the reference input, which is low, so the mux output waits low until the reference edge comes. The first lap after the park must slip less than 0.1 T (25 ps at 4 GHz), or the next injection cuts a low time.

The bench `line_lap` parks the line as the re-phase does, with the bias and v2i running and vctrl held. The select rises 0.3 T ahead of a natural edge of the settled ring, and the reference, low since half a reference period ahead of that edge, rises 0.25, 1.3 or 20 ns after it. The select falls 80 ps after the reference edge. The slip is the first lap's length (reference edge to the sixteenth natural edge after it) less that of a lap injected on time from the same running line, the `running` run of the carry. The second lap is compared the same way.

| park after the natural edge | tt | ss | ff |
|---|---|---|---|
| 0.25 ns, first lap (`park_slip_short`) | +29.37 ps | +16.59 ps | +48.42 ps |
| 0.25 ns, second lap | -0.03 ps | +0.04 ps | +0.00 ps |
| 1.3 ns, first lap (`park_slip_mid`) | +42.88 ps | +21.33 ps | +72.91 ps |
| 1.3 ns, second lap | -0.04 ps | +0.11 ps | -0.01 ps |
| 20 ns, first lap (`park_slip_long`) | +43.13 ps | +26.11 ps | +73.53 ps |
| 20 ns, second lap | +0.07 ps | +0.54 ps | +0.15 ps |

The runs are `signoff sim signoff/sulma.toml line_lap --corner tt --out build/signoff/line_tt`, and the same for ss and ff, in band 4, 6 and 2 at 0.616, 0.607 and 0.639 V. Every park at tt and ff misses, and at ss the 20 ns park misses by 1.1 ps. The slip grows with the park up to about a nanosecond. From 1.3 to 20 ns it moves by 0.3 ps at tt and 0.6 ps at ff, but by 4.8 ps at ss, a slower part that we have not traced. The second lap is within 0.6 ps of a running lap in every case.

A restart from rest ran its first lap 64 ps slow at tt and 73 ps at ff in the modes bench ('Low time cut at the first injection after a re-phase', 'First injection lost at ff, and every later window skipped'). A park with the bias running saves about a third of that at tt and nothing at ff.

## Cause

It is the same memory as the injection's carry ('Delay line: the injection carries part of the last lap's error', section 'Cause'). While the ring runs, its nodes reach only 57 to 70% of their static swing. In a park every node settles to its full swing, and the first edges after it have further to go. In the hand copies of the 1.3 ns decks with the inner nodes saved, the mux output's first edge came 11.0 ps later than after an on-time injection at tt (20.5 ps at ff), and each stage added 5.3 to 5.6 ps (10.0 to 10.2 ps at ff). The excess dies out over about three periods: at tt the ring's first edge at the mux output was 33.5 ps late after one period, 38.6 ps after two, and the lap ended 42.9 ps late.

## With the select at 60 ps

The select now falls 60 ps after the reference edge. The runs `signoff sim signoff/sulma.toml line_lap --corner tt --out build/signoff/base60_tt`, and the same for ss and ff, gave first laps of +29.37, +43.02 and +43.33 ps at tt, +17.46, +22.04 and +26.75 ps at ss, and +48.66, +73.59 and +74.47 ps at ff for the parks of 0.25, 1.3 and 20 ns. That is within 1 ps of the figures above.

## Status

Open. The park itself is the hazard, and even a park of one period misses at tt and ff. The slip falls with the carry, since both come from the line's incomplete swing, so the same change to cml_stage and inj_mux serves both. A re-phase that compensates the first lap (a preset raised for it) would have to track a slip that varies from 17 to 74 ps over the corners and with the park's length up to about 1 ns.
