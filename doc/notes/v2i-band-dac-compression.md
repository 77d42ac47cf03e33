# v2i: band DAC weights compressed at the top

## What failed

While re-centring the bands we scaled the band devices' widths by 1.145 a band and expected the tail current of band 7 to be 2.58 times that of band 0. The ring testbench gave 1.85 at tt, so the top band fell short of its target by about 15% in frequency. In the first DAC (widths stepping by 1.21) the tail currents had stepped by only 1.09 to 1.16 a band, 2.17 from band 0 to band 7 against 3.81 designed.

## Cause

Two things compressed the weights. The three decode switches of every band were 4 um wide whatever the band device's width, so the larger bands lost more of their source voltage in them than the reference stack did. The larger part came from the hv NMOS itself: at the same gate voltage its current grows much more slowly than its width between 2 um and 7 um (it fits I proportional to W + 1.0 um at l = 0.5 um). Scaling the switches alone brought the ratio from 1.85 only to 2.16.

## Fix

Every band device and the reference M17 are now built from the same 0.5 um by 0.5 um unit, with the count setting the weight (24, 29, 34, 41, 49, 58, 69 and 83 units against six in M17), and each band's switches are scaled with its count. An operating point then gives 2.50 from band 0 to band 7 in the band current for 2.58 designed, and the ring follows. Note that the ring's average tail current still rises faster than the static one at the low bands (about 20% at band 0 and 8% at band 7, from the tail node's swing coupling into vtn), so the counts were set from ring frequencies and not from the static currents.

We also tried M17 at 24 units with the band_sum mirror at 1:3, which would have cut the band mirror's current by about 0.3 mA. At ff it raised band 0 at 0.3 V from 2.82 to 3.12 GHz, over the 3.0 GHz limit, because the reference then runs deep in weak inversion at -40 C, where the difference between its drain voltage and the band devices' counts for much more. M17 stays at six units with the mirror at 4:3.
