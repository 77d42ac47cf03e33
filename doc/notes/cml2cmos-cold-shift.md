# cml2cmos at the slow and cold crossing

## What failed

The first cml2cmos shifted the CML input down by two base-emitter drops (a follower and a diode-connected npn) to reach the gates of its lv NMOS comparator. It met every figure at tt, ss and ff, but at ss with vcc 2.375 V, vdd 1.14 V and -40 C the 1 ns pulse came out 0.92 ns wide with 466 ps of rise delay, and the 1.4 GHz clock came out at 38.7% duty.

## Cause

Two cold base-emitter drops take about 1.8 V off a 2.375 V supply, so the comparator gates sat near 0.58 V (high) and 0.28 V (low). With ss thresholds at -40 C the pair barely conducted and its tail collapsed.

## Fix

The second drop is now a 6.5 kOhm rppd carrying the 100 uA sink current, which is mirrored from a vbn unit. The unit current scales with the inverse of the rppd sheet resistance, so the 0.65 V shift holds over the resistor corners and does not move with temperature the way a junction does. The gates now sit between 0.64 V and 1.0 V over every corner and both crossings. At the slow and cold crossing the pulse is 0.99 ns wide with 309 ps of rise delay and the clock duty is 48.8%.

We tried a 50 fF cap_cmim across each shift resistor to win back the delay (147 ps instead of 236 ps at tt). It made the rise delay depend on the previous pulse by 0.9 ps at tt and 1.7 ps at ss for a 1 ns gap, because the cap and the gate load settle with a 390 ps time constant. The two edge-gate converters must match, so we left the cap out.
