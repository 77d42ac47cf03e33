# Release steps stepped by rephase_go in simulation

## What failed

In the first logic bench run of the re-phase on a running ring, at ff and 187.5 MHz with the reference placed just before the TSPC's sample (case `alignment_boundary_before_187p5`), park fell at a rising reference edge instead of the next falling one, and the loop was released two reference periods after the parked lap instead of three and a half. The laps after the park were still missing their windows when the release came, so the first miss after it put the ring in holdover. The logic went through the preset search again and locked 15.0 us after reset instead of 9.8 us.

## Cause

The sequencer set rephase_go low by default at every control edge and high again in TRACK. Both are non-blocking assignments to one flop, and Icarus carries them out one after the other in the same time step. The release flops are cleared asynchronously by rephase_go, so each control edge in TRACK gave them a falling edge of go followed at once by a rising one, and the flops took it as a clock edge with go high. Every control edge therefore stepped the release one step further. A flop does not do this in hardware, but the model and the bench ran a re-phase that the design does not have. The earlier release chain was built the same way and was stepped the same way in the bench.

## Fix

rephase_go is now assigned only where TRACK is entered (high) and where it is left (low: power-down, restart, holdover, forced holdover), so it holds its value in between. With the fix the same case releases the loop at the sixth falling edge, counts three misses (the parked backstop and two windows after it) and locks 9.80 us after reset with no holdover. The logic bench runs are in `build/logic_run1` (before) and `build/logic_run2` (after), with `tests/logic/run_logic.sh` on the three parameter files.
