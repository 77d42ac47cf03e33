# Bias cell at ff and -40 C

## What failed

In the loop bench at ff (-40 C, vdd 1.26 V, vcc 2.625 V, fast passives and HBT) the transient stopped with a time step too small in the bias cell. At 187.5 MHz it stopped in the transient operating point of the second preset search run (Q1). At 250 MHz it stopped 66 ns into the locked run (Q3). Both logs show that VBIC's temperature limiting function received a NaN while the operating point was being sought.

The cell alone does not show it. A deck of the bias cell with the bias_op loads, the supplies ramped over 5 ns and 20 mV at 4 GHz on vcc settles at ff to 126 uA a unit, both from a ramp and from ngspice's transient operating point, and na, nx, np, vbn and nb show no oscillation. Both stops were reproduced with the whole core, from the two decks of the sign-off run.

## Causes

Two nodes of the core had no DC path of their own while the core is off: na (the collector of Q1, fed only by M2 and the base of Q2) and nb (the collector of Q3, fed only by M5 and the base of Q4). At -40 C their junction leakage is so small that the solver sees them as floating in the first iterations of the operating point.

Three of the cell's HBTs also ran above the npn13G2's 1.6 V collector to emitter limit (vce_max in the kit's model card). At ff Q1 had 1.67 V, Q3 1.70 V and Q5 (the vlow unit, with its collector at vcc less 0.3 V) 2.02 V. At tt and ss Q5 had 1.95 V and 1.86 V.

## Fix

R8 and R9 (rhigh, 2 MOhm each) tie na and nb to vcc, so neither node floats while the core is off. They carry under 0.5 uA against the core's 50 uA and the reference unit's 100 uA. A first try tied them to vss. That let the 187.5 MHz deck through at ff but stopped bias_op at ss (time step too small in Q1 at 736 ns of the supply ramp), because a pull-down on na works against the start-up. Tied to vcc, both nodes sit high while the core is off, which helps the kick instead.

R10 and R11 (4 kOhm rppd) and R12 (6 kOhm) now sit in series with the collectors of Q1, Q3 and Q5. They drop 0.2 to 0.7 V that the collectors did not need, and every HBT of the cell now stays at or under 1.50 V.

## Runs

Whole core at ff, from the sign-off run's decks with only the bias cell changed:

| deck | before | R8 and R9 to vcc | R8 and R9 with R10 to R12 |
|---|---|---|---|
| second preset search run, 187.5 MHz, operating point | fails (Q1) | found | found |
| locked run, 250 MHz (151 ns) | stops at 66 ns (Q3) | stops at 26.1 ns (Q3) | stops at 138.1 ns (Q3) |

Where the solver gives up moves from run to run with small changes, so one pass of such a deck shows little on its own. With all five resistors and R12 at 4 kOhm, a run cut to 80 ns went through. The cell as committed (R12 at 6 kOhm) finds the 187.5 MHz operating point, but the whole 250 MHz locked run still stops in Q3, at 138.1 ns. The operating point is mended, and the transient stop is not. Its cause is still open. In the run that stopped at 26.1 ns the bias nodes stayed within 2 mV up to the stop, so it does not look like an oscillation of the cell's loops. With a 0.2 pF capacitor on ne as well it ran to 58 ns before it was stopped to free the machine, and that capacitor was not kept.

bias_op with both changes (the cell before them in brackets):

| figure | tt | ss | ff |
|---|---|---|---|
| unit current (uA) | 102.71 (102.07) | 86.20 (85.61) | 126.03 (125.22) |
| vlow drop (mV) | 301.4 (301.7) | 285.1 (285.8) | 329.7 (329.8) |
| ipump and iv2i (uA) | 20.45 (20.43) | 16.69 (16.67) | 25.77 (25.75) |
| vbn output resistance (Ohm) | 4.58 (4.49) | 12.92 (12.58) | 1.37 (1.39) |
| start-up to 90% (us, 1 us ramp) | 0.773 (0.772) | 0.724 (0.723) | 0.790 (0.789) |
| power (mW) | 1.051 (1.047) | 0.784 (0.780) | 1.360 (1.355) |
| largest collector-emitter voltage (V) | 1.461 (1.952) | 1.451 (1.859) | 1.501 (2.024) |

bias_op cannot reproduce the stop itself, since the cell alone runs at ff. Its new figure vce_max_v would have failed a 1.6 V row at every corner before the change.
