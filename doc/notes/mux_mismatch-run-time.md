# mux_mismatch: run time and the bias cell's time step

## What failed

The first version of the mux_mismatch testbench drove the ring input with a continuous 4 GHz clock,
compared the edges once every 4 ns and limited the time step to 1 ps. One control voltage with a warm-up
and four comparisons (21 ns) took 5 min 55 s at tt on one core, so a sample with three control voltages
would have taken about 18 min, against about 3 min that 30 samples at three corners allow in CI.

With the ring input toggling only around each comparison and the step limit raised to 10 ps, the
transient stopped at 7.64 ns at tt (nominal models) with a time step too small in the bias cell (Q1 of
the bias core), just after the gates' clear rose.

## Cause

The deck holds about 2800 equations (the pump, the v2i and the PFD are PSP devices, the rest VBIC with
self-heating), and the device load takes three quarters of the CPU time, so the run time follows the
number of time points. With the ring input quiet between comparisons, about 80% of the steps sit at the
step limit.

The stop in the bias cell is the same kind as the one of the loop bench at ff (loop-corners.md). It was
not seen with a 5 ps limit. A 10 ps limit also moved the mux delays by up to 0.6 ps.

## Fix

The ring input now toggles from four ring periods ahead of each natural edge to one period after it, the
step limit is 5 ps, and the comparisons come every 2.5 ns. The charge of each comparison is taken over
those 2.5 ns, and the pump's idle current just before the window makes up the rest of the 4 ns reference
period. A rough run at -16 and +16 ps finds the zero of the net charge, and one run for each control
voltage repeats the comparison 4 ps either side of it after a warm-up comparison there. One run of four
comparisons from -21 to +21 ps was tried first, but the charge at a given skew moved by up to 0.19 fC
(about 0.8 ps at 0.9 V) with the skews around it, because a large net charge disturbs the pump for the
next comparison. The fine run keeps the pump's pulses close to those of lock. Every run starts with a
warm-up comparison, because the first comparison after the PFD's clear gave almost no net charge
(under 0.1 fC at -16 ps of skew). A sample now takes 3.4 to 4.7 min at tt and 4.7 to 5.0 min at ss and ff
on the shared machine, still over the 3 min aim.

Each step was checked against the slower bench on the same comparisons.

| bench | case | lock skew | mux difference | offset |
|---|---|---|---|---|
| continuous ring, 1 ps limit, 4 ns | tt nominal, 0.6 V, skews -12, 0, 12 ps | 1.82 ps | 0.69 ps | 2.51 ps |
| ring bursts, 5 ps limit, 4 ns | same | 1.76 ps | 0.59 ps | 2.35 ps |
| ring bursts, 4 ns, rough and fine runs | tt seed 3, 0.3 / 0.6 / 0.9 V | 31.76 / 16.65 / 22.55 ps | | 33.80 / 17.55 / 23.12 ps |
| ring bursts, 2.5 ns, rough and fine runs | same | 31.50 / 17.05 / 22.91 ps | | 33.51 / 17.94 / 23.50 ps |

The shorter bench moves the offset by up to 0.4 ps, which we accept for the run time.
