# Loop pumped the wrong way near lock

## What failed

In the first closed-loop run at tt and 250 MHz the natural edge started 19 ps early, and vctrl rose by 7 to 10 mV every reference cycle instead of falling, so the ring ran further ahead until the error reached -295 ps. A probe in series with the pump's output showed +16.7 fC delivered in a cycle where the PFD's dn pulse (100 ps) was wider than its up pulse (64 ps), with a burst of 358 uA, more than the pump's own current, as the pulses ended.

## Cause

The PFD's complement outputs upb and dnb came through their own path from the loop node (a pass gate and an inverter), and led up and dn by 15 to 29 ps. Near lock up and dn are narrow pulses that do not reach the rails, so the complements did not switch fully either, and the pump's vctrl-side and dummy-side switches were no longer driven as a pair. The source node charged while both were partly off and dumped into vctrl when the vctrl-side switch opened. A bench of the PFD and pump alone, with ideal pulses, gave +3.2 mV per cycle at zero offset with the old complements.

## Fix

upb and dnb are now inverters driven by up and dn, so each switch pair follows one edge. The same PFD and pump bench gives -1.4 mV per cycle at zero offset and a monotonic step against offset (-11.4 mV at -30 ps, +10.2 mV at +30 ps), and the loop converges. With the first-cut set nodes the complements did not cross vdd/2 at zero offset, because up and dn were runts there. Since up and dn have their own stacks (pfd-gain-settling.md), all four outputs swing to within 10% of the rails at zero offset at every corner, and the pfd_reset pulse check passes at every offset.
