# Restart edge unpaired at the PFD

## What failed

This was found by working the restart sequence through by hand, before the first loop run. On a restart the line is held open, the reference gate is released while the reference is low, and the next reference edge starts the ring. The reference edge gate is always enabled, so it also sets on this restarting edge, while the ring gate has no natural edge to pair with it. The tri-state PFD would raise up and keep it until the natural edge one reference period later, and from there on every reference edge would come one pairing late, with up high for almost a whole reference period in every cycle.

## Cause

The counter state at the restarting edge is the state at every later injection, because the count period is the reference period. The edge-gate clear can't mask the restarting edge without also masking every injection.

## Fix

The PFD has a clear input that holds its reset loop on. The sequence keeps it asserted until half a reference period after the restarting edge, together with the pump's hold, so the first pairing is the natural edge with the next reference edge.
