# charge_pump: switch drivers from one edge, and the net charge at zero offset

## Design

Each switch pair is now driven from a single PFD output. up drives an inverter (6u/3u) and a pass gate (1u each side), whose delays are about equal, and dn drives a copy of the same pair. The pass gate feeds the NAND of the vctrl-side up switch (up_gate_b) and of the dummy-side down switch (down_gate_b), and the inverter feeds the NOR of the dummy-side up switch (up_gate) and of the vctrl-side down switch (down_gate). Both gates of a pair therefore follow one edge through the same number of stages, and the up pair and the down pair turn off together on the reset edge. The hold gating is unchanged. upb and dnb are no longer used by the pump, and the ports stay in place.

The old drivers took the dummy-side gates from upb and dnb, which the PFD makes one inverter after up and dn, and pulled up_gate_b up through 1u. That pull-up left the up switch on about 100 ps after the down switch, with a tail of about 30 uA after every comparison (design review, finding 27). In the new cell the pull-up of up_gate_b is 4u, and the vctrl-side switches of both pairs are driven through two stages from the edges that the PFD's reset makes together. At tt and zero offset up_gate_b crosses half supply 77 ps after up falls and down_gate 61 ps after dn falls, so the up switch still turns off about 16 ps after the down switch, against about 100 ps before.

| stage | size | reason |
|---|---|---|
| first inverter | 6u/3u | delay near the pass gate's with the final stage as load |
| pass gate | 1u nmos, 1u pmos | delay near the inverter's |
| up_gate_b NAND | pmos 4u, nmos 3u in series | rise a little faster than fall |
| up_gate NOR | pmos 8u in series, nmos 1.5u | same drive as the NAND |
| down_gate NOR | pmos 6u in series, nmos 2u | fall a little faster than rise |
| down_gate_b NAND | pmos 3u, nmos 4u in series | same drive as the NOR |

The rise of the pmos pair's gates and the fall of the nmos pair's gates are a little faster than the other edge, so each pair crosses slightly on the off side of mid-supply (break before make). This choice came from the attempts below, where the overlap of the pair set the slope of the net charge against vctrl.

## What fails

The net charge at zero offset is not within 0.5 ps of Icp. It depends on vctrl, from about +8 ps at 0.3 V to -8 ps at 0.9 V at code 73 (tt), and at 0.9 V it is about the same charge at both codes (1.4 to 1.5 fC), so it is larger in picoseconds at code 41. The charge gain from 5 to 50 ps of offset holds 0.95 to 1.05 only at code 73 at tt (1.00 to 1.04). Elsewhere the gain of a late ring and of an early ring split apart, and the split stays out to 50 ps. At tt and code 41 a late ring gives 1.14 at 5 ps and 1.08 at 50 ps, an early ring 0.88 and 0.95, so a wider up pulse delivers more than Icp per picosecond and a wider dn pulse less. The split is larger at ss and changes sign at ff (1.00 late, 1.22 early at 5 ps, code 41).

## Cause

A hand run at tt (code 73, zero offset, the drivers of row 11 below) with the pump's internal nodes saved splits the cycle's charge into its parts. At 0.6 V the turn-on edge takes -4.8 fC, the first 170 ps of both switches on give +0.6 fC, the turn-off edge +1.7 fC and the 450 ps after it +2.7 fC, for a total near zero. At 0.9 V the same parts are -4.5, -1.6, +0.9 and +3.4 fC. At the turn-on edge source_up rises by about 0.1 V and source_down falls by 0.02 to 0.06 V, and both recover over the next 150 ps through the switches. At 0.3 V source_up idles at 0.68 V against 0.94 V at 0.9 V, so the pmos switch has 0.26 V less gate drive, and source_up recovers more slowly, so more of its excess charge reaches vctrl during the pulse. The vctrl dependence of the net charge is thus the recovery of the source nodes, with time constants set by switches whose gate drive moves with vctrl. The drift between the two zero cycles of one run (up to 2.0 ps at code 41) shows that the pump also carries charge from one comparison to the next.

The split of the gain between the two signs, and the drift, come from the dummy buffer. A hand run at tt and code 41 with the buffer's output replaced by an ideal copy of vctrl (a test netlist only) gives a gain of 0.99 to 1.04 at 0.6 V and a drift of -0.07 ps, where the bench with the buffer gives 0.88 to 1.14 and -1.8 ps. Its net charge at zero offset is still -6.2, -6.6 and -13.7 ps at 0.3, 0.6 and 0.9 V, so the vctrl dependence is the switches' own. During the single-sided part of a pulse the dummy node takes the whole current of the other pair, and the buffer is slow to restore it (it is still 75 mV off 1 ns after 2 ns of up alone, pump_dummy_after_up at tt). We take the mechanism to be the source node of the other pair, which follows the dummy node's error and gives that charge to vctrl when the pair switches over. The nodes were not probed to confirm it. A larger dummy capacitor (2.4 pF instead of 0.6 pF, same run otherwise) made the split worse, 0.75 to 1.27 at 0.6 V, because the buffer then takes longer to restore the node. A smaller one (0.2 pF) gave 1.00 to 1.11, and the buffer's Miller capacitor at its earlier 11.5 um gave 0.79 to 1.35 with a drift of 2.3 ps. Doubling the buffer's two input tails to 40 uA gave 0.85 to 1.27 (drift 1.8 ps), and doubling its 30 uA output floor as well gave 0.90 to 1.24 (1.6 ps), so a faster buffer of the present kind rings instead. These six runs used the hand deck of the attempts below with code 41 alone, and its zero is the mean of the two zero cycles. None was kept.

## Attempts

Rows 1 to 17 are hand runs of a copy of the netlists at tt, code 73, vctrl held at 0.3, 0.6 and 0.9 V, offsets 0, ±5, ±20 and ±50 ps, and static pumps for Icp, with the PFD of pfd-reset-for-pump.md. The net charge at zero offset is in ps of Icp at the three voltages, and the gain is the lowest and highest at 0.6 V. Rows 3 to 7, 9 and 10 were screened on the zero cycle at 0.6 V only. The reset column names the delay inverter's pmos (w/l).

| # | drivers | reset pmos | net charge at 0.3, 0.6, 0.9 V (ps) | gain at 0.6 V |
|---|---|---|---|---|
| 1 | pass gates straight onto up_gate and down_gate, NANDs for the other two (NAND 4u/4u, pass gates 4u and 2u) | 0.6u/0.13u | +57.7, +72.5, +53.7 | 1.05 to 1.09 |
| 2 | row 1 | 0.3u/0.2u | +68.8, +78.4, +51.7 | 0.95 to 0.99 |
| 3 | row 1, NAND 8u/8u, pass gates 2u and 1u | 0.6u/0.13u | 0.6 V: +77.1 | |
| 4 | inverter 2u/1u and pass gate 2u, then NAND/NOR, up 4u, down 2u | 0.6u/0.13u | 0.6 V: -39.9 | |
| 5 | row 4, inverter 4u/2u, pass gate 3u, both 4u | 0.6u/0.13u | 0.6 V: -34.9 | |
| 6 | row 5, pass gate 1.5u | 0.6u/0.13u | 0.6 V: -25.5 | |
| 7 | row 5, pass gate 1u | 0.6u/0.13u | 0.6 V: -18.8 | |
| 8 | row 7, inverter 6u/3u | 0.6u/0.13u | -6.7, -13.4, -13.0 | 1.06 to 1.24 |
| 9 | row 8, pass gate 0.6u | 0.6u/0.13u | 0.6 V: -21.8 | |
| 10 | row 9, inverter 8u/4u | 0.6u/0.13u | 0.6 V: -26.4 | |
| 11 | row 8, balanced final stages (NAND 4u/4u, NOR 8u/2u) | 0.3u/0.2u | +9.5, +0.1, -10.7 | 1.00 to 1.04 |
| 12 | row 11, make before break: NAND (up) 1u/6u, NOR (up) 2u/3u, NOR (dn) 6u/0.5u, NAND (dn) 3u/1u | 0.3u/0.2u | +13.7, -5.0, -44.0 | 0.99 to 1.01 |
| 13 | row 12, NAND (up) 1.5u/6u, NOR (up) 3u/3u, NOR (dn) 6u/0.3u, NAND (dn) 3u/0.6u | 0.3u/0.2u | +13.8, -6.3, -51.0 | 0.99 to 1.01 |
| 14 | row 12, NAND (up) 0.7u/8u, NOR (up) 1.4u/4u, NOR (dn) 8u/0.3u, NAND (dn) 4u/0.6u | 0.3u/0.2u | +15.7, -13.8, -50.6 | 0.98 to 1.01 |
| 15 | row 11, break before make: NAND (up) 4u/3u, NOR (up) 8u/1.5u, NOR (dn) 6u/2u, NAND (dn) 3u/4u (the cell) | 0.3u/0.2u | +7.7, -1.2, -7.6 | 1.00 to 1.04 |
| 16 | row 15, NAND (up) 4u/2u, NOR (up) 8u/1u, NOR (dn) 4u/2u, NAND (dn) 2u/4u | 0.3u/0.2u | +4.8, -2.4, -3.8 | 1.01 to 1.06 |
| 17 | row 15, NAND (up) 4u/1.5u, NOR (up) 8u/0.75u, NOR (dn) 3u/2u, NAND (dn) 1.5u/4u | 0.3u/0.2u | +2.2, -3.3, -2.0 | 1.02 to 1.08 |

Rows 1 to 3 leave a large up excess because the pass gate makes slow edges on the 16u and 8u switch gates, while the NAND edges are sharp. With an inverter and a pass gate in front of every final stage (rows 4 to 10) all four gates switch sharply, and the net charge follows the pass gate's delay against the inverter's, but it does not cross zero on that trim alone. Row 8 is also the short reset of pfd-reset-for-pump.md, whose gain fails. Overlap of the switches in each pair (rows 12 to 14) flattens the gain at 0.6 V and steepens the slope against vctrl, and a small gap (rows 15 to 17) does the reverse. Row 15 is the best balance of the two that we found. Rows 16 and 17 bring the slope down to 6 ps over the range but put the gain over 1.05.

A run at ss with the drivers of row 11 and a longer reset (delay pmos 0.3u/0.3u, codes 41 and 73) gave gains of 0.76 to 1.21 at code 41 and 0.84 to 1.15 at code 73 (0.6 V), and a net charge of +7.0 to -29.9 ps. The longer reset does not close the split at 5 ps.

## Bench figures

pfd_charge with the cells as they stand (build/signoff/charge_tt, charge_ss and charge_ff). The gains are the lowest and highest from 5 to 50 ps of offset either side at 0.6 V, and the net charge at zero offset is the mean of the two zero cycles in ps of Icp.

| corner | code | Icp (uA) | gain at 0.6 V | net charge at 0.3, 0.6, 0.9 V (ps) | drift at 0.6 V (ps) |
|---|---|---|---|---|---|
| tt | 41 | 95.4 | 0.875 to 1.139 | -1.4, -5.5, -15.7 | -1.8 |
| tt | 73 | 183.8 | 1.001 to 1.044 | +7.7, -1.2, -7.6 | -0.1 |
| ss | 41 | 76.2 | 0.834 to 1.126 | +0.5, -12.0, -20.3 | -1.7 |
| ss | 73 | 146.9 | 0.892 to 1.079 | +10.9, -4.8, -12.7 | -1.4 |
| ff | 41 | 126.5 | 0.991 to 1.225 | -1.1, +1.6, -9.0 | +2.0 |
| ff | 73 | 243.6 | 0.996 to 1.124 | +5.7, +2.6, -3.6 | +1.0 |

The same bench with the cells before this change gave gains of 1.48 to 2.10 (code 41) and 1.63 to 2.41 (code 73) at tt and 0.6 V, and a net charge at zero offset of up to +27.2 ps (code 41, 0.3 V), in build/signoff/charge_base_tt. The gain is taken against a zero drawn straight between the two zero cycles, so that a linear drift over the run does not tilt the small offsets. The bench takes about 7 minutes a corner.

pump_match with the new drivers (build/signoff/match_tt, match_ss and match_ff) keeps the static rows: mismatch 0.69%, 0.98% and 0.46% at tt, ss and ff, and the code rows unchanged. Equal 500 ps pulses now leave at most 1.7% (tt), 2.7% (ss) and 1.5% (ff), against 5.6% at tt before. The bench's 70 and 100 ps pulses and the 50 ps up pulse of its wide-dn cases leave large net down charges (up to 80% of a pulse, and 40% error), most likely because they are too short for the two driver stages. The PFD's shortest pulse is now its reset, 238 ps at ff, so those cases no longer match what the pump receives in the loop, and the bench should take its pulse widths from the reset.

## Next steps

The dummy buffer must restore the dummy node within the reset, or the dummy node must be taken out of the switching path, for the gain to hold 0.95 to 1.05 at every code and corner. The source nodes must also hold their voltage through a switching edge. Candidates are a cascode between each current array and its switch pair, which separates the large drain capacitance of the arrays from the switches, and a smaller switch with a larger gate drive. The carry from one comparison to the next (the zero drift) needs the same fix, and the code 41 figures will follow, because the error is a charge of 0.5 to 2 fC a comparison.
