# pfd gain above one near zero offset

## What failed

With the reset held under 100 ps at ss, the net width of up less dn grows faster than the phase offset. At tt a 10 ps offset gives 25 ps of net width and a 50 ps offset gives 92 ps. The area of v(up) less v(dn) tells the same story (27 ps and 94 ps), so the pump will see it too. There is no dead zone and the sign is right, but the loop gain near lock is about 2.5 times what the calibration assumes.

## Cause

At zero offset both pulses are only about 70 ps wide at 50% and peak near 80% of vdd. A pulse that is a few picoseconds wider also climbs higher, so its width at 50% grows by more than the offset. Only a reset long enough for full pulses brings the gain back toward one, and in this PDK that costs more than 100 ps at ss.

## Trade-off

The table was taken at ss with the pfd_reset testbench while the first inverter of the true output path (mp/mn) and the reset devices (nr, nand) were swept. The gain is the net width at 10 ps divided by 10 ps.

| first inverter | nr | nand | reset_ps | gain at 10 ps | gain at 50 ps | swing at zero |
|---|---|---|---|---|---|---|
| 1.5u/0.75u | 3u | 2u | 94 | 2.9 | 2.2 | 0.78 |
| 2u/1u | 4u | 2.5u | 99 | 2.1 | 1.7 | 0.67 |
| 2u/1u | 3u | 2u | 126 | 1.6 | 1.5 | 0.79 |
| 2.5u/1.25u | 3u | 2u | 137 | 1.4 | 1.3 | 0.79 |

The cell uses the first row, which holds the 100 ps limit with 6 ps to spare. The choice between a shorter reset and a lower gain near lock belongs to the loop, and the model must carry the measured transfer until it is settled. A smaller switch load in the pump would move every row of the table toward both goals.

Note that the table above was run at 1.2 V, not at the ss supply of 1.14 V. The testbench then set its own `.param vdd=1.2` after the corner's, and ngspice keeps the last definition. The testbench now takes vdd from the corner alone, and the rows that follow are in pfd-gain-settling.md.
