# Raised preset through the re-phase

## What we tried

The first lap after a restart from rest runs slow, about 50 ps at tt and 73 ps at ff over the lap at 4 GHz and about 14 ps at ss (doc/notes/modes-rephase-first-lap.md), so the first injected reference edge lands early on a ring node that has just fallen. We tried to run that lap fast by the slip. The logic raises the preset DAC by a fixed number of codes through the re-phase and keeps the preset switch on through the laps after the restart, then hands the capacitor back to the pump together with the PFD's release, three and a half periods after the restart edge.

One code is 19.4 mV. From the modes bench's tuning tables near 4 GHz it shortens a lap by about 33 ps at tt and ss (band 4 and band 6, 170 MHz per 100 mV) and 29 ps at ff (band 2, 151 MHz per 100 mV). The preset search leaves vctrl up to one more code above the lock point, so with a raise of N codes the natural edge at the first injection comes this far late (positive) or early (negative):

| corner | slip (ps) | N = 1 | N = 2 | N = 3 |
|---|---|---|---|---|
| tt | 50 | +17 to -16 | -16 to -49 | -49 to -82 |
| ss | 14 | -19 to -52 | -52 to -85 | -85 to -118 |
| ff | 73 | +44 to +15 | +15 to -14 | -14 to -43 |

A quarter ring period is 62.5 ps. Two codes come closest to keeping the natural edge early and inside a quarter period at every corner, so that is what we ran.

## Changes

| file | change |
|---|---|
| `rtl/sulma_logic.sv` | `PRESET_RAISE` (2): the preset output is raised by it, saturating at 31, while the sequencer re-phases and until `loop_released`; `hold` and `pre_en` are now released with `loop_released` instead of `gate_released` |
| `rtl/sequencer.sv` | new state `RAISE` of `RAISE_CYCLES` (6) control cycles ahead of `REPHASE_STOP`, in which the DAC settles on the raised code while the ring still runs; output `rephasing` |
| `sulma/modes_bench.py`, `benches/modes.sp` | the preset source steps up by two codes from the start of each re-phase (the start of the holdover or power-down before it, because the bench leaves out the preset search) to the handback, through 1 kOhm instead of 10 kOhm |

Note that the bench returns the preset to the lock point at the handback, where the pump would pull vctrl back over a few loop time constants. vctrl reached 38.7 mV above the preset by every restart edge except the one after the reference's return at 33 ns (33.4 mV at tt, 35.5 mV at ff, 38 mV one period later).

## Results

Modes bench with the raise in place, `signoff sim signoff/sulma.toml modes`, share of the nominal period (the raise has since been taken out again, see the status below):

| case | tt before | tt raised | ff before | ff raised |
|---|---|---|---|---|
| start-up | 20.6% | 48.6% | injection lost | 38.8% |
| injection | 49.5% | 49.0% | | 48.8% |
| reference lost | 49.3% | 48.8% | | 48.6% |
| stuck high | 49.6% | 49.3% | | 49.5% |
| reference return | 24.3% | 28.9% | | 30.1% |
| to holdover | 49.4% | 49.0% | | 48.8% |
| from holdover | 24.0% | 48.8% | | 40.4% |
| to power-down | 41.6% | 35.5% | | 34.8% |
| from power-down | 49.0% | 48.8% | | 48.2% |
| holdover to power-down | 49.6% | 25.6% | | 49.5% |
| min_pulse | 20.6% | 25.6% | no figure | 30.1% |

At tt every first injection now stretches its low time (142.8, 139.4 and 146.4 ps after the start-up, the reference's return and holdover), so the natural edge comes about 15 to 20 ps early. At ff it still comes about 25 ps late. The low time before the first injected edge is 97.5, 100.4 and 101.4 ps, and sel still falls before the ring node has risen, which cuts the injected high time to 115.7, 117.5 and 117.8 ps. The injection is no longer lost, and the missed flag rises only after the reference stops (17.44 ns).

The shortest pulses left are all cut by open (doc/notes/modes-open-cuts-high-time.md): the re-phase's open on the reference's return (72.3 ps at tt, 75.7 ps at ff) and the power-down writes (88.9 and 64.1 ps at tt, 87.2 ps at ff). The raised preset runs the free ring at another phase against these edges, so the cuts move between cases. They are not caused by the raise.

## Logic bench

With two codes the logic bench fails 2 of 14 cases, both in `start_187p5` (no lock within 10 us of reset, STATUS not lock). The reset test gives 0 unknowns. The model has no slow first lap, and its backstop falls at the window rules' minimum, 50 ps plus one delay after the natural edge (92 ps at 3 GHz). Two codes over a preset that is already up to one code fast put every lap until the handback 74 to 110 ps early at 3 GHz, so windows are missed and the logic keeps returning to holdover. With the model bench's parameter files of each corner, `tb_lock` at 0.6 V gives:

| raise | tt 187.5 / 250 MHz | ss | ff |
|---|---|---|---|
| 0 | 9.38 / 7.01 us | 9.35 / 7.00 us | 9.78 / 7.02 us |
| 1 code | 9.40 / 7.04 us | 9.35 / 7.03 us | 9.81 / 7.04 us |
| 2 codes | no lock / no lock | 9.35 us / no lock | no lock / no lock |

With one code the logic bench gives 0 failures over 14 cases (start_187p5 locks after 9.390 us instead of 9.284 us), but one code leaves the natural edge 15 to 44 ps late at ff.

## Status

Open. The raise serves tt, and it keeps the first injection at ff, but the laps after the first keep the whole raise as an early error. Two codes break the window rules' pull-in range (a quarter period a lap) at the top of the preset search's range, the model no longer locks, and the loop bench's first compared lap, which this raise would start about 33 ps a code early, has a 30 ps limit (an estimate from the tuning tables, not run). A fixed raise cannot match a slip that ranges from 14 to 73 ps across the corners. The slip has to come out of the line's start from rest, or the raise has to end with the first lap.

The logic, the modes bench and the select were returned to their earlier state after these runs, because the raise fails the logic bench and the select change has not been through select_window. The changes are kept in the history of this work.
