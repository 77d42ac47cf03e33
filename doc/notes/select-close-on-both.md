# Select closed only once the ring node is high

## What failed

sel falls one gate after the reference gate sets (doc/notes/select-closing-path.md). When the reference comes ahead of the natural edge, as it does at the first injection after a re-phase, sel can fall before the ring node has risen, and the mux returns to a low ring node and cuts the injected high time. At ff with the preset one code high this cut the first injected cycle to 189 ps and lost the ring's phase (doc/notes/modes-ff-first-injection-lost.md), and with the raised preset of doc/notes/modes-rephase-raised-preset.md the injected high times at ff are still 115.7 to 117.8 ps.

## What we tried

The reference gate's level 2 device (QSG) no longer closes sel itself. It hands the tail to a second level 1 pair on node sg_e, which closes sel only when the ring side has risen and otherwise holds sel high through vref. Each step below was run with the modes bench at tt, with the preset raised by two codes (doc/notes/modes-rephase-raised-preset.md).

| step | pair on sg_e, against vref | result at tt |
|---|---|---|
| 1 | ring gate, mask, backstop | no figure: sel stays high from the restart edge (5.2 ns) and the ring stops, 16 output periods last 8.68 ns |
| 2 | as 1, with the window and skip | min_pulse 25.4%, the first injection after the start-up skipped |
| 3 | as 2, with ckd_n (t2 low one gate later) in place of the ring gate | no figure: sel never falls after the first window (9.10 ns), 16 output periods last 5.84 ns |
| 4 | as 2, with ckd_n beside the ring gate, and sel_n, which holds sel low once it has fallen | see below |

In step 1 the reference gate is still set from the restart edge when the line closes. With no window input on the new pair, it held sel high outside the window, so the mux passed the low reference and the ring never started.

In step 2 the restart edge was closed by the backstop instead of the reference gate. The ring gate is armed while the line is stopped, when the ring input is already high, so it refuses that level, and the ring node cannot rise again while sel holds the line on the reference. sel fell at 5.337 ns instead of 5.207 ns, the restart's high time grew to 219.9 ps, and the first lap ended about 95 ps later than before. The first window (9.122 ns) then rose with the reference already high and was skipped, and the next injection cut a low time to 112.7 ps. The shortest pulse (62.4 ps) is the open cut on the reference's return (doc/notes/modes-open-cuts-high-time.md).

| case at tt, step 2 | start-up | injection | ref return | from holdover | to power-down | others |
|---|---|---|---|---|---|---|
| min pulse | 47.3% | 45.9% | 25.4% | 49.7% | 41.0% | 49.4 to 50.5% |

In step 3 ckd_n stands for the ring node. It is high while the line is stopped, so the restart edge closes on time (5.223 ns), but sel opened again at 5.272 ns, when the restart edge had reached t2 and ckd_n fell with the reference gate still set, until the backstop closed it at 5.332 ns. At the first window the reference came early on a low ring node. The output's own rise reached t2 before t2 had been low long enough for ckd to follow, so ckd_n never rose, t2 stayed high, and without a fall of t2 the backstop never came. The ring stopped with sel high.

Step 4 keeps the ring gate, which latches a short high of the ring node, beside ckd_n, which covers the restart, and adds sel_n as an input of the pair, so that sel stays low once it has fallen until the gates clear.

## Status

Open.
