# Injection mux: tail degeneration when cold

## What failed

The mux tail was a copy of a stage tail: Q7 (Nx=4) over 12 rppd units, with its base on vtn. mux_delay at ss and -40 C (vdd 1.14 V, vcc 2.375 V) gave 0.133, 0.163 and 0.192 V across the emitter resistor at vctrl 0.3, 0.6 and 0.9 V, under the 0.2 V that the architecture asks of an HBT tail. The drop was also short of 0.2 V at tt (0.170 V at 0.3 V) and at ss (0.134 to 0.182 V).

## Cause

vtn sets the same drop in every tail, because each tail is a scaled copy of the v2i reference diode (Nx=1 over 833 Ohm). The drop is the reference current times 833 Ohm, which is 0.13 V at the low end of band 2 when cold. The stage tails have the same drop, which is listed on its own in the open items.

## Fix

The mux tail now has its own base node. Q12 copies the v2i reference diode at about a quarter of its current (Nx=1 over 3.33 kOhm), M3 and M4 mirror that into the diode Q13 (Nx=1 over R5), and Q7 takes its base from Q13. Q7 sits over 7 units, 1.7 times a stage tail's resistance, and R5 raises the base by the same share, so Q7 still carries about a stage tail's current. R5 was trimmed so that the mux delay stays centred on a stage's. C3 (0.6 pF) holds the new base against the tail's kickback. Both paths still share the one tail, so the reference and ring paths stay equal.

mux_delay with the fix (band 2, schematic):

| figure | tt | ss | ff | ss at -40 C |
|---|---|---|---|---|
| tail emitter drop at vctrl 0.3 / 0.6 / 0.9 V (V) | 0.305 / 0.355 / 0.403 | 0.242 / 0.284 / 0.322 | 0.367 / 0.422 / 0.475 | 0.236 / 0.286 / 0.334 |
| mux less stage delay (ps) | 0.69 / 0.04 / -0.30 | 0.43 / -0.35 / -0.72 | 0.27 / -0.17 / -0.41 | 0.38 / -0.32 / -0.64 |
| mux less stage delay before the fix (ps) | -0.58 / -0.48 / -0.40 | -0.63 / -0.54 / -0.46 | -0.68 / -0.56 / -0.47 | -0.57 / -0.49 / -0.41 |
| reference less ring delay (ps) | 0 | 0 | 0 | 0 |

## Limits

The drop follows the tail current, so it still spans the band range. In band 0 at 0.3 V it is 0.181 V at ss and -40 C and 0.230 V at tt (0.099 V and 0.125 V before). In band 7 at 0.9 V the tail's collector-emitter voltage falls to 0.12 V at ss and -40 C and 0.16 V at tt (0.31 V and 0.43 V before), because the tail's collector sits two base-emitter drops under vcc. The tail current then tracks a stage's within +4.8% (band 0) and -3.4% (band 7), against about -1% before. The copy and the diode add about 0.2 mA from vcc at band 2 and tt, about 0.5 mW.

More headroom needs the select pair's bases higher, less than one base-emitter drop under sel, or the same drop in every tail from a v2i reference diode with more degeneration.
