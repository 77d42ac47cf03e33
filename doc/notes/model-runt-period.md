# Runt assertions on a free ring

## What failed

The first runt assertion compared every high and low time with 40% of the nominal period, 1 / (16 fref). With a 120 MHz reference the calibration counts the ring at up to 3.5 GHz, and the assertion fired on every cycle (11240 times) though no pulse had been cut. Once that was changed to the ring's own period, one assertion still fired on a reset: the preset moved from 31 to 16 and the new, longer period was used to judge a low time of the old one.

## Cause

A runt is a pulse that the mux or the select cuts short. The free ring can legitimately run far from 16 fref during calibration, and the period that a pulse must be judged against is that of the cycle it belongs to, not of the moment of the check.

## Fix

The line keeps the period it computed for each cycle and judges both times of that cycle against 40% of it. No runt fires in the logic bench or in the lock runs at tt.
