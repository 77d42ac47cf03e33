# Loop at ss 250 MHz and at ff

## What fails

At ss and 250 MHz the ring needs band 7 at the top of the preset range. The preset search clips at 0.9 V with the natural edge about 50 ps early, and the loop settles 9.59 ps off at the PFD with the natural edge 17 ps ahead of the reference at the mux inputs, so the spur is -22.4 dBc. At ss and 187.5 MHz the loop locks (3.63 ps, -31.1 dBc).

At ff (-40 C) the transient stops with a time step too small in the bias cell. At 187.5 MHz it stops in the operating point of the second search run (Q1 of the bias core). At 250 MHz it stops 66 ns into the locked run (Q3, which senses vbn), while the loop was converging from -55.7 ps to -3.8 ps after 13 cycles.

All figures come from the loop bench of the sign-off run of this release (schematic).

## Cause

Not found yet. At ss and 250 MHz the lock point sits where the pump's net charge for equal pulses is largest (about -9 to -21% of a pulse near 0.9 V, pump_match) and where the ring's gain is lowest, so both the offset and the margin are worst there. The tuning bench gives 4.09 GHz at the top of band 7 at ss, which leaves almost no room above the 4.0 GHz that the 250 MHz reference needs. The ff stops come from the bias cell whose start-up was changed for faster settling; the cell itself settles in 21 ns at ff in v2i_settle, so the stop is probably numerical, in the HBTs of the bias core at -40 C, and has not been reproduced in a smaller deck.

## Next steps

Re-centre the bands so that 4.0 GHz at ss lies inside band 7 with margin, bring the pump's equal-pulse charge under 1%, and reproduce the ff stop with the bias cell and the line alone.
