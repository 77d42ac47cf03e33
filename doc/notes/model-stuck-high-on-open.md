# Line output stuck high on power-down

## What failed

After the band check was lengthened, the modes case of the logic bench failed: with MODE 0 written after lock, pd rose and the model's output stayed high for the whole microsecond that the bench watched, with the line open.

## Cause

The free-ring loop of the line model tested open and pd only at the top of each cycle and after each falling edge. When the line was opened between a falling edge and the next rising edge, the loop made the rising edge and then left for the open state with the output high. Earlier runs had opened the line at a different phase and missed it.

## Fix

Leaving the free-ring loop now completes the high time first, so the output stops low after a whole high time, as the select does. The modes case passes again.
