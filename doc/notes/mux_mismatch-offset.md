# mux_mismatch: injection offset over mismatch seeds

## What fails

The specification holds the injection offset within 7 ps in every seed of the mismatch bench. The
mux_mismatch testbench (schematic, the kit's mismatch models) misses it by far. The offsets reach tens of
picoseconds of either sign, and differ between the three control voltages of one seed.

| corner | seed | offset at 0.3 V | at 0.6 V | at 0.9 V | figure |
|---|---|---|---|---|---|
| tt | 1 | +7.62 ps | -14.57 ps | -8.59 ps | -14.57 ps |
| tt | 2 | +27.78 ps | +10.86 ps | +14.00 ps | +27.78 ps |
| tt | 3 | +33.51 ps | +17.94 ps | +23.50 ps | +33.51 ps |
| tt | 4 | +9.08 ps | -2.87 ps | +0.32 ps | +9.08 ps |
| tt | 5 | -20.60 ps | -36.10 ps | -32.63 ps | -36.10 ps |
| ss | 1 | +6.69 ps | -13.76 ps | -4.78 ps | -13.76 ps |
| ss | 2 | +29.64 ps | +13.75 ps | +18.14 ps | +29.64 ps |
| ff | 1 | +5.38 ps | -8.85 ps | -8.12 ps | -8.85 ps |
| ff | 2 | +20.44 ps | +8.44 ps | +9.33 ps | +20.44 ps |

The offset is the skew at the mux data inputs (reference less natural edge) at which the pump's net charge
over a reference period is zero, plus the mux's reference-to-output delay less its ring-to-output delay.
A positive offset puts the injected edge late. These runs were made by hand with the header that signoff
gives a sample (the kit's mismatch sections and `.option seed`). Signoff's own run of samples 1 and 2 at
tt gave the same figures as seeds 1 and 2 here (-14.575 and +27.779 ps).

## Cause

Almost all of the offset is the lock skew, where the pump's net charge balances. The mux's own delay
difference stays within 2.7 ps of zero. Each comparison leaves a tail of up current after the PFD's pulses, about 30 uA decaying over a few hundred picoseconds. Without mismatch it is worth
1.6, 2.1 and 2.6 fC at 0.3, 0.6 and 0.9 V (tt), and 1.3 to 3.1 fC in the fine runs of tt seeds 1 and 2.
The loop must cancel it with a wider dn pulse, and the charge per picosecond of skew is only 0.12 to
0.34 fC/ps, so every femtocoulomb of tail moves the lock point by 3 to 8 ps. This is the effect that leaves
pump_pulses and pump_wide_dn open, seen here through the mismatch.

Without mismatch (tt, nominal models) the offset is +17.4, +2.5 and +7.0 ps at 0.3, 0.6 and 0.9 V, so
the systematic part alone misses 7 ps at the ends of the control range.

The mux's delay difference lies between -2.7 and +2.5 ps in these runs. It follows the lock skew more than
the seed, because the reference path is about 1.5 ps slower when the deselected ring edge comes first.
Which block's mismatch spreads the lock skew is not known yet.

One sample with mismatch in the HBTs and passives only, and one with mismatch in the MOS devices only
(tt, seed 5 of each setup, which draws other values than the full seed 5), moved the offset from nominal by
+2.1 ps and by +2.6 to +6.7 ps. Two samples cannot share the spread out between the blocks.

The charge per picosecond of skew near lock (0.25 fC/ps at 0.6 V, tt, nominal) is about twice what the
PFD's gain and the pump's code law give for code 55 (0.98 times 125 uA). The loop's gain near lock is
higher than its calibration assumes by the same factor.

## Next steps

The pump's post-pulse charge must come down before even the systematic offset can meet 7 ps. The spread
over seeds then needs a split by block, for example the same comparisons with each block's devices taken
out of the mismatch in turn, over more seeds than the two above. The testbench itself needs no change for
either.
