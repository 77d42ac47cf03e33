# Late clear of the request flop in the select cell

## What failed

In the first cut of R0, the request flop clocked by the divider, the open override devices were Nx=1 as in every other latch of the cell. With the clocks running and R0 holding a sampled tc, open cleared R1 about 250 ps after the open input switched at tt, and R0 only 90 ps after R1 (95 ps later at ss).

## Cause

The override device shares the latch tail with the clock pair and wins only by its higher base level. The full-rate latches take their clock from followers at 300 uA, whose high level sits 58 mV under the shifted open level at tt. R0's clock followers run at 100 uA, so their high level is only 33 mV under it (37 mV at ss). R0 therefore lets go only when open has almost settled.

## Fix

R0's two override devices are now Nx=2, which gives them about 18 mV more effective drive at no extra current. R0 now clears about 55 ps after R1 at tt, ss and ff, well before the next div edge, and at ss its output is at -250 mV 200 ps later. The extra collector capacitance adds under 2 ps to the div-to-request delay. The lag did no harm in the start-up sequence, where open lasts several nanoseconds, but a clear that waits for open to settle has little margin.
