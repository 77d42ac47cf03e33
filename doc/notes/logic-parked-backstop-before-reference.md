# Parked backstop before the aligned reference

## What failed

The logic bench places the reference's edge 2 ps before and 2 ps after the TSPC's sampling instant at the start-up re-phase (cases `alignment_boundary_before_*` and `alignment_boundary_after_*`). Just after the sample, the next sample restarts the count and the reference lands just after the natural edge of the window's lap. Just before, the reference lands about four periods late. In that case the model's parked backstop came first at every corner and at both reference ends, so the parked lap ended on the ring node and counted a missed window while the reference was present.

| case | tt | ss | ff |
|---|---|---|---|
| after the sample, 250 MHz: reference after the natural edge | 31.4 ps | 45.7 ps | 51.6 ps |
| after the sample, 187.5 MHz | 60.5 ps | 61.1 ps | 79.9 ps |
| before the sample, 250 MHz: misses counted in the re-phase | 1 | 1 | 1 |
| before the sample, 187.5 MHz | 1 | 1 | 3 |

The figures come from `tests/logic/run_logic.sh` on the three parameter files (`build/logic_run2`), with the model's sampling instant 20 ps after the f/4 clock's edge.

## Cause

The parked backstop falls four periods plus 50 ps plus one delay after the window, as the plan's rule for the select has it. The window leads the natural edge, by a quarter period in the model and by one delay or more in the select (84.5 ps at tt and 4 GHz in select_window). The latest reference lands four periods after the natural edge plus the sampling instant's delay, plus the lap's own error. The preset search leaves the ring fast by up to one DAC code, so that error is 10 to 58 ps over these runs. At 4 GHz in the model the backstop comes at 3.875 periods plus 50 ps after the natural edge, and the reference up to 4 periods plus 78 ps.

## What the logic does with it

The miss is counted and not acted on. The ring's edge 0 then sits at the backstop, the reference lands a few tens of picoseconds after the next natural edge, and the normal window takes it. At ff and 187.5 MHz the ring's lap error of 58 ps left two more windows missed before the ring's edge came back in front of the reference. The loop was released after the three laps in every case, with no holdover and no runt, and locked 0.51 to 0.74 us after the alignment.

## Status

Open in the select's rule. A parked backstop counted from the natural edge rather than the window, about four periods plus 50 ps plus one delay plus the preset's lap error (roughly four periods plus 120 ps at 4 GHz), would take every aligned reference. The logic needs no change for either rule.
