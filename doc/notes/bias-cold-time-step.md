# Time step too small in the bias cell at ff

## What failed

After R8 to R12 (doc/notes/bias-cold-floating-nodes.md) the loop bench at ff still stopped with a time step too small in the bias cell. In the sign-off run the first held search run at 250 MHz stopped 10.12 ns into the transient in Q1, and a copy of that deck with the bias nodes saved stopped at the same time. Up to the stop na, nx and np stayed within 2 uV and vbn within 2 mV, so nothing in the cell was moving.

## Cause

Two things in the cell sit at the edge at -40 C, and both are invisible at tt and ss.

The Q1 loop (na through Q2 to nx and back through Q1) had no dominant pole. na is a high-impedance node loaded only by the devices on it, so the loop crosses unity near 6 GHz with the nx pole close behind. An AC current into na at ff shows a transimpedance peak of 437 Ohm at 5.6 GHz.

The npn13G2 model has avalanche multiplication, and at -40 C its beta is near 2750 (Q2, with 0.05 V from collector to base), so a small multiplication cancels most of the base current. At ff the operating point gave these base currents:

| device | collector to base (V) | Ic (uA) | Ib (nA) | Ib at a beta of 2750 (nA) |
|---|---|---|---|---|
| Q1 | 0.62 | 62.3 | 8.9 | 22.7 |
| Q4 | 0.67 | 116 | 6.9 | 42.2 |
| Q5 | 0.43 | 124 | 30 | 45.1 |

Q4's base is nb, the cell's other high-impedance node, and its base current was within 7 nA of reversing. A reversed base current on a node fed by a current source is a negative conductance, which is exactly what the solver cannot step through.

## Fix

| device | change | reason |
|---|---|---|
| C4 | new, cap_cmim 18 um square (0.5 pF) from na to vss | dominant pole of the Q1 loop |
| R13 | new, rppd 12.7 um (3.4 kOhm) from vcc to Q4's collector | takes 0.4 V off Q4's collector to base voltage at ff |
| R12 | 6 to 8 kOhm (29.5 um) | Q5's collector to base voltage from 0.43 to 0.18 V at ff |

With C4 the transimpedance at na falls from 395 Ohm at low frequency with no peak. At ff Q4's base current is now 40.5 nA and Q5's 42.6 nA, close to what beta alone gives. R10 stays at 4 kOhm. A 10 kOhm R10 would bring Q1 out of multiplication too, but the operating point at tt and ss then finds a second solution with Q1 saturated and about 230 uA in the core, so it was not kept.

## Runs

The first held search run at ff and 250 MHz, from the sign-off run's deck with only the cells changed, now runs to its end (35.4 ns) and its bias settles to 0.81 mV before the restart. The whole loop bench at ff and 250 MHz (`signoff sim`, schematic) then ran every deck to its end without a time step failure:

| run | result |
|---|---|
| search_a, 0.6807 V | errors +65.45, -80.29, -6.40, -29.29, -19.95, -23.41, -22.14 ps |
| search_b, 0.7207 V | errors -18.20, -81.20, -64.33, -67.76, -66.86, -66.97, -66.89 ps |
| settling run, pump code 88 | -55.70 ps at the start, +0.44 ps settled |
| transistor run | first error -57.80 ps, vctrl moved -15.5 mV after it |

The bench still stops in the transistor run, because on its seventh comparison (33.1 ns) the natural edge lies 171 ps after the reference edge, beyond the quarter period it accepts. vctrl swings from 0.668 to 0.625 V and back over the first eight cycles, and the error settles to -0.5 ps by the twentieth. This is a swing of the loop itself, whose gain near lock is about twice its intended value (doc/notes/charge_pump-near-lock-gain.md). It is not a numerical stop, and it is left open here. bias_op with the change (the cell before it in brackets):

| figure | tt | ss | ff |
|---|---|---|---|
| unit current (uA) | 102.67 (102.71) | 86.15 (86.20) | 126.00 (126.03) |
| vlow drop (mV) | 301.0 (301.4) | 284.6 (285.1) | 329.2 (329.7) |
| ipump and iv2i (uA) | 20.45 (20.45) | 16.69 (16.69) | 25.77 (25.77) |
| vbn output resistance (Ohm) | 5.48 (4.58) | 16.14 (12.92) | 2.18 (1.37) |
| start-up to 90% (us, 1 us ramp) | 0.824 (0.773) | 0.818 (0.724) | 0.790 (0.790) |
| power (mW) | 1.051 (1.051) | 0.784 (0.784) | 1.359 (1.360) |
| largest collector-emitter voltage (V) | 1.346 (1.461) | 1.246 (1.451) | 1.456 (1.501) |
| Q4 collector to base (V) | 0.383 | 0.594 | 0.319 |
| transimpedance peaking at na (dB) | 0 (0.20) | 0 (0) | 0 (0.89) |

The largest collector to emitter voltage is now Q1's at every corner. bias_op now prints Q4's collector to base voltage and the peaking of the transimpedance at na over its value at 1 MHz, which catch the two causes above in a deck of the cell alone. Where the solver stops moves with small changes (as the earlier note found), so one run that passes is weaker evidence than the node that was found.

## Withdrawn

The fix above was taken out again, and the cell is back to R8 to R12 alone. With it, the loop bench at tt and 250 MHz, whose held search runs gave the same errors as before, started its transistor run from another operating point: the reference at the mux toggled from the first picosecond although ref_en was low, the ring ran a single edge each reference period for six periods, and the first compared error was -952.7 ps (CI's clean-clone run of this release). A copy of that transistor run's deck with only the bias cell put back gave the usual start (first edges at the PFD at 5.33 and 9.39 ns), and a copy with only the select put back failed as before. We suspect C4 lets the transient operating point settle into the second solution that a larger R10 showed, but we have not shown it. The time step at ff is open again, and its three changes wait for a start-up check of the cell that rules out the second solution.
