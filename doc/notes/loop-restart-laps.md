# Loop: laps after the restart carry each other's error

## What failed

At 187.5 MHz and tt the transistor run's first compared lap came 106.8 ps early, although it started at the fit's lock point less 5 ps. The errors then swung from side to side (+43.8, -20.6, +17.7, -3.2, +6.7 ps), so the last 8 of 10 cycles held 20.6 ps and vctrl drifted 7.55 mV over them. The held search runs showed the same swing over their first laps (+31.4, -63.4, -24.7, -35.3, -32.0, -33.0 ps at 0.6626 V), which is why they ran six laps and averaged the last three.

## Cause

It is not the bias. In the held search run vrep stays within 4 mV of vref after the restart, and the ring's periods inside a lap are steady to 1 ps from the third period on. Every lap from the second on lasts the same 16 periods (4956 ps at 0.6626 V). What moves is the start of each lap: the delay from the reference edge at the mux input to the next t3 edge. It is 342 ps once the laps have settled, 313 ps after a natural edge that came 28 ps late, and 350 ps after one that came 65 ps early. The injection carries part of one lap's error into the start of the next, with the opposite sign.

The first lap starts from a still line, and its natural edge comes about 65 ps later than the settled laps'. Near lock that puts the natural edge well after the reference edge, and the lap after it started 106 ps early at 187.5 MHz. The carry is not a fixed share of the error and is largest near lock. With the pump idle the transistor run at 187.5 MHz gave -111, +24 and -23 ps at the mux over its second to fourth laps, where the search runs, whose natural edges come 30 to 100 ps early, carry a quarter or less.

## Fix

The PFD is now released three and a half periods after the restart instead of one and a half, so the first lap it compares is the fourth. The logic does the same (`rephase_release`, a chain of four flops on the reference's falling edge after the one that releases the gate). The search runs compare the same laps and average the fourth and fifth. The logic bench still gives 0 failures over 14 cases and the reset test 0 unknowns.

| figure at tt | 187.5 MHz before | after | 250 MHz before | after |
|---|---|---|---|---|
| first compared error, transistor run (ps) | -106.8 | -20.4 | -39.0 | -8.8 |
| largest error over the last 8 cycles (ps) | 20.6 | 4.43 | 3.38 | 2.02 |
| vctrl drift over the last 8 cycles (mV) | 7.55 | 1.84 | 3.84 | 0.55 |
| mean offset at the mux inputs (ps) | -1.97 | -3.08 | -1.86 | -2.52 |
| reference spur (dBc) | -34.2 | -30.4 | -32.9 | -30.9 |
| phase step against the model (%) | | | 126 | 129 |

The carry still shows once the pump is released (+9.4, -4.4, +2.3, -1.1 ps at 187.5 MHz). After the restart's swing has died down, the runs now end on a slow creep towards the lock point instead (the errors at 250 MHz go from -1.03 to -0.69 ps over the last six cycles), and the larger offset at the mux goes with 2 to 4 dB more spur. The carry is not in the discrete-time model either. A 20 ps phase step at 250 MHz returns as -0.64 of the step on the next cycle, where the model gives +0.65 with a loop gain of 0.346, so the step row stays open.

## Run time

The loop decks now use KLU. It gave the same operating point as the default solver and the same search-run errors to within 0.05 ps at 250 MHz, in about half the time a step. The band deck stays on the default solver, because its operating point fails with KLU. The search runs stop after the fifth lap, and the model's block decks run beside the band and table runs only, so the bench never runs more than two ngspice processes. The transistor runs keep the 5 ps step, because 6.67 ps at 187.5 MHz moved the search runs' lap errors by 4 to 5 ps.

| run time at tt, shared machine | 187.5 MHz | 250 MHz |
|---|---|---|
| before (min) | 55 | 58 |
| after (min) | 19.6 | 20.8 |
