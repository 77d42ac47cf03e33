# Injection mux: tail degeneration in the bands the loop uses

## What failed

The bands were re-centred for power after the mux's tail got a diode of its own (`inj_mux-tail-degeneration.md`), and band 2 now carries about 30% less current than it did. mux_delay, which swept band 2 alone, then gave 0.217 V (tt), 0.179 V (ss), 0.251 V (ff) and 0.158 V at ss and -40 C across the tail's emitter resistor at vctrl 0.3 V, under the 0.2 V that an HBT tail needs.

Band 2 was also the wrong band to judge at two corners. The loop bench keeps bands 2 and 4 at tt, band 4 at ss and 187.5 MHz (5 or 6 at 250 MHz), and bands 0 and 2 at ff. Band 2 never reaches 3.0 GHz at ss (2.46 GHz at 0.9 V), so the ss figure came from a band the loop never runs in. At ff band 0 is in use, and its drop was 0.197 V at 0.3 V, below the band-2 figure.

## Cause

The drop is the tail current times the emitter resistor, and the current follows the band and vctrl. Over the bands that can lock 3.0 to 4.0 GHz (for example bands 3 to 7 at ss) the current spans about 2.5 to 1, so a resistor that gives 0.2 V at the bottom gives about 0.5 V at the top. The tail's collector sits two base-emitter drops under vcc (a follower, then the select pair), which is only about 0.60 V at ss and -40 C. With 7 units the tail's collector-emitter voltage was already down to 0.150 V there in band 7 at 0.9 V, so a larger resistor alone would saturate the tail.

## Fix

The tail now sits over 5 units (R1), 2.4 times a stage's resistance, and R5 is 29 um so that Q7 still carries a stage's current. Q7 is Nx=2 instead of 4, because its base-emitter voltage then follows the diode Q13 more closely from band to band. To pay for the larger drop, the select pair's bases now sit on a divider (R6 over R8, 75 um over 32 um of rppd) between vcc and the follower's emitter, about 0.3 Vbe above the emitter. The tail's collector rises by about 0.25 V, and the select pair is forward biased by 0.23 to 0.32 V across its base and collector, which the HBT tolerates. The select swing at the pair falls from 300 mV to about 210 mV, enough to switch it fully at 125 C. C4 and C5 (7 um squares) bypass R8 and R9, with R8 C4 close to R6 times the base node's capacitance, so that the divider passes the select edge without a slow tail. The divider draws 30 to 40 uA a side from vcc (0.3 to 0.35 V across R8 on the operating-point deck), about 0.18 mW at tt. On a hand deck that switches the select with 25 ps edges while the ring input is high and the reference low (band 2, vctrl 0.6 V, the output loaded by a tap load and a stage), the select-to-output delay moves by at most 1.5 ps:

| select to output, rise / fall (ps) | tt | ss | ff | ss at -40 C |
|---|---|---|---|---|
| before | 69.0 / 69.2 | 84.3 / 83.9 | 57.0 / 56.8 | 83.7 / 84.0 |
| after | 69.5 / 69.8 | 84.6 / 85.0 | 56.8 / 56.7 | 84.9 / 85.5 |

mux_delay now runs a free ring (the delay line on a bias and v2i of its own, so that the measured tails keep their vtn) to find the bands in use. The lowest is the first band that reaches 3.0 GHz at 0.9 V, and the highest the last that stays under 4.0 GHz at 0.3 V. The bench prints the tail's drop, collector-emitter voltage and current against a stage's over those bands at 0.3 and 0.9 V, and `tail_vre_min_v` is the smaller of the band-2 sweep and the bands in use. A band search that finds nothing leaves -1, which fails the rows.

mux_delay after the fix (schematic, `signoff sim signoff/sulma.toml mux_delay --corner C`, with `--at temp=-40` at ss; CI's run of faa7620 gives the same figures):

| figure | tt | ss | ff | ss at -40 C |
|---|---|---|---|---|
| bands in use | 2 to 5 | 3 to 7 | 0 to 3 | 3 to 7 |
| `tail_vre_min_v` (V) | 0.295 | 0.241 | 0.272 | 0.214 |
| drop in band 2, 0.3 V (V), before the fix | 0.217 | 0.179 | 0.251 | 0.158 |
| smallest drop in the bands in use (V) | 0.295 | 0.299 | 0.272 | 0.243 |
| smallest collector-emitter voltage in the bands in use (V) | 0.439 | 0.352 | 0.603 | 0.259 |
| tail current over a stage's, bands in use | 0.968 to 1.024 | 0.927 to 0.997 | 0.989 to 1.036 | 0.957 to 1.015 |

The mux delay moves by about 2 ps against a stage's, and the reference and ring paths stay equal:

| figure, band 2 at vctrl 0.3 / 0.6 / 0.9 V | tt | ss | ff | ss at -40 C |
|---|---|---|---|---|
| mux less stage delay, before (ps) | 22.54 / 19.70 / 17.41 | 26.27 / 23.19 / 20.77 | 18.80 / 16.38 / 14.44 | 26.17 / 22.92 / 20.31 |
| mux less stage delay, after (ps) | 20.00 / 17.60 / 15.66 | 23.05 / 20.57 / 18.60 | 16.71 / 14.60 / 12.90 | 23.38 / 20.64 / 18.40 |
| reference less ring delay, before and after (ps) | 0 | 0 | 0 | 0 |

The ring moves by under 1%, and the tuning rows still hold:

| tuning figure | tt | ss | ff |
|---|---|---|---|
| lowest frequency of band 0, before / after (GHz) | 1.970 / 1.982 | 1.395 / 1.406 | 2.781 / 2.797 |
| highest frequency of band 7, before / after (GHz) | 6.340 / 6.347 | 5.027 / 5.027 | 7.674 / 7.689 |
| smallest overlap of adjacent bands, before / after (%) | 8.76 / 8.72 | 6.79 / 6.75 | 9.27 / 9.23 |

## Attempts

The first four were run on an operating-point deck of the bias, v2i, one mux and one stage at every band and at vctrl 0.3 and 0.9 V, before the bench changed.

| attempt | tail | worst figure |
|---|---|---|
| 6 units, R5 24 um | Q7 Nx=4 | tt: 0.261 V in band 2 at 0.3 V, but 0.102 V collector-emitter in band 7 at 0.9 V |
| 5 units, R5 28 um | Q7 Nx=4 | tt: 0.310 V in band 2, but the tail saturates in band 7 at 0.9 V (0.063 V, current 0.84 of a stage's) |
| 5 units, divider under the select pair | Q7 Nx=4, R5 28 um | ss at -40 C: 0.229 V in band 2 and 0.230 V collector-emitter in band 7 at 0.9 V, current 1.088 to 0.962 of a stage's from band 0 to band 7 |
| the same | Q7 Nx=8 or Nx=3 | ss at -40 C: current 1.016 to 0.860 (Nx=8) and 1.053 to 0.947 (Nx=3) of a stage's |
| the same, kept | Q7 Nx=2, R5 29 um | the tables above |

## Limits

The mux is about 20 ps slower than a stage at every corner, before and after this fix. Its load caps (C1 and C2, 10.8 um squares) were trimmed against the stage's old 11 um loads, and the stage loads have since gone down to 8.5 um. From the bench's delays (band 2 at 0.3 V), trimming the mux back to a stage's delay would shorten the ring's period by about 10% at tt and 11% at ff, and so lift band 0's lowest frequency at ff from 2.78 GHz to about 3.08 GHz, past the 3.0 GHz that the tuning rows need. We have left it, and the tuning bench was not rerun. The loop benches fit the ring as it is.

mux_delay now takes about 7.5 minutes a corner instead of about 40 s, most of it in the operating points that the band search's transients and the extra bands start from.

The tail's current still falls against a stage's as the current rises (0.927 of a stage's in band 7 at 0.9 V at ss). Bands 0 and 1 at ss and -40 C, which the loop does not use, still have under 0.2 V at 0.3 V (0.177 V and 0.207 V on the operating-point deck).
