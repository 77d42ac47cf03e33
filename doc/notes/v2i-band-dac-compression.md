# v2i: band DAC weights compressed at the top

## What failed

While re-centring the bands for the lighter stage load we scaled the band devices' widths by 1.145 a band and expected the tail current of band 7 to be 2.58 times that of band 0. The ring testbench gave 1.85 at tt, so the top band fell short of its target by about 15% in frequency. In the first DAC (widths stepping by 1.21) the tail currents had stepped by only 1.09 to 1.16 a band, 2.17 from band 0 to band 7 against 3.81 designed.

## Cause

Two things compress the weights. The three decode switches of every band were 4 um wide whatever the band device's width, so the larger bands lost more of their source voltage in them than the reference stack did. The larger part comes from the hv NMOS itself: at the same gate voltage its current grows much more slowly than its width between 2 um and 9 um. In the ring the tail current of a band follows W + 1.8 um rather than W (l = 0.5 um), which also takes in the rise of the ring's average tail current over the static one at the low bands (about 20% at band 0, from the tail node's swing coupling into vtn).

## Fix

Each band's switches are now twice as wide as its band device, and the band widths are set so that W + 1.8 um steps by 1.155 a band (2.1, 2.46, 3.14, 4.21, 5.14, 6.22, 7.46 and 8.89 um), with bands 1 and 2 pulled down about 5% each. The compression is not quite the same at every corner, and without that trim band 1 overlapped band 0 by only 6.3% at tt and band 2 by only 4.8% at ss. The band_sum mirror is 1:3.

We first built the band devices and M17 from one 0.5 um by 0.5 um unit, with the count setting the weight (24 to 83 units against six in M17). That held the ratios to 3% in an operating point, but it put about 100 um2 of hv gate on the control_current node, five times the old DAC's, and a 10 mV vctrl step then took 8.4 ns at tt and 12.4 ns at ss to settle vld (v2i_settle), against 4.3 ns and 8.6 ns before. Half as many units still took 6.0 ns at tt. The width-scaled devices keep the gate area near the old 18 um2. A 24-unit M17 with the band_sum mirror at 1:3 was also tried, to cut the band mirror's current, and it raised band 0 at 0.3 V at ff from 2.82 to 3.12 GHz, over the 3.0 GHz limit, because the reference then runs deep in weak inversion at -40 C.

The width-scaled band devices were later replaced by equal units, whose ratios hold over temperature (v2i-band-steps-hot.md).
