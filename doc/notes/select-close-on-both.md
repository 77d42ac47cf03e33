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

## Step 4

The pair on sg_e holds nine Nx=1 devices. Seven of them pull sel_p: the window (q1_n), skip, mask, the backstop (bs_p), the ring gate, ckd_n and sel_n. The eighth, on vref, pulls sel_n, and the ninth, with its emitter open, puts on ckd_p the load that the pair puts on ckd_n. The ring gate now drives one base more than the reference gate.

With the preset raised by two codes, the modes bench gives:

| case | tt, raise only | tt, raise and step 4 | ff, raise only | ff, raise and step 4 |
|---|---|---|---|---|
| start-up | 48.6% | 48.6% | 38.8% | 39.5% |
| injection | 49.0% | 48.9% | 48.8% | 48.8% |
| reference lost | 48.8% | 48.8% | 48.6% | 48.6% |
| stuck high | 49.3% | 49.5% | 49.5% | 49.1% |
| reference return | 28.9% | 48.8% | 30.1% | 24.4% |
| to holdover | 49.0% | 48.9% | 48.8% | 48.8% |
| from holdover | 48.8% | 48.8% | 40.4% | 40.1% |
| to power-down | 35.5% | 42.0% | 34.8% | 41.0% |
| from power-down | 48.8% | 48.4% | 48.2% | 48.3% |
| holdover to power-down | 25.6% | 49.6% | 49.5% | 49.5% |
| min_pulse | 25.6% | 42.0% | 30.1% | 24.4% |

At tt the restart edge closes at 5.232 ns (5.207 ns with the old select), and every first injection keeps a whole high time. The open cuts are not fixed. On the reference's return the open reached sel at 30.058 ns, just after the output had fallen, so that case now shows no cut, and the power-down from injection still cuts a high time to 105.2 ps (42.0%). Both depend on where the open edge lands against the ring (doc/notes/modes-open-cuts-high-time.md), so the tt figure is not a margin.

At ff step 4 changes little. The first injected cycles are the same as with the raise alone: low times of 99.1, 99.5 and 100.5 ps before the injected edge and high times of 115.7, 116.5 and 116.8 ps after it, and sel fell at 9.172 ns, 1 ps after the output's injected rise at 9.171 ns. We have not looked at the select's nodes in this run, so we cannot yet say why the close did not wait for the ring node there. The shortest pulse is again an open cut on the reference's return (61.3 ps at 30.089 ns).

## Benches to run again

The close path and the loads changed, so these rows need new runs before the select can be taken: every row of select_window at every corner (sel after a late reference and before the ring node falls now run through the new pair, and ss had 16 ps to spare), gate_latency (the ring gate drives one base more), power (same tail, so little change is expected), the loop bench and the model bench (the select's latency). select_window has no case with the reference ahead of the natural edge, which is the case this change is for, and it should get one.

## Status

Open. A close that waits for the ring node depends on the ring running. If the ring node does not rise while sel holds the line on a high reference, as in step 3, t2 stops and the backstop, which is clocked by t2, never comes, so the line stops with sel high. The ring gate in step 4 makes that less likely but does not rule it out for a reference more than about three delays ahead of the natural edge. The select is back to its earlier state until these runs are made.

The close on both gates is now built another way, with the gates' q_n in a level 1 group of its own and a parked backstop that needs no ring clock ('Select: close on both gates, retimed open and the parked backstop').
