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
The note 'mux_mismatch: which block spreads the injection offset' finds that the two converters spread
the lock skew.

One sample with mismatch in the HBTs and passives only, and one with mismatch in the MOS devices only
(tt, seed 5 of each setup, which draws other values than the full seed 5), moved the offset from nominal by
+2.1 ps and by +2.6 to +6.7 ps. Two samples cannot share the spread out between the blocks.

The charge per picosecond of skew near lock (0.25 fC/ps at 0.6 V, tt, nominal) is about twice what the
PFD's gain and the pump's code law give for code 55 (0.98 times 125 uA). The loop's gain near lock is
higher than its calibration assumes by the same factor.

## Over signoff's 30 samples on the present cells

The tables above were made before the mux's new tail, the edge gates at about 70% of their current and the
bias cell's return to its release. On the present cells the testbench runs in sign-off (note 'mux_mismatch:
the injection offset in sign-off'). Its 30 samples at each corner gave:

| corner | samples with a figure | worst | mean | sigma | within 7 ps |
|---|---|---|---|---|---|
| tt | 30 | +36.77 ps (sample 26) | +9.03 ps | 22.27 ps | 1 |
| ss | 29 of 30 | +53.25 ps (sample 1) | +15.02 ps | 27.06 ps | 1 |
| ss, with sample 12 run again | 30 | -74.82 ps (sample 12) | +12.03 ps | 31.25 ps | 1 |
| ff | 30 | -33.76 ps (sample 12) | +5.50 ps | 17.46 ps | 2 |

| corner | vctrl | lock skew, mean and sigma | mux difference, mean and sigma | offset, mean and sigma |
|---|---|---|---|---|
| tt | 0.3 V | +12.07, 14.71 ps | +1.92, 1.57 ps | +13.99, 16.16 ps |
| tt | 0.6 V | -1.61, 13.97 ps | +0.47, 1.62 ps | -1.14, 15.46 ps |
| tt | 0.9 V | +2.66, 14.07 ps | +0.69, 1.13 ps | +3.34, 15.08 ps |
| ss | 0.3 V | +15.76, 19.27 ps | +2.97, 2.57 ps | +18.74, 21.74 ps |
| ss | 0.6 V | +4.82, 19.39 ps | +1.05, 2.48 ps | +5.87, 21.73 ps |
| ss | 0.9 V | +10.38, 18.87 ps | +1.14, 1.60 ps | +11.52, 20.31 ps |
| ff | 0.3 V | +7.61, 12.38 ps | +1.24, 1.23 ps | +8.85, 13.49 ps |
| ff | 0.6 V | -1.46, 11.67 ps | +0.31, 1.10 ps | -1.15, 12.67 ps |
| ff | 0.9 V | +0.48, 11.37 ps | +0.29, 0.82 ps | +0.77, 12.07 ps |

The figures come from `signoff sim signoff/sulma.toml mux_mismatch --corner CORNER` (30 samples, two at a
time). The tt and ss runs used the testbench before its last correction (no second fine pair where the
skew limit would put it on the first), which matters only for a sample whose lock lies past the limit; the
ff run used the corrected one. In ss sample 12 the lock at 0.6 V lies past -55 ps, the earliest skew the
testbench places, and that run stopped. The corrected testbench, run by hand on signoff's header and
netlist for that sample, extrapolates the lock to -61.9 ps,
which is about where the window and the select open (62.5 ps ahead of the natural edge), so the loop could
hardly hold that sample at 0.6 V; its figure of -74.8 ps is a rough one.

The lock skew sets the spread and the mean, as before. The mux's delay difference spreads by 1.1 to 2.6 ps.
The systematic part is largest at 0.3 V (+14 ps at tt, +19 ps at ss, mean over the samples), where the
pump's tail of up charge is largest against the smallest charge per picosecond of skew (0.13 to 0.17 fC/ps
at tt).

## Next steps

The converters' delay mismatch must come down before the spread can fit in 7 ps, and the pump's post-pulse
charge before the systematic part can. The testbench needs no change for either, and `make offset-split`
repeats the split by block on new cells.
