# cal_fail never raised

## What failed

In the first logic bench run the three cases that cannot calibrate (band 7 slow at preset 31 with the ring 30% slow, a 340 MHz reference, a 120 MHz reference) all ended with cal_fail low. Lock stayed low as it should.

## Cause

The sequencer reached its failed state from each of its three branches (band 0 fast at preset 0, band 7 slow at preset 31, a preset search slow at 31), but only the state changed. cal_fail was a register of its own and nothing set it.

## Fix

Every branch into the failed state now sets cal_fail with it, and a restart clears both. The three cases raise cal_fail within 15 us and keep lock low for the 10 us that follow.
