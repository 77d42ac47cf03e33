# Slow window edge in the select cell

## What failed

In the first cut every latch ran at 200 uA into 1.5 kOhm, and the open override used an Nx=2 device on each latch output. At tt and 4 GHz the window rose 62 ps after the clock edge, was only 47.6% of the period wide, and sel took 50 ps from 20% to 80%. That eats into the quarter-period margin the window needs on each side of the natural edge.

## Cause

The two latches that set the window edges (Q1 slave and Q2 slave) drive the most load in the cell: their own hold pair, the next latch, an OR input in each output gate and the open override device. At 1.5 kOhm the output node alone had a time constant near 30 ps.

## Fix

The two window latches now run at 300 uA into 1 kOhm, and the override device is Nx=1. The latches with half a period to settle (the request retiming latch and both masters) dropped to 100 uA to pay for it, and Q2's master now samples Q1's master, which is stable for the whole high phase. The sel gate went to 300 uA. At tt the window now rises 44 ps after the clock edge and is 52% of the period wide, with a 39 ps sel edge.
