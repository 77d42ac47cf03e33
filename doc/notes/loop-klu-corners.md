# Loop bench: KLU stops the search runs at ss and ff and 187.5 MHz

## What failed

The loop decks moved to the KLU solver, which halved the run time at tt with the same errors to within
0.05 ps. In CI's run of commit 5f94e2d, the held search runs at ss and at ff, both at 187.5 MHz, then
stopped at exactly 25.0 ns with a time step of 6.25e-24 s. ngspice named the reference converter's Q3 at
ss and the select's QOB2 at ff. At 187.5 MHz the PFD's release falls at 25.0 ns (the restart at 6.33 ns
plus three and a half periods), so the stop sits on that breakpoint.

## What we know

A copy of the ss deck with only `klu` taken out of its options runs to its end (36.2 ns) and compares its
laps at +24.5, -35.5 and -15.8 ps. So the stop comes from the solver, not from the circuit. We have not
found why KLU fails on that breakpoint at the corners and not at tt, nor at 250 MHz.

## Open

Either the loop decks go back to the default solver, at about twice the run time of the loop bench, or
the cause on the breakpoint is found. Until then the ss and ff runs at 187.5 MHz have no figure, and the
closed-loop rows stay in `signoff/pending`.
