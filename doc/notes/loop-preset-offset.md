# Initial phase error short of its aim

## What failed

The preset search aimed the natural edge 56 ps early at 250 MHz, and the locked run started 41 ps early, under the 50 ps the lock_start row asks for.

## Cause

The free-ring runs of the search held the preset switch closed, so vctrl sat at the preset voltage. In the locked run the switch opens half a reference period after the restart, and its charge injection moves vctrl by about 5 mV, which slows the ring by about 0.4%.

## Fix

The free runs now open the preset switch at the same moment as the locked run, with the pump held, so the search counts the ring at the voltage the loop starts from.
