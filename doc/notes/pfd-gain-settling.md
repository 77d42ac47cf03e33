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

## Fix

Each half now has two set nodes. The loop node (upi, dni) keeps its pmos stack and drives only the NAND of the reset loop, so it rises fast and the NAND fires early. Beside it, the output node (up, dn) has a stack of its own, gated by the same refb and u1, and an nmos of its own on rst. Both of its edges come from the same two signals as the loop node, with no inverter between, so the late pulse reaches the rail before rst arrives and the net area follows the offset. upb and dnb stay inverters of up and dn, as in pfd-complement-outputs.md.

| device | size | reason |
|---|---|---|
| input inverter | 4u/2u | drives both stacks and keeps the converter's edge near 35 ps |
| loop stack | 8u + 8u | loop node carries only the NAND |
| output stack | 12u (u1) + 10u (input) | reaches the rail before the reset edge |
| output reset nmos | 9u (up), 10u (dn) | outruns the stack until u1 rises |
| NAND stacks | 4u, load 0.3u | fast reset edge from the light loop node |
| reset inverter | 8u/0.3u | drives 23u of pull-downs |
| upb, dnb inverters | 3u/1.5u, 5u/2.5u | the pump's dnb gate is 9 fF, upb 5 fF |

The up reset nmos is 1u narrower than dn's because the pump's dn input and the wider dnb inverter load dn more. That trim puts the area at zero offset near zero at ss. The area at zero then runs from +0.7 ps at ss to -4.4 ps at ff, because the two loads differ in kind (more pmos gate on dn) and the corners move them differently. Dummy gates that make the two loads equal held the area at zero within -0.8 to -1.4 ps at every corner, but they cost the output 4% of swing (row 27 below).

The pfd_reset testbench now runs one transient. Clear is held over the first two reference cycles, the third must come out whole, and from the fourth on each cycle has its own ring offset: zero, then plus and minus 5, 10, 20, 35 and 50 ps. It takes about 4 minutes a corner instead of 14. The gain is taken from each pair of opposite offsets as (area(+d) - area(-d)) / 2d. An area at zero offset only moves the lock point, which the injection offset counts, so the pair removes it from the gain and the testbench prints it as area_0_ps.

## Attempts after the first table

Rows 16 to 29 were screened at ss with a copy of the pump's gate drivers as the load. The reset is at zero offset, the spread uses the pair gain at 5, 20 and 50 ps, and the swing is the lowest of the four outputs.

| # | change | reset_ps | swing at zero | spread | area at zero (ps) |
|---|---|---|---|---|---|
| 16 | row 15, pair gain at 5 and 50 ps only | 131 | 0.91 | 0.4% | -2.2 |
| 17 | row 16, NAND 4u, complements 2u/1u, u1 pmos 1u, rst pmos 8u, stack 10u, input 4u/2u | 115 | | | |
| 18 | row 17, NAND 5u | 112 | | | |
| 19 | row 18, rst nmos 0.3u, stack 14u (u1) and 8u (input), input 6u/3u, u1 pmos 1.5u | 108 | 0.72 | 1.2% | -1.8 |
| 20 | row 19 with a pmos on rst at the top of the stack | 155 to 182 | | | |
| 21 | two set nodes, loop stack 4u, NAND 2u, output stack 8u, output reset 6u | 124 | | | |
| 22 | row 21, loop stack 6u, NAND 4u, input 6u/3u | 103 | | | |
| 23 | row 22, NAND 3u, output reset 8u, rst pmos 8u | 96 | 0.87 | 0.1% | -2.9 |
| 24 | row 23, loop stack 8u, output reset 10u | 85 | 0.77 | | |
| 25 | row 24, output stack 12u (u1) and 10u, dnb inverter 5u/2.5u | 95 | 0.91 | 1.2% | -3.5 |
| 26 | row 25, NAND 4u | 94 | 0.91 | | |
| 27 | row 26, input 4u/2u, both complements 5u/2.5u, 3u dummy gates on up (pmos) and dn (nmos) | 90 | 0.87 | | -1.4 |
| 28 | row 27, output stack 14u and 12u | 98 | 0.89 | | -1.2 |
| 29 | row 26, input 4u/2u, up reset 9u (the cell) | 94 | 0.91 | | 0.7 |

Row 16 gets its low spread only from the pair gain, and its 131 ps reset fails. In rows 16 to 19 the NAND took 47 to 58 ps, because the loop node also carried the pump, and the node's pull-down fought the stack until u1 rose. A pmos on rst in the stack (row 20) stops that fight but loads rst with pmos gates. Taking the loop node off the pump (rows 21 to 29) gave the NAND a light input and brought the reset under 100 ps.

## Results

The cell with the pfd_reset testbench and the first-cut charge pump (4-bit code, code 6) as the load:

| figure | tt | ss | ff |
|---|---|---|---|
| reset_ps | 67.2 | 93.4 | 49.7 |
| reset_max_ps | 69.4 | 96.4 | 51.0 |
| swing_at_zero | 0.907 | 0.909 | 0.907 |
| swing_min | 0.891 | 0.892 | 0.890 |
| gain at 5, 10, 20, 35, 50 ps | 0.985, 0.985, 0.984, 0.981, 0.977 | 0.963, 0.966, 0.964, 0.962, 0.960 | 0.985, 0.985, 0.982, 0.976, 0.971 |
| gain_mean | 0.982 | 0.963 | 0.980 |
| gain_spread_pct | 0.81 | 0.60 | 1.43 |
| area_0_ps | -2.97 | 0.72 | -4.37 |
| complement_skew_ps | 34.6 | 48.7 | 25.1 |
| input_edge_ps | 29.2 | 37.4 | 23.3 |
| power_uw | 224 | 193 | 262 |

The reset and the gain spread hold at every corner. The outputs reach 91% of vdd at zero offset, with about 1% to spare. The late pulse at the larger offsets peaks slightly lower (swing_min, 89%), because the early node is already high when the late one rises and the NAND fires sooner. The power is about twice the first cut's, since each half now switches two stacks.

With the reworked pump at code 55 (the loop's code at tt and 250 MHz) as the load, the same testbench gives a reset of 69.4, 96.4 and 51.0 ps, a gain spread of 0.83%, 0.62% and 1.46%, and an area at zero offset of -2.96, +0.73 and -4.37 ps at tt, ss and ff.
