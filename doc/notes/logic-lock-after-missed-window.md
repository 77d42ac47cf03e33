# Lock held after a missed window

## What failed

With one reference edge left out after lock at 250 MHz, holdover rose within a reference period, but lock was still high when the bench looked. The relock check then passed at once on the stale flag.

## Cause

The missed window sets its hold flop asynchronously, and mask, hold, pre_en and holdover follow it at once. The lock detector saw the missed window only through the two-flop synchroniser into the control domain, so lock fell two to three control cycles later, and not at all while the control clock was stopped.

## Fix

The missed-window flop now clears the lock detector asynchronously, as the loss-of-reference flag already did. Lock falls with holdover, and the bench then sees the full re-phase and a fresh lock 4.4 us later.
