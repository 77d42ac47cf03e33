# Initial phase error short of its aim

## What failed

The preset search aimed the natural edge 56 ps early at 250 MHz, and the locked run started 41 ps early, under the 50 ps the lock_start row asks for.

## Cause

The free-ring runs of the search held the preset switch closed, so vctrl sat at the preset voltage. In the locked run the switch opens half a reference period after the restart, and its charge injection moves vctrl by about 5 mV, which slows the ring by about 0.4%.

## Fix

The free runs now open the preset switch at the same moment as the locked run, with the pump held, so the search counts the ring at the voltage the loop starts from.

That was not enough: with the settled bias the locked runs at tt still started about 42 ps early at both reference ends while the free-ring search aimed at 56 and 64 ps. The free runs kept the pump on hold and the injection masked, unlike the locked run. The search now runs the whole core exactly as the locked run does and stops just after the first comparison, so it aims at the error the PFD will see. The locked runs at tt now start 62 ps (250 MHz) and 63 ps (187.5 MHz) early (loop bench, schematic).
