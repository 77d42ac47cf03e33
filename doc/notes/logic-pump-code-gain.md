# Loop gain after calibration below its target

## What failed

The first pump code search took the period change of the step as 2 (before - after) / (before + after), the change against the mean of the two counts. Over the reference range the model's loop gain after calibration came out 4.0 to 4.8% low at tt (0.1296 at 187.5 MHz, 0.1285 at 200 MHz, 0.1327 at 225 MHz, 0.1335 at 250 MHz), close to the 5% the calibration must hold.

## Cause

The step is pumped in four pulses, each from the natural edge to the gate clear, half a clk16 period long. As the ring slows during the step the pulses lengthen, so the charge per pulse grows by about half the step (near 3% for a 6% step). The search read that extra charge as extra gain and chose a lower code.

## Fix

Taking the change against the count before the step, 2 (before - after) / (pulses before), makes up for the longer pulses to second order with no extra hardware. The gain then came out between 0.1282 and 0.1367.

The low end (195 MHz) was still 5.0% under 0.135. There the band search had kept the band whose lower half held the target, so the preset was 1 and the downward step took vctrl to about 0.15 V, below the table's grid, where the ring's frequency is extrapolated linearly. The band search now keeps the highest band that is slow at mid preset, so the target lies in the upper half of the band and the step stays inside 0.3 to 0.9 V. Over twelve reference frequencies from 187.5 to 250 MHz the gain then lay between 0.1334 and 0.1384. After the band check was lengthened to double as the first preset trial it lies between 0.1331 and 0.1403 (tb_lock, typical parameters).
