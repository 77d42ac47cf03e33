# mux_mismatch: the injection offset in sign-off

## The bench

The injection offset is the skew between the mux's data inputs at which the pump's net charge over a
reference period is zero, plus the mux's reference-to-output delay less its ring-to-output delay. The
testbench circuit is the one described in the note on the offset over mismatch seeds (mux, first stage and
tap loads, both edge gates, both converters, PFD, pump, capacitor and v2i, every device with the kit's
mismatch). Only the way the comparisons are placed has changed.

Every transient still starts with a warm-up comparison that is not used, and the comparisons still come
every 2.5 ns, with the pump's idle current making up the rest of each 4 ns reference period. A sample now
runs these decks, one after the other:

| deck | control voltage | comparisons after the warm-up | centred on |
|---|---|---|---|
| rough | 0.6 V | -20, +10 and +40 ps | warm-up at 0 ps |
| fine6 | 0.6 V | 5 ps either side of the centre | rough zero |
| fine3 | 0.3 V | the same | lock at 0.6 V plus 7 ps |
| fine9 | 0.9 V | the same | lock at 0.6 V less 6.5 ps |
| again3, again6, again9 | where a fine pair misses the zero | the same | straight-line zero of the fine pair |

The rough zero is the straight line through the two rough comparisons around the sign change. The lock at
each control voltage comes from its fine comparisons, as before. Where they keep one sign (after a second
pair, or where the skew limit would put the second pair on the first), the lock is extrapolated from the
two comparisons nearest it, by at most 10 ps, and the log says so. The comparisons can be placed up to 55 ps
from the natural edge, which the ss corner needs (its sample 1 locks at +46 ps at 0.3 V).

The step limit is 7 ps instead of 5 ps. At 7 and 8 ps a transient can stop with too small a time step (the
bias cell's Q1, Q3 or Q4 or the mux's Q3), and such a deck is run again at 5 ps. Over the 30 samples at tt,
7 of 126 decks were run again, and 6 fine pairs needed a second pair.

The previous bench ran 18 comparisons (warm-ups included) in six transients: a rough deck with a transient
for each control voltage, then a fine deck for each. This one runs 13 in four, and the ring input starts
two periods ahead of the warm-up instead of four.

## Agreement with the previous bench

Both benches ran on the same netlists and the same samples (signoff's samples 1 to 3 at tt and 2 at ss;
the previous bench from the commit before this change). The circuit and the order of its devices are the
same in both, so a sample draws the same mismatch in both.

| corner, sample | vctrl | previous bench | this bench | difference |
|---|---|---|---|---|
| tt 1 | 0.3 V | +31.14 ps | +31.46 ps | +0.32 ps |
| tt 1 | 0.6 V | +14.64 ps | +14.52 ps | -0.12 ps |
| tt 1 | 0.9 V | +18.46 ps | +18.57 ps | +0.11 ps |
| tt 2 | 0.3 V | +19.73 ps | +20.33 ps | +0.60 ps |
| tt 2 | 0.6 V | +1.48 ps | +1.35 ps | -0.13 ps |
| tt 2 | 0.9 V | +7.21 ps | +7.52 ps | +0.31 ps |
| tt 3 | 0.3 V | +11.96 ps | +12.38 ps | +0.41 ps |
| tt 3 | 0.6 V | -3.51 ps | -3.61 ps | -0.10 ps |
| tt 3 | 0.9 V | +2.20 ps | +2.15 ps | -0.05 ps |
| ss 2 | 0.3 V | +24.43 ps | +24.61 ps | +0.18 ps |
| ss 2 | 0.6 V | +8.36 ps | +8.58 ps | +0.22 ps |
| ss 2 | 0.9 V | +16.73 ps | +16.56 ps | -0.17 ps |

The figures (worst over the three voltages) are +31.46, +20.33 and +12.38 ps at tt against +31.14, +19.73
and +11.96 ps, and +24.61 against +24.43 ps at ss. At ss sample 1 the previous bench gave no figure (its
rough zero at 0.3 V was clipped at 40 ps, and no comparison lay past the lock); this bench gives +53.25 ps
there, with the lock at +45.9 ps at 0.3 V.

Most of the difference lies at 0.3 V, where the charge moves least with skew (0.13 to 0.17 fC/ps), so
0.1 fC moves the lock by about 0.7 ps. An 8 ps step limit alone moved the lock at 0.3 V by +0.35 ps in one
deck of tt sample 2 (17.78 against 17.43 ps at 5 ps). The rest comes from where the pairs lie: a comparison
depends on the net charge of the one before it, and the two benches warm up at different skews. The
previous bench's 0.3 V figure at tt sample 1 is itself partly extrapolated, since its fine pair lay at
+28.3 and +36.3 ps and the lock at +27.0 ps. Neither step limit is converged: forcing time points every
2 ps around the measured edges moved the ring-to-output delay by a further 0.25 ps against 5 ps, though
the mux's delay difference moved by under 0.2 ps.

## Run time

CPU time of one sample (user time, one ngspice thread, the machine shared with other simulations):

| corner | this bench | previous bench |
|---|---|---|
| tt | 47 s (mean of 30 samples, run two at a time) | 94 s (mean of samples 1 to 3) |
| ss | 66 s (mean of 30 samples, run two at a time) | 143 s for samples 1 and 2, of which sample 1 stopped after four of its six transients |
| ff | 86 s (mean of 30 samples, run two at a time) | not run |

At ss and ff a sample takes over a minute. More fine pairs miss the zero there (13 and 15 second pairs in
30 samples, against 6 at tt), since the centres were taken mostly from tt, and ff had 5 decks run again at
5 ps. The ss mean includes sample 12, which stopped with the bench of that run; the corrected bench took
120 s on it (a second pair and a deck at 5 ps).

Sign-off runs the row's 30 samples at tt only (a `samples` row runs at the typical corner), one command run
each, so the row costs 30 runs and about 24 CPU-minutes of CI (23 min 42 s of user time for the 30 samples
at tt). ss and ff are not run in CI. `make mismatch` runs the 30 samples at each of tt, ss and ff by hand.

## What was tried and dropped

- A 10 ps step limit stopped at tt in the mux's Q3, and 20 ps in the bias cell's Q4. An 8 ps limit stopped
  at ff at the warm-up's edge in the bias cell's Q1 or Q3.
- Comparisons every 1.5 ns, with the clear and the reference's fall moved to fit (tt sample 1, 8 ps
  limit), gave locks 1.5 ps earlier at 0.3 V and 1.6 to 1.7 ps later at 0.6 and 0.9 V than the previous
  bench, since the pump's state after one comparison has not recovered by the next. As a rough run only, at
  ss the PFD and pump gave almost no charge at 1.5 ns (0.5, 0.03 and -0.01 fC at -20, +10 and +40 ps).
- Integrating each comparison's charge over half a period either side of its edge, which ends a deck
  0.6 ns earlier, changed the figures at tt samples 2 and 3 by +0.25 and -0.02 ps (8 ps limit). It was
  dropped to keep the previous bench's window.
- The three control voltages as three pumps in one transient would not save CPU time, since the device
  load takes three quarters of it and grows with every copy. The copies would also draw their own mismatch,
  so the three voltages would no longer belong to one sample.

With the PFD's reset delay and the one-edge pump drivers the locks moved. Over the 30 samples of CI's
clean-clone run of ddb6816 the lock at 0.3 V lay 6.9 ps (sigma 2.1 ps) after the lock at 0.6 V, the lock at
0.9 V 6.3 ps (sigma 3.4 ps) before it, and the lock at 0.6 V 0.1 ps after the rough zero, so 59 of the 90
fine pairs needed a second pair with the old centres. The centres above are the new ones.

Samples 1 to 6 at tt were run again with the new centres (`signoff sim signoff/sulma.toml mux_mismatch
--corner tt --samples 6`). Two of their 18 fine pairs needed a second pair, against 12 in CI's run. The
row's figure moved by 1.2 to 2.2 ps (sample 1: +18.4 against +16.6 ps; sample 4: -34.8 against -33.2 ps),
and one lock by 4.1 ps (sample 1 at 0.9 V: 14.5 against 10.5 ps, where the new first pair missed the zero
and the second pair found it). The pump carries charge from one comparison to the next (the zero drift of
the charge bench, up to 2 ps), so the lock that the bench finds depends on where its comparisons lie by
a few picoseconds. The loop itself compares at its lock skew every cycle, so the pair of comparisons
nearest the lock is the better estimate. This uncertainty is small against the row's spread, but it
bounds how finely the bench can judge a trim.
