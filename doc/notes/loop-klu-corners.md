# Loop bench: KLU stops the search runs at ss and ff and 187.5 MHz

## What failed

The loop decks moved to the KLU solver, which halved the run time at tt with the same errors to within
0.05 ps. In CI's run of commit 5f94e2d, the held search runs at ss and at ff, both at 187.5 MHz, then
stopped at exactly 25.0 ns with a time step of 6.25e-24 s. ngspice named the reference converter's Q3 at
ss and the select's QOB2 at ff. At 187.5 MHz the PFD's release falls at 25.0 ns (the restart at 6.33 ns
plus three and a half periods), so the stop sits on that breakpoint.

A copy of the ss deck with only `klu` taken out of its options ran to its end (36.2 ns) and compared its
laps at +24.5, -35.5 and -15.8 ps.

## Cause

The release ramp of `pfd_rst` started exactly on the reference's falling edge. The reference's PULSE
source puts that corner at 1 ns + 4 x 5.33333 ns + 50 ps + 2.61667 ns = 24.99999 ns, and the PWL of the
release at 25.0 ns, as both are written with six digits. Two breakpoints 10 fs apart force a step of that
size onto the latches that are switching there. The default solver got through it, and KLU did not at ss
and ff. At 250 MHz the two numbers round to the same value.

## Fix

The release ramp now starts 100 ps after the reference's falling edge starts (50 ps after it ends), so no
two breakpoints of the deck lie closer than 40 ps. The figures still count from the release instant
half a period after the reference edge. The same ss deck with KLU and the shifted ramp ran to its end in
about 5 minutes on one thread. A test of `sequence()` checks the distance to every corner of the
reference pulse.
