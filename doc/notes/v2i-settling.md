# v2i: replica loop and bias settled too slowly

## What failed

After the loop deck's 80 ns transient operating point the v2i's replica loop was still moving. At tt vld drifted by about 1.3 mV/ns and the free ring's period shortened by about 1.7 ps a reference cycle. At ss vrep still sat at 0.23 V against 2.12 V, with a stage tail saturated and the ring near 0.36 GHz.

## Cause

Nothing is stuck at ss. The operating point simply ends in the middle of a slow power-up, which the v2i_settle testbench (line, tap loads, v2i and bias from a 5 ns supply ramp) shows in four steps:

| step | tt | ss | why |
|---|---|---|---|
| bias core starts | 10 to 16 ns | 12 to 20 ns | the kick (M4) was switched off by nx reaching a Vbe, long before the core carried its current |
| pbias and vtn reach their levels | 40 ns | 80 ns | 20 uA charged 40 um2 of hv gate on pbias, then the vtn chain |
| vld slews from vcc to its level | 20 to 70 ns | 20 to 100 ns | the replica amplifier's 20 uA tail into 1 pF and the load gates |
| vrep within 5 mV of vref | 71 to 97 ns | about 100 ns | |

While vld slews, the replica's tail saturates and vrep collapses towards 0 V, which is the 0.23 V the loop deck saw at ss. The same slow parts set the small-signal response: a 10 mV vctrl step took 10 to 21 ns at tt to settle vld to 5%.

## Fix

In bias, the start-up device M3 now copies the reference diode M7 (twice its width), so the kick stays on until the core carries about a third of its current. M4 is three times wider.

In v2i, the replica amplifier's tail is 80 uA with 1 kOhm in each emitter, which keeps its gm near the old value and slews vld at about 0.2 V/ns. C1 on vld is 0.15 pF, so the eight load gates set the dominant pole. R9 and R10, each bypassed by a small MIM cap, add 0.15 V to the level shift so that Q3 and Q4 stay out of saturation when vld is low (ss, band 7). The gate loads on the vtn path were cut: the pbias bank, the vctrl followers, the band mirror and the band_sum pair are half width at half length, and C2 on vtn is 0.15 pF.

The v2i_settle testbench now gives these figures (worst over eight cases of band and vctrl, line held static on its reference path):

| figure | tt | ss | ff |
|---|---|---|---|
| power-up to within 5 mV of vref (ns) | 27.4 | 32.8 | 21.5 |
| vld settling after a 10 mV vctrl step, to 5% (ns) | 4.3 | 8.6 | 2.7 |
| overshoot of that step (%) | 0.04 | 0.44 | 0.03 |
| band 0 to 7 and 7 to 0, back within 5 mV (ns) | 5.0 | 7.6 | 2.9 |
| vctrl 0.3 to 0.9 V and back over 10 ns, back within 5 mV (ns) | 11.8 | 14.0 | 10.5 |
| static error abs(vrep - vref) (mV) | 0.71 | 0.74 | 0.82 |

The step figure at ss misses 5 ns in one case only, band 7 at vctrl 0.9 V, where vld sits near 1.26 V and the replica loop is slowest. The earlier attempts at that case gave 21.2 ns (first cut), 16.1 ns (faster amplifier, smaller C1) and 11.4 ns (shorter vtn path devices) before the extra level shift brought it to 8.6 ns.

The shorter band mirror moved the tuning range. The tuning testbench now gives 2.06 to 5.22 GHz at tt, 1.45 to 4.09 GHz at ss and 2.93 to 6.32 GHz at ff, with the smallest overlap 10.4%, 12.0% and 8.2%, so the margins at the ends of the range are thin (4.09 GHz at ss, 2.93 GHz at ff).
