# Modes: re-phases on a running ring cut the next low time

## Design of the bench

The modes bench now follows the logic's re-phase on a running ring. Each corner runs twice, at 250 MHz with the lowest preset code at which the free ring is fast and at 187.5 MHz one code above it, so both ends of the preset search's step are seen. Each run closes the line, re-phases, injects, loses the reference for two edges, re-phases after its return, goes to forced holdover and back, powers down and comes back, re-phases once more with the reference stopping after the alignment's sample, and powers down from holdover. The reference moves by a different share of four ring periods before each of the three later re-phases, so every run aligns at four phases of the span, and the two power-down writes of each run sit at different phases of the output. The pump stays held, so the output's timing comes from the line, the select, the counter and the controls alone.

## Failure

At tt with the line of this release (`signoff sim signoff/sulma.toml modes --corner tt`, build/signoff/modes_tt), the shortest low time is 36.7% of the period at 250 MHz and 28.7% at 187.5 MHz. Every parked injection only stretches its low time, and the parked lap with the reference stopped ends on the select's parked backstop after 1.96 ns with the output running on. The cuts come one reference period later: the first lap after a park runs 43 ps slow at tt (park_slip_mid), so the next natural edge arrives late and the next injection cuts the low time before it.

## Cause and fix

The cause is the line's memory of how long a node sat at its level, the same as the injection's carry. The stages with hysteresis slipped under 1 ps after a 1.3 ns park, but they were taken out again ('Delay line: the hysteresis stage, put into the cells and taken out again'). With them in the cells the bench found a second failure: the free-ring tables followed the previous setting, so the preset put the core's ring about 4% fast and every window closed on its backstop (build/signoff/modes2_tt). min_pulse stays pending until the park slip is under 0.1 T.
