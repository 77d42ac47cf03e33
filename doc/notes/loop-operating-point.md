# Operating point of the whole core

## What failed

The first loop decks stopped before the transient began. ngspice's Newton iteration, gmin stepping and source stepping all failed on the operating point of the whole core, and its transient fallback with the default 100 ns step gave up with "timestep too small" in the bias cell. Adding KLU and node sets on vbn and vctrl helped once and failed again after the next netlist change. The ring with its v2i and bias alone, and the core without either the select or the edge gates, converged.

## Cause

The core holds many CML latches that sit static at the operating point (the select's flops, the edge gates, the dividers), each bistable, and a self-biased bias cell with a zero-current state. gmin and source stepping walk through regions where these have several solutions, and the default fallback takes steps far longer than the bias cell's time constants.

## Fix

The loop deck runs ngspice's transient operating point with a 5 ns supply ramp, 50 ps steps and 80 ns to settle (`optran 1 1 1 50p 80n 5n`). It converges at tt in about a minute of CPU time. The bias cell's start-up is the slowest part, about 20 ns after the supplies, so a full power-up in the recorded transient would cost more than the fallback does.
