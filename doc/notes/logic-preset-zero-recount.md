# Lock time over 10 us at 195 MHz

## What failed

At 195 MHz the model locked 10.65 us after reset, against the specification's 10 us, while 187.5 MHz locked in 9.67 us.

## Cause

The preset search is a successive approximation for the highest preset that is slow, and its result is the next code, counted again over 128 control cycles. When every trial is fast the approximation never tries preset 0, so the result count ran at 0, found it slow and then counted preset 1 again, another 132 control cycles (1.35 us).

## Fix

Preset 1 has been counted fast in the approximation by then, so a slow result at preset 0 now keeps preset 1 without a second count. The step of the pump code calibration starts from the preset just counted, whose count it needs. 195 MHz then locked in 9.28 us. With the later change of the band search (logic-pump-code-gain.md) none of the twelve reference frequencies run at tt ends in this branch. The band check now counts over 64 control cycles and serves as the first trial of the preset search, which saves 36 control cycles, and the longest lock among the twelve is 9.61 us (195 MHz).
