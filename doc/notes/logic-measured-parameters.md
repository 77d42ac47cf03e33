# Logic on the measured parameter files

## What failed

The logic bench ran on a parameter file typed in from the README, whose ring table, select latency and bias settling were not the ones the model bench measures (design review, finding 31). It now runs once on each of the files that `make params` writes from the block measurement (`model/params/tt.params`, `ss.params`, `ff.params`), and the model applies two more measured blocks: the v2i's step settling and the preset DAC's levels and settling from its own bench. On those files the logic and the bench as they were gave 42, 15 and 10 failures at tt, ss and ff, in four ways.

| failure | where | figure |
|---|---|---|
| the cal-fail cases raise no cal_fail | slow ring and 340 MHz reference at tt and ff, 120 MHz reference at ss (typed stimuli) | lock instead of cal_fail |
| runts after the re-phase | tt and ss at 250 MHz, in every case that locks there | 7 and 4 runt assertions a lock |
| a second preset search one band up | tt at 250 MHz | lock after 10.80 us, so every case that locks from reset at 250 MHz fails at tt |
| loop gain after calibration | ff at 187.5 MHz | 0.1281 against 0.142 within 5% |

## Causes

The typed stimuli asked for 5.44 GHz (340 MHz reference), 1.92 GHz (120 MHz reference) and a ring 30% slow. The measured band 7 reaches 6.35 GHz at tt and 7.65 GHz at ff, and band 0 starts at 1.40 GHz at ss, so these cases were not beyond the ring's reach there.

The preset DAC settles in 65 ns (tt), 76 ns (ss) and 51 ns (ff) after a change from code 31 to 0. The logic restarted the line two control cycles (16 ns at 250 MHz) after putting the DAC back on vctrl at the end of the calibration step, so the ring started well below its preset and the first injections cut the low time.

With the DAC's measured end points (0.312 and 0.898 V at tt rather than 0.3 and 0.9 V), preset 16 sits 5 mV higher. At tt band 4 then runs fast at preset 16 at 250 MHz (250.6 MHz against 250 MHz), so the band search kept band 3, whose top at preset 31 is 246.8 MHz. The preset search ran slow up to 31 and was run again one band up. Such gaps between one band's top and the next band's middle lie across the reference range in every measured set: at tt 208.6 to 220.0 MHz between bands 2 and 3, at ss 188.4 to 193.7 MHz between bands 3 and 4, at ff 219.8 to 225.5 MHz between bands 0 and 1. A target in any of them costs about 470 control cycles.

At ff and 187.5 MHz the target lies at preset 9 of band 0 (0.46 V), and the pump at code 0 moves vctrl by about 306 mV in the calibration step, down to 0.15 V. The count reads the ring's average slope over that span, which is steeper than at the lock point, so it picks code 32 and the loop gain at lock comes out 9.8% under 0.142.

## Fixes

The bench derives the three stimuli from the loaded table: a reference 2% above band 7's fastest entry over 16, one 2% below band 0's slowest, and a ring slowed until band 7 at the top preset runs 10% under 16 times 250 MHz.

The sequencer has a state of its own before the re-phase (PRESET_WAIT) in which the ring runs on, masked, for 10 control cycles while the DAC settles. Spending the wait in the re-phase's own stop instead removed the runts but stopped the output for 108 ns, which the bench fails against 8 reference periods.

The band search now runs at preset 4. The band above the kept one is then fast at preset 4, and in every measured set a band at preset 4 lies below the band under it at preset 31 (by at least 2 codes, band 2 into band 3 at ss), so the target always lies inside the kept band. The band check at preset 16 decides which half the preset search covers. The number of windows is the same as before.

In holdover the bench checks vctrl once the DAC has had twice its settling time (or holdover has ended first), since the DAC no longer sets vctrl at once.

For the loop gain at ff we tried a step of 3 pulses instead of 4, which gave 0.1317 at ff and 187.5 MHz, still outside, at a coarser count everywhere, and went back to 4. The case stays as a listed miss at ff (`start_187p5@ff`).

## Results

The logic bench (`signoff sim signoff/sulma.toml logic`) gives 0 failures at tt, ss and ff in 54 cases, with the one listed miss at ff. The model bench (`signoff sim signoff/sulma.toml model --corner C`) gives:

| corner | lock time, worst | lowest bandwidth | highest bandwidth | peaking |
|---|---|---|---|---|
| tt | 9.40 us | 4.35 MHz | 6.14 MHz | 0.489 dB |
| ss | 9.39 us | 4.35 MHz | 5.93 MHz | 0.475 dB |
| ff | 9.82 us | 4.09 MHz | 5.87 MHz | 0.470 dB |

The lock time at ff and 187.5 MHz grew from 9.68 to 9.82 us with the preset wait, which leaves 0.18 us to the limit. `model/tb_lock.sv` run by hand at twelve reference frequencies from 187.5 to 250 MHz on each generated file locks every time, with no runt, between 7.04 and 9.82 us. The loop gain at lock lies between 0.1346 and 0.1460 at tt, 0.1339 and 0.1463 at ss, and 0.1281 and 0.1421 at ff, where 187.5 MHz and 231 MHz (0.1286) lie under the bench's 5% window. The old figures in the first table come from the logic and bench before these changes, run on the same model and files.
