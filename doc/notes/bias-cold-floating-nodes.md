# Bias cell at ff and -40 C

## What failed

In the loop bench at ff (-40 C, vdd 1.26 V, vcc 2.625 V, fast passives and HBT) the transient stopped with a time step too small in the bias cell. At 187.5 MHz it stopped in the transient operating point of the second preset search run (Q1), and at 250 MHz 66 ns into the locked run (Q3). The log of the first case shows that VBIC's temperature limiting function received a NaN before the operating point started.

## Cause

Two nodes of the core have no DC path of their own while the core is off: na (the collector of Q1, fed only by M2 and the base of Q2) and nb (the collector of Q3, fed only by M5 and the base of Q4). At -40 C their junction leakage is so small that the solver sees them as floating during the first iterations of the operating point, and a junction voltage runs away to a NaN.

The cell alone does not show it. A deck of the bias cell with the bias_op loads, the supplies ramped over 5 ns and 20 mV at 4 GHz on vcc settles at ff to 126 uA a unit both from a ramp and from ngspice's transient operating point, and no oscillation is seen on na, nx, np, vbn or nb. The stop was reproduced with the whole core, in the second search run's deck at 187.5 MHz taken from the sign-off run.

## Fix

R8 and R9 (rhigh, 2 MOhm each) tie na and nb to vcc. They carry under 0.5 uA against the core's 50 uA and the reference unit's 100 uA. A first try tied them to vss, which let the same core deck through at ff but stopped bias_op at ss (time step too small in Q1 at 736 ns of the supply ramp), because a pull-down on na works against the start-up. Tied to vcc, both nodes sit high while the core is off, which helps the kick instead.

bias_op with the fix (baseline before it in brackets, where it was run):

| figure | tt | ss | ff |
|---|---|---|---|
| unit current (uA) | 102.4 | 86.0 (85.6) | 125.6 (125.2) |
| vlow drop (mV) | 302.6 | 287.1 (285.8) | 330.8 (329.9) |
| ipump, iv2i (uA) | 20.4 | 16.7 (16.7) | 25.7 (25.7) |
| vbn output resistance (Ohm) | 4.8 | 13.4 (12.6) | 1.9 (1.4) |
| start-up to 90% (us, 1 us ramp) | 0.77 | 0.72 (0.72) | 0.79 (0.79) |

The whole-core check of this version at ff (pull-ups to vcc) and the locked run at 250 MHz have not been rerun yet. bias_op cannot catch the stop, because the cell alone does not show it, so it has no new row.
