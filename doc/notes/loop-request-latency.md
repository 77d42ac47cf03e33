# Terminal count landed on different ring edges

## What failed

This was found from the block benches' delays while the loop was being wired, before the first loop run. In the first wiring of the loop the TSPC's terminal count went through cmos2cml straight into the select's full-rate retiming latch. The latency from the ring edge that clocks the divider chain to tc at the select is the sum of two CML dividers, cml2cmos, the TSPC and cmos2cml. At tt and 4 GHz that is about 2.4 ring periods, at 3 GHz about 1.8, and at ss close to 2.7. A full-rate flop can only pick the right ring edge if tc is known to within one period, so the window would open on edge 15 at one corner and edge 17 at another, and injection would be missed.

## Cause

The divider chain's latency is mostly CMOS delay that does not scale with the ring period. Its spread over corners and the 3 to 4 GHz range is larger than one ring period.

## Fix

The select now retimes tc first with a flop (R0) clocked by the second CML divider, which is synchronous with the ring and has low latency. The TSPC counts on the falling edge of that divider output and R0 samples on its falling edge too, so tc has settled about two ring periods before it is sampled at every corner, and R0's output reaches the full-rate flops at a fixed ring edge. The TSPC decode was moved along by one state to match: tc is now the state q1 q2 = 01 and clr is q1.
