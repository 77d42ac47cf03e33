# Loop gain after a lost calibration

## What failed

In the logic bench at 250 MHz with the model's typical parameters, the reference is lost 3 us into the first calibration and comes back after the host's timer has restarted it. The second calibration finds the same band (5) and preset (23) as a start from reset, but pump code 78 instead of 75, and the loop gain at lock is 0.1529, 7.7% above the count's aim of 0.142 and outside the bench's 5%. The case is kept as a listed miss (gain_after_lost_calibration).

## Cause

The pumped step was read as 515 counts before and 488 after, against 516 and 487 in the start from reset. Both calibrations saw the same ring, but each count is only good to one count, because the count windows start at a different phase of clk16. A step of 27 instead of 29 counts lowers the measured gain by 7%, so the search picks a higher code. With counts of f/8 over 128 control cycles (512 counts) the step reads to about 4% a count, against the 2.5% that the plan's count of f/4 (1024 edges) would give.

## Fix

None in the logic yet. A longer count would cost lock time, and the start at 187.5 MHz already locks in 9.28 us against 10 us. Counting f/4 needs a port from the divider chain, and a larger step leaves the pump's range at low presets. Both change the analog core or the plan, so neither was tried here.

## On the generated parameter files

The logic bench now runs on the three generated files (note 'Logic on the measured parameter files'), with the band search at preset 4. There the calibration after the lost reference gives loop gains of 0.1422 (tt, code 68 against 67 from reset), 0.1386 (ss) and 0.1353 (ff), all inside the 5%, so the case is no longer a listed miss. The cause is unchanged: the count reads the step to about one count in 27, and a count either way still moves the gain by about 4%.
