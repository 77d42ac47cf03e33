# Loss hold blind when the reference stops in the park

## What failed

With the reference stopped low just after the alignment (logic bench case `park_backstop`, a run of `tb_logic` by hand on the tt file), the select waited for the reference on every lap until its parked backstop, and the ring ran on with each lap stretched by about four periods. Holdover was never raised, although the loss detector flagged the reference lost after 8 clk16 cycles. When the reference returned 1.5 us later the parked window took it at a random phase, 12.1 ps ahead of the natural edge, which cuts a low time.

## Cause

The sequencer pulsed its miss clear for one control cycle on entering TRACK. The reference stopped within that cycle, so the control clock stopped with the clear held on. The clear is asynchronous on the missed-window hold and on the new loss hold, so neither could be set while it lasted.

## Fix

The clear on entering TRACK is gone. No window is injected before TRACK, so there is nothing to clear there, and the return from holdover clears both holds when it starts the preset search. The loss hold is set by the rising edge of the loss detector's flag while rephase_go is high, raises holdover and mask at once and drops park and align, and the sequencer takes holdover over as soon as its clock runs again. With the fix the case raises holdover after 10 parked backstops at tt, ss and ff, counts them as 10 re-phase misses in STATUS, and relocks 3.47 us after the reference returns at every corner (logic bench run in `build/logic_run2`).
