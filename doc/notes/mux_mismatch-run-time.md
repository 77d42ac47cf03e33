# mux_mismatch: run time and the bias cell's time step

## What failed

The first version of the mux_mismatch testbench drove the ring input with a continuous 4 GHz clock and
limited the time step to 1 ps. One control voltage with a warm-up and four comparisons (21 ns) took
5 min 55 s at tt on one core, so one sample with three control voltages would have taken about 18 min,
against about 3 min that 30 samples at three corners allow in CI.

With the ring input toggling only around each comparison and the step limit raised to 10 ps, the
transient stopped at 7.64 ns at tt (nominal models) with a time step too small in the bias cell (Q1 of
the bias core), just after the gates' clear rose.

## Cause

The deck holds about 2800 equations (the pump, the v2i and the PFD are PSP devices, the rest VBIC with
self-heating), and the device load takes three quarters of the CPU time, so the run time follows the
number of time points. A continuous ring input and a 1 ps limit give about 300 points a nanosecond.

The stop in the bias cell is the same kind as the one of the loop bench at ff (loop-corners.md). It was
not reproduced with a 5 ps limit.

## Fix

The ring input now toggles from four ring periods ahead of each natural edge to two periods after it,
and the step limit is 5 ps. One control voltage then takes about 75 s at tt. Against the continuous ring
with a 1 ps limit, the same comparisons (skews of -12, 0 and 12 ps at vctrl = 0.6 V, tt, nominal models)
moved as follows.

| run | lock skew | mux difference | offset |
|---|---|---|---|
| continuous ring, 1 ps limit | 1.82 ps | 0.69 ps | 2.51 ps |
| ring bursts, 5 ps limit | 1.76 ps | 0.59 ps | 2.35 ps |

The 0.15 ps between them is the error that we accept for the shorter run.
