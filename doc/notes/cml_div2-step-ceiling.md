# div2_range: transient stalled at 2 GHz

## What failed

The first div2_range deck set the step ceiling to a fiftieth of the input period. At 2 GHz (a 10 ps ceiling) the run stopped at tt with "Timestep too small", reported at a transistor of the bias cell (XQ3, once XQ4) around 7.7 ns. A 9.9 ps ceiling moved the stop to 9.7 ns. Changing abstol or xmu moved it again but did not cure it.

## Cause

Not found. The bias cell's nodes are quiet at the moment of the stop, and the same deck runs clean at every other frequency.

## Fix

The deck caps the step at 5 ps as well as at a fiftieth of the period, so the runs below 4 GHz take more points than the rule asks for. With this ceiling every frequency from 1 to 8 GHz runs clean at tt, ss and ff. Note that a deck with the bias cell and a 10 ps step may meet the same stall.
