# charge_pump: net charge grows faster than the phase offset near lock

## What failed

In the closed loop at tt and 250 MHz (code 73, about 184 uA, 2 pF) vctrl moved 0.24 mV per ps of phase error near lock and 0.14 mV/ps at 58 ps, against 0.090 mV/ps from Icp and C. The pfd_reset gain (area of v(up) - v(dn)) stayed at 0.98, so the excess is in what the pump delivers.

The new testbench pfd_charge shows it without the loop. Two cml2cmos converters, driven by CML edges through 250 Ohm, feed the PFD, and the PFD drives the pump at codes 9, 41, 73 and 105 (mantissa 9 in each octave). vctrl sits on 20 pF held at 0.6 V, and a 0 V source in series with the pump's output gives the charge of every reference cycle. The ring edge moves by 0, ±2, ±5, ±10, ±20 and ±50 ps, and zero comes again at the end. The gain at each offset d is (Q(d) - Q(0)) / (Icp d), with Q(0) the mean of the two zero cycles and Icp the mean of the static up and dn currents of two more pumps at the same code. The static offset is Q(0) / Icp.

A hand run of the same stimulus with code 73 alone at tt gives the following.

| offset (ps) | 2 | 5 | 10 | 20 | 50 |
|---|---|---|---|---|---|
| gain, ring late | 2.26 | 2.32 | 2.27 | 2.08 | 1.69 |
| gain, ring early | 2.50 | 2.41 | 2.31 | 2.09 | 1.64 |

The spread from 5 to 50 ps is 37%, and the static offset is +0.2 ps. The same run with 1 ns of offset gives a gain of 1.06.

## Cause

We probed the switch gates, source_up, source_down and the dummy node at zero, 10 and 50 ps. The vctrl-side gates switch fully in every case (up_gate_b falls below 0 V, down_gate rises above 1.17 V). The dummy-side gates do not. They come from upb and dnb through the NOR and the NAND whose slow edges are the turn-off of the dummy switches (the make-before-break skew), and the PFD's complement pulses are themselves late and narrow.

| cycle | up_gate, highest | down_gate_b, lowest |
|---|---|---|
| zero offset | 0.50 V | 0.84 V |
| ring late 2 ps | 0.51 V | 0.85 V |
| ring late 10 ps | 0.58 V | 0.88 V |
| ring late 50 ps | 0.99 V | 0.90 V |
| ring early 10 ps | 0.45 V | 0.76 V |
| ring early 50 ps | 0.42 V | 0.31 V |

With source_up at 0.67 to 0.75 V and source_down at 0.45 to 0.52 V, the dummy switch of the pumping pair stays on through every pulse narrower than about 120 ps and takes a share of Icp that falls as the pulse widens. The charge of a pulse therefore grows faster than its width. The dummy node itself moves by less than 10 mV, so the buffer is not the cause.

The PFD adds a little. The late pulse, which the reset ends, gets narrower and lower as the offset grows (dn is 67.3 ps wide at zero offset, 63.4 ps at +10 ps and 61.1 ps at +50 ps, peaking at 1.08, 1.07 and 1.07 V), so the difference of the 50% widths grows by 1.03 to 1.09 ps per ps of offset. The rest of the gain of 2.3 comes from the pump's response to these pulses, which peak at 1.06 to 1.10 V and are about 70 ps wide.

## Attempts

Each row was run at tt with the pfd_charge stimulus and code 73 alone, with a changed copy of the pump's netlist (and of the PFD's where stated). Gains are from 5 to 50 ps of offset on both sides.

| # | change | static offset (ps) | gain, lowest to highest | spread 5 to 50 ps |
|---|---|---|---|---|
| 0 | the cell | +0.2 | 1.64 to 2.41 | 37% |
| 1 | all slow driver edges faster: NAND (up) pull-ups 3u, NOR (upb) pull-ups 8u, NOR (dnb) pull-downs 2.5u, NAND (dn) pull-downs 3u | +11.8 | 1.43 to 3.40 | 86% |
| 2 | each pair from up or dn alone, a NAND, an inverter and a two-inverter delay, vctrl gate the OR and dummy gate the AND of the pulse and its delayed copy, so both edges make before they break | +0.6 | no net charge up to 10 ps of offset | 270% |
| 3 | dummy-side drivers only: NOR (upb) pull-ups 10u, NAND (dn) pull-downs 5u | +16.7 | 1.97 to 5.64 | 98% |
| 4 | row 3 and the PFD's upb inverter 6u/3u | +13.2 | 2.08 to 6.17 | 100% |
| 5 | dummy gates from inverters of the vctrl gates (6u/3u on up_gate_b, 4u/2u on down_gate), upb and dn unused | -4.6 | 1.36 to 2.32 | 52% |
| 6 | row 5, NAND (up) pull-ups 2u, NOR (dnb) pull-downs 1.5u | -1.5 | 0.48 to 1.67 | 112% |
| 7 | row 5, NAND (up) 3u/6u, NOR (dnb) 12u/2.5u, inverters 4u/2u and 3u/1.5u | +14.5 | 1.62 to 2.39 | 38% |
| 8 | row 7, NOR (dnb) 8u/1.5u, the PFD's dnb inverter 8u/4u | +13.3 | 1.61 to 1.91 | 17% |
| 9 | both pairs from a NAND of up or dn (3u/6u) and an inverter (4u/2u), the dn pair dummy side first | -60.8 | 1.57 to 3.10 | 61% |
| 10 | the cell, with the PFD's reset inverter pmos at 2u (reset 101 ps at tt) | -8.7 | 1.18 to 1.37 | 15% |

Rows 1, 3 and 4 make the dummy turn-off steeper but not complete, so the charge rises even faster with the width. Row 2 passes no pulse near lock, because a 70 ps pulse that peaks near 1.1 V does not survive four stages. Rows 5 to 8 switch the up pair fully (up_gate_b reaches 0.02 to 0.1 V at zero and 10 ps), but the dn pair then hangs on the PFD's late and narrow dnb and switches only partly (down_gate_b falls to 0.15 V at zero offset, 0.35 V at 10 ps and 0.48 V at 50 ps in row 8). Row 9 switches both pairs fully but puts one inverter delay between the two switches of each pair in opposite order, which leaves 61 ps of static offset. Row 10 shows that longer pulses alone bring the gain toward one, but a 100 ps reset at tt is far over the limit at ss.

None was kept. The gain stays about 1.6 or more near lock and is not flat within 3% in any variant, so the cell is unchanged.

## Bench figures

pfd_charge with the cell as it stands. Gains are the mean and the spread over 5 to 50 ps of offset on both sides, and the static offset is in ps of Icp. At tt and ff the four codes ran in one deck (29.5 and 19.3 minutes). At ss the deck did not finish inside the 30 minute time-out, so code 73 and the other three codes ran as two decks with the same stimulus.

| code | corner | Icp (uA) | gain at 2 ps | gain, mean | spread | static offset (ps) |
|---|---|---|---|---|---|---|
| 9 | tt | 49.0 | 1.04 | 1.15 | 67.6% | +10.7 |
| 41 | tt | 95.3 | 2.02 | 1.83 | 33.7% | +3.6 |
| 73 | tt | 183.6 | 2.39 | 2.10 | 36.7% | +0.1 |
| 105 | tt | 349.6 | 2.44 | 2.12 | 39.7% | +0.8 |
| 9 | ss | 39.3 | 1.81 | 1.72 | 29.5% | +5.3 |
| 41 | ss | 76.1 | 2.43 | 2.19 | 39.8% | +2.9 |
| 73 | ss | 146.8 | 2.63 | 2.33 | 39.2% | +0.5 |
| 105 | ss | 277.7 | 2.55 | 2.28 | 35.1% | +3.2 |
| 9 | ff | 65.1 | 0.72 | 0.98 | 98.1% | +20.5 |
| 41 | ff | 126.4 | 1.66 | 1.60 | 29.4% | +6.3 |
| 73 | ff | 243.4 | 2.10 | 1.85 | 39.3% | +0.1 |
| 105 | ff | 464.2 | 2.23 | 1.91 | 42.1% | -0.3 |

At code 9 the two zero cycles differ by 3.4 ps (tt), 1.9 ps (ss) and 3.0 ps (ff), so the pump's charge there also depends on the cycles before. The static up and dn currents of the same codes match within 0.35%.

## Next steps

Every gate between the PFD's set edge and the switches must reach its rail within the late pulse, about 70 ps at tt and 95 ps at ss, for the charge to follow the width. Row 8 comes closest. It needs a dn path as strong as the up path, which means complements that the PFD forms from its own set and reset signals rather than with an inverter after up and dn, and it needs the two switches of each pair to change in the same order, so that the static offset stays near zero. Until then the model must carry the measured charge against offset from pfd_charge at each corner.
