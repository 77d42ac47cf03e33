# Logic did not synthesise

## What failed

Yosys (read_slang) stopped on the first logic with two errors. The lock detector's flop was cleared asynchronously by reset, loss of reference and a missed window, each in its own event of the sensitivity list, and the missed-window flop had an asynchronous set (the rising edge of missed) beside its asynchronous reset. The simulations in Icarus had passed.

## Cause

A flop of the kit's library has one asynchronous control. Three separate clear events, or a set with a reset, have no single cell to map to, and the frontend refuses them rather than build a latch around the flop.

## Fix

The three clears of the lock detector are now one active-low signal (reset and not lost and not missed). The missed-window flop is clocked by the rising edge of missed with its data tied high, and cleared by reset or by the sequencer's one-cycle clear, so missed is now taken on its rising edge. The logic synthesises with no error or warning from the frontend, and the logic bench and the reset test give the same results as before (0 failures in 14 cases, 0 unknown outputs).
