# pfd reset loop too slow for 100 ps

## What failed

The first cut followed the dynamic-logic PFD of A Time-to-Digital Converter for ADC Jitter Error Cancellation (Section 5.4). The precharged node of each half is pulled down by an nmos stack on the input edge, and the reset runs through a static NOR of both nodes, the nmos that clears u1 and the pmos that restores the node. At tt the loop node stayed low for about 120 ps, and with the pump's 15 fF on each output the up and dn pulses at zero offset came out as runts near 0.6 V. Widening the reset to get full pulses would have put it near 160 ps at ss.

## Cause

The lv devices of this PDK give an FO4 inverter delay of about 65 ps at tt. The NOR rises through two series pmos and carried both reset devices of each half, so it alone took about 55 ps. The output inverters that hung on the loop node added to every loop load, and with a fan-out near 6 into the 15 fF drivers they could not pass a pulse narrower than about 120 ps.

## Fix

We turned each half over. The input is inverted first, the loop node (upi, dni) rises through a wide pmos stack, and the reset is a ratioed NAND of the two loop nodes (a weak pmos load, two mirrored nmos stacks so that up and dn see the same load), an inverter, and an nmos that pulls the loop node down. u1 is set straight from rstb beside the loop and holds the node low until the input falls. The outputs are two stages from the loop node, with a pass gate in place of the first inverter on the complement side.

| corner | reset_ps |
|---|---|
| tt | 72 |
| ss | 94 |
| ff | 58 |

The pulses at zero offset still do not reach the rails (81% of vdd at tt, 78% at ss), which is the subject of pfd-small-offset-gain.md.
