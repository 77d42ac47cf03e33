# First injection after the park cut by the line's slip

## What failed

The model gives the first lap after a parked injection a slip, `park_slip`, which the parameter files do not carry yet, so the logic bench runs with none. Run by hand with the slips that the line's own bench measured after a park of 1.3 ns (the park_slip_mid rows in CI's clean-clone run of a307c1a), the same bench fails as follows.

| parameters | slip | failures in 28 cases | runt assertions | low time cut to |
|---|---|---|---|---|
| tt | 42.9 ps | 16 | 29 | 91.3 ps of 249.4 ps (36.6%) |
| ss | 21.3 ps | 0 | 0 | |
| ff | 72.9 ps | 17 | 31 | 69.4 to 80.9 ps |

Every failure is a runt on the injection after a parked one at 250 MHz, in every case that re-phases there. The counts leave out the runt that the case runt_assertion expects. The runs were `vvp` of the logic bench with `+park_slip=4.288e-11`, `2.133e-11` and `7.291e-11` on the tt, ss and ff files, logs in `build/logic_slip`.

## Cause

The parked lap ends on the reference, and the lap after it runs slow by the slip while the reference comes on time. The next reference edge then lands the slip ahead of the natural edge, and the injection cuts the low time before it by as much. The pump is held on the preset through these laps, so nothing corrects it. The slip comes from the line's nodes, which settle to their full swing during the park (note 'Delay line: the first lap after a park runs slow').

## Fix

None in the logic. With a slip of 0.09 of a period, which meets the line's 0.1 T row, the bench's case `park_slip_within_row` passes at every corner. The line must meet its park_slip rows, and the model bench should measure the slip into the parameter files, so that the logic bench runs on it.
