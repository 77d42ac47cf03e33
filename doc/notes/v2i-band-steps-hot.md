# v2i: band steps grew with temperature

## What failed

The tuning bench (free ring with the v2i, the bias and a standard tap load on every tap, vctrl 0.3 and
0.9 V) gave, with ff devices, bcs passives and HBT at 125 C, an overlap of 2.14% (vdd 1.14 V, vcc
2.375 V) and 1.23% (1.26 V, 2.625 V) between bands 2 and 3, against 5%. The same deck at ff, which is
cold, gave 9.2%. The bench had run at tt, ss and ff only, and the crossing sweep left it out.

## Cause

The band devices were hv NMOS of eight widths (2.1 to 8.89 um at l = 0.5 um) mirrored from a 2 um
input device (M17). Their current does not scale with their width, so the widths had been trimmed by hand
at tt (v2i-band-dac-compression.md). That narrow-width law moves with temperature. In DC operating points
of the v2i run by hand at vctrl 0.3 V, band 2's current over band 1's was 1.108 at ff and -40 C and 1.235
at ff and 125 C, and band 3's over band 2's 1.171 and 1.292 (1.177 and 1.234 at tt). Each band's span
from 0.3 to 0.9 V is set by the control current, which rises about 1.40 times over that range at every
corner. The steps grew hot and the spans did not, so the overlap closed.

## Fix

Every band device and M17 is now built from one unit, hv NMOS 0.3 um by 0.5 um, so the band weights are
counts and hold at every temperature and corner: 11, 13, 15, 18, 21, 25, 30 and 36 units for bands 0 to 7
against 12 in M17. Each band's series switches and M17's stack are one lv NMOS of 0.6 um by 0.13 um for
each unit of their band. The gate on control_current grew from about 21 to 27 um2. In v2i_gain the smallest
rise of the tail current at 0.6 V from one band to the next is 14.05, 13.83 and 14.05% at tt, ss and ff
(15.7, 16.1 and 11.6% before).

## Attempts

1. Units of 0.3 um by 0.5 um, 12 in M17 (kept).
2. Units of 0.3 um by 1 um, run by hand on the tuning deck at the corners. It doubled the gate on
   control_current to about 54 um2, which slows the load gate's step (v2i-band-dac-compression.md), and
   was not kept. Its figures were not kept either.
3. 11 units in M17, which raises every band's current by 9% for more margin on range_high at ss
   (`signoff sim` at tt, ss and ff: band 7 reached 4.293 GHz at ss and band 0 started at 2.873 GHz at ff,
   with overlaps within 0.05% of the kept design's). It took the mux tail's headroom at ss and -40 C to
   0.1993 V against 0.2 (mux_tail_headroom_cold, 0.2457 V with 12) and the load gate's step at ss to
   6.49 ns, and was not kept.

## Runs

`signoff sim signoff/sulma.toml tuning` at tt, ss and ff, and at each of them with `--at temp`, `--at vdd`
and `--at vcc` at both temperature ends and both supply ends (`make crossings`), schematic:

| devices | temperature | vdd, vcc | band 0 at 0.3 V | band 7 at 0.9 V | smallest overlap |
|---|---|---|---|---|---|
| tt | 25 C | 1.2, 2.5 V | 1.885 GHz | 5.618 GHz | 9.08% |
| tt | -40 C | 1.14, 2.375 V | 1.913 | 5.877 | 10.69 |
| tt | -40 C | 1.26, 2.625 V | 2.088 | 6.153 | 9.01 |
| tt | 125 C | 1.14, 2.375 V | 1.679 | 4.991 | 8.79 |
| tt | 125 C | 1.26, 2.625 V | 1.910 | 5.259 | 7.50 |
| ss | -40 C | 1.14, 2.375 V | 1.493 | 4.787 | 13.34 |
| ss | -40 C | 1.26, 2.625 V | 1.645 | 5.019 | 11.14 |
| ss (the ss corner) | 125 C | 1.14, 2.375 V | 1.325 | 4.056 | 10.60 |
| ss | 125 C | 1.26, 2.625 V | 1.516 | 4.279 | 8.96 |
| ff | -40 C | 1.14, 2.375 V | 2.493 | 7.378 | 8.02 |
| ff (the ff corner) | -40 C | 1.26, 2.625 V | 2.703 | 7.706 | 6.71 |
| ff | 125 C | 1.14, 2.375 V | 2.167 | 6.225 | 6.77 |
| ff | 125 C | 1.26, 2.625 V | 2.454 | 6.564 | 5.76 |

`signoff sim sweeps/crossings.toml tuning` at the two crossings with passives apart from the devices gave
9.30% at ss_fast_passives (1.741 to 5.174 GHz) and 9.57% at ff_slow_passives (1.948 to 5.942 GHz).

The smallest overlap lies between bands 6 and 7 in every run (at ff, 125 C and 1.26 V bands 2 and 3 and
bands 5 and 6 come within 0.1% of it). The price is range: band 7 at ss now tops
out at 4.056 GHz against 4.0 (5.03 GHz before), because the old weights grew at 125 C and the counts do
not. A 10 mV vctrl step now settles the load gate in 3.81, 6.07 and 2.79 ns at tt, ss and ff (4.08, 7.81
and 2.62 ns before), and the mux tail's lowest emitter drop at ss fell from 0.241 to 0.213 V.

The v2i_settle bench at ff stopped in one of its eight cases (band 7, 0.6 V) with a time step too small in
the replica follower Q1, during the start-up slew in which vrep falls near 0 V and Q1 is off: trap rang on
Q1's base from one step to the next. The case alone ran to its end. The bench's transient now takes at
most 50 ps a step, and all eight cases run at every corner.

With band 7 at 3.656 GHz at 0.6 V at ss, the model bench's block measurement (`make params`) stopped in
the line_lap search, which looked for a band on each side of 4 GHz at mid-scale. The search now keeps an
end band that misses 4 GHz at mid-scale and tunes its vctrl towards it, failing only when the end of the
control range does not reach.

## What the new bands cost in the logic bench

CI's clean-clone run of cb10586 (`.ci/run`) failed the logic bench on 34 failures in 33 cases that had
passed on the old parameter files. At tt, 250 MHz now locks in band 5 at 0.638 V (band 4 before), and the
injection after a park leaves a low time of 98.1 ps in a 249.0 ps period, 39.4% against the model's 40%
runt limit: the park slip of logic-park-slip.md, which now crosses the limit at tt too. At ss, 4 GHz lies
near the top of band 7 (0.830 V), and the count sets pump code 95 for a loop gain of 0.1220 at the lock
point, and 0.1503 at 187.5 MHz in band 6 at 0.431 V, against 0.142 within 5%. These cases are listed
misses of the bench and open in `signoff/pending` (logic_band_dac). In the ss parameter file band 7
rises 1.44 GHz/V from 0.7 to 0.8 V and 1.19 GHz/V from 0.8 to 0.9 V, so the count, pumped down from the
preset near 0.84 V, reads a steeper ring than the lock point at 0.83 V has; more range at ss (attempt 3)
would move 4 GHz off that bend, but it cost mux_tail_headroom_cold. The tt runts were not looked into
further than the low time. The same run failed power_blocks and power_ring, because the power bench still held
band 4, which no longer reaches 4 GHz at its preset; it now holds band 5 and the loop bench's pump code, and gives 58.56 mW with the ring at 3.981 GHz (`signoff sim ... power --corner tt`).
