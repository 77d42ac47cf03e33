# First injection lost at ff, and every later window skipped

## What failed

At ff the modes bench stopped with "the select flagged no missed window after the reference stopped". The missed flag out of its converter had in fact risen at 13.674 ns, on the window of the last reference edge (13 ns) before the reference stops, and stayed high. The bench counted rises of the flag inside the loss of reference only, so a flag that was already high read as no missed window at all.

## Cause

The flag was right. The first injection after the start-up re-phase was lost, and the select then skipped every window after it.

We ran a copy of the ff deck with the select's, the gates' and the taps' nodes saved. The restart edge leaves the mux 59 ps after the reference reaches it, and the first two periods of the line (mux output) are 297.6 and 257.3 ps, against 249.5 ps once the line has settled. The natural edge of that lap so comes 73 ps after the reference edge at the mux inputs, which is the slow first lap after a re-phase (doc/notes/modes-rephase-first-lap.md), larger at ff than at tt (about 50 ps there). The reference then lands only 52 ps after the ring node has fallen, and the mux output is low for 26 ps:

| node | event | time (ns) |
|---|---|---|
| ring node (t3 crossed) | falls | 9.046 |
| sel | rises with the window | 9.068 |
| mux output (t0) | falls with the ring node | 9.084 |
| reference at the mux | rises | 9.098 |
| mux output | rises with the reference | 9.110 |
| reference gate | sets | 9.118 |
| sel | falls | 9.160 |
| mux output | falls again, the ring node still low | 9.191 |

The 26 ps low pulse never reached the first stage's output (t1 stays high from 8.987 to 9.220 ns), so the ring lost that cycle and restarted from the fall of sel. Its next natural edge came at 13.300 ns, 200 ps after the reference edge (13.099 ns), and the window rose at 13.178 ns, after the reference. The skip latch saw the reference high and skipped the injection, the reference gate saw no edge, and the backstop raised missed. Every later window repeats this, because the ring runs free on the same phase.

At tt the reference leads the natural edge by about 50 ps, the pulse is 52 ps wide at the output, and the next window rises on the ring edge 39 ps ahead of the reference, so the injections go on (and cut the low time, as that note says).

Neither the select nor the bench's drive is at fault. The select follows its rules: the window rose after the ring node had fallen, and an injection is skipped when the reference is already high as the window rises. No later close of sel can keep the injection, because the ring has already lost the cycle in the first stage. The bench holds vctrl just above the core's lock point, the lower end of where the preset search can leave it, so this case can occur on a chip.

## With vctrl one preset step higher

The preset search leaves vctrl anywhere up to one DAC step (19.4 mV) above the lock point, so we ran the same ff deck by hand with the preset at 0.6750 V instead of 0.6557 V. The ring then runs at 248 ps, and the first injection's low time at the output is 50.4 ps, which the line carries. The injection still goes wrong. sel falls at 9.160 ns, before the ring node has risen, so the mux returns to a low ring node and cuts the injected high time, and the next period at the output is 189 ps. The ring again takes its phase from the fall of sel, now about 126 ps early, and the window at 13 ns is flagged missed at 13.364 ns. The shortest pulse up to then is a low time of 50.4 ps (20.0%).

The same close happens at tt, where sel falls at 9.199 ns and the ring node stays low from 9.040 to 9.322 ns, but there the next window still comes on a ring edge ahead of the reference.

## Fix

The bench now reads the flag as the level it is. The flag must be low when the reference stops, since every window until then took its edge, and high at the stuck reference, after the backstops with no reference. A flag already high while the reference is present stops the bench with the time it rose and the message that an injection was lost, which is what happened at ff.

## Status

Open. The first injection after a re-phase survives only while the first lap's slip leaves the mux output a low time the first stage can carry, and while sel stays high until the ring node has risen. The first needs the line to start from rest within about 25 ps of a running lap (cml_stage, inj_mux and the v2i's replica loop), or a re-phase that starts the first lap fast by the slip. The second needs the select to close sel only once both gates have set (or on the backstop), so that sel falls while the ring node and the reference are both high, as the window rules intend. The select is not changed here. Until then the modes bench gives no figure at ff.

The raised preset of doc/notes/modes-rephase-raised-preset.md keeps the first injection at ff, and a select that closes only once the ring node is high was tried in doc/notes/select-close-on-both.md.
