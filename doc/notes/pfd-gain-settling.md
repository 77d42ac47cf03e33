# pfd gain stays above one with full-swing pulses

## What failed

The pfd_reset testbench now loads the PFD with the charge pump itself and sweeps the offset from -50 to 50 ps. The gain at each offset is the net area of v(up) - v(dn) over vdd, divided by the offset. With the first-cut sizes the gain at ss runs from 1.6 to 2.8 and the pulses at zero offset peak at 73% of vdd. Making the output inverters strong enough for full swing did not bring the gain to one. With pulses that reach the rails at ss the gain still sat between 1.2 and 1.6, and the reset grew to 120 to 145 ps.

## Cause

The late half has not settled when the reset edge reaches it. We probed ss at 50 ps of offset with full-swing outputs. The loop nodes (upi, dni) fall within 1.5 ps of each other, but upx and dnx rise 6.2 ps apart and up and dn fall 8 ps apart. On the late side, dn is still climbing the last tenth of its swing and dnx has not reached ground when dni falls, so the Miller charge of the output inverter and the residual level of dnx pull its edge early. The early side sits at the rails, so its pulse ends later, and the net area grows faster than the offset. With 8 fF capacitors in place of the pump the gain is still 1.21 to 1.33, so the effect is in the PFD and not in the pump's drivers.

Each inverter after the loop node needs its own settling time inside the reset, and at ss the 100 ps reset does not leave room for two of them.

## What was tried

Every row was run at ss (1.14 V, 125 C) with the pump's gate drivers as the load, offsets of -50, -5, 5 and 50 ps (rows 1 to 4 also at -10 and 10 ps, rows 5 and 6 at -20 and 20 ps). The spread is 100 (largest gain - smallest) / mean gain over those offsets. Unlisted devices keep the first-cut sizes.

| # | change from the first cut | reset_ps | swing at zero | gain, lowest to highest | spread | area at zero (ps) |
|---|---|---|---|---|---|---|
| 1 | none | 83 | 0.73 | 1.59 to 2.82 | 58% | -3.1 |
| 2 | upx 3u/1.5u, up 6u/3u, upb 6u/3u | 121 | 0.96 | 1.38 to 1.85 | 29% | -1.0 |
| 3 | row 2 and nr 2u | 146 | 1.01 | 1.30 to 1.61 | 22% | 0.7 |
| 4 | upx 2.5u/1.25u, up 8u/4u, upb 5u/2.5u, nr 2u, rst pmos 3u | 120 | 0.91 | 1.88 to 2.92 | 43% | -1.7 |
| 5 | row 2 and u1 pmos 3u | 123 | 0.98 | 1.29 to 1.59 | 22% | -0.6 |
| 6 | row 2, u1 pmos 4u, nr 2u | 140 | 1.02 | 1.22 to 1.43 | 16% | 0.5 |
| 7 | upx 3u/1.5u, up 8u/4u, upb 3u/1.5u, u1 pmos 4u | 124 | 0.96 | 1.32 to 1.66 | 24% | 0.5 |
| 8 | upx 4u/2u, up 10u/5u, upb 3u/1.5u, u1 pmos 4u | 133 | 0.99 | 1.19 to 1.57 | 29% | 1.0 |
| 9 | upx 5u/2.5u, up 12u/6u, upb 4u/2u, u1 pmos 4u, nr 2.5u | 143 | 1.03 | 1.10 to 1.49 | 31% | 1.0 |
| 10 | row 6 with 8 fF capacitors in place of the pump | 142 | 1.04 | 1.21 to 1.33 | 9% | 0.0 |
| 11 | loop node drives the pump (no upx, up pair), stack 12u, input inverter 4u/2u, u1 pmos 4u, nr 4u | 162 | 0.99 | 0.82 to 1.23 | 41% | -1.0 |
| 12 | row 11 with NAND stacks 3u, nr 3u | 151 | 0.96 | 0.81 to 1.31 | 49% | -1.3 |
| 13 | row 11, u1 pmos 2u, nr 6u, NAND 3u, NAND load 0.3u, rst pmos 6u, 3u dummy gates to even the pump's up and dn loads | 135 | 0.94 | 0.81 to 1.22 | 41% | -1.0 |
| 14 | row 13, u1 pmos 3u, nr 8u, NAND 4u, rst pmos 8u | 126 | 0.92 | 0.77 to 1.23 | 47% | -1.2 |
| 15 | loop node drives the pump, stack 8u, u1 pmos 2u, nr 8u, upb 3u/1.5u, NAND 3u, NAND load 0.3u, rst pmos 6u | 131 | 0.91 | 0.54 to 1.40 | 89% | -2.2 |

Taking the outputs straight from the loop node removes the settling error. Its gain at 50 ps is between 0.93 and 1.02 in every such row. Two faults remain there. The loop node then carries the pump and the complement inverter, so the reset is 126 to 162 ps at ss. The net area at zero offset is also 1 to 2 ps (dn wider), and dummy gates that even out the pump's up and dn loads did not move it. That static area alone spreads the gain at plus and minus 5 ps by about 40%, so the 3% row would need the area at zero under 0.07 ps.

## State

The cell keeps its first-cut sizes, which hold the 100 ps reset, and the pfd_gain row is not met. The most promising direction is the loop-node output of rows 11 to 15 with a lighter reset path, and the static area at zero traced before the gain is judged at 5 ps.
