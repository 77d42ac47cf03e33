# Run time of the benches that dominate CI

CI's time goes mostly to the loop bench (six runs), the model bench (three corners, and three more for
the band-bit fault) and mux_delay. These figures come from `signoff sim signoff/sulma.toml BENCH
--corner tt` on a shared machine. Each ngspice log now ends with the run's own CPU time. The CPU time of
one deck moves by up to about 25% with the machine's load (the same search deck read 95 to 118 s, the
same free-ring deck 128 to 170 s), so only large differences are worth reading.

| bench at tt | CPU before | CPU after | wall before | wall after |
|---|---|---|---|---|
| loop, 250 MHz | 15.2 min | 10.9 min | 9.3 min | 6.8 min |
| loop, 187.5 MHz | 13.4 min | 10.8 min | 7.6 min | 6.1 min |
| model | 4.3 min | 3.2 and 3.8 min in two runs | 4.3 min | 2.6 min |
| mux_delay | 1.8 min | 1.3 min | 1.9 min | 1.4 min |

## Loop bench

At 250 MHz after the change, in CPU seconds: band search 19, tuning tables 40, pump 9, PFD and pump 18
(250 MHz only), the two held search runs 95 each, the settling run 122 and the transistor run 253. The
transistor run at 250 MHz spends about 40% of its transient on the ten cycles after the phase step,
which serve the model_agreement row. Each core run starts with ngspice's transient operating point over
120 ns, which costs about 21 s (31 s for that step and the deck's set-up, 20 s with 60 ns), so halving
it would save about 40 s a bench. We have not tried it at ss and ff, where the bias settles more slowly.

The transistor run compares ten cycles (sixteen before) and the settling run 36 (48 before), see
doc/notes/loop-ten-cycles.md. With these settings the bench took 11.2 CPU-minutes (6.9 minutes of wall
time) at ss and 250 MHz, 11.3 (6.2) at ss and 187.5 MHz and 14.4 (9.8) at ff and 250 MHz. ss and ff were
not run before the change.

## Model bench

The free ring over every band and control voltage takes about two thirds of the bench. Shorter segments
moved the lock time across its limit (doc/notes/model-lock-time-code-step.md), so the ring is unchanged
and now runs beside the other block decks, which takes the bench's wall time from 4.3 to 2.6 minutes.
The PFD and pump deck no longer runs the two 50 ps offsets that no parameter used, which shortens its
transient by a quarter. Its CPU time is otherwise that of the same decks, and every figure is the same.

## mux_delay

The free ring that finds the bands in use ran six transients of 4.5 ns at tt. The search at 0.3 V now
stops at 3.2 ns, and the search at 0.9 V starts four bands under the highest band found at 0.3 V and
stops at 3.5 ns, so at tt it runs two bands instead of three. The figures at tt and at tt and -40 C are
the same as before.

## The whole of CI

`.ci/run` on a clean clone of ddb6816 with an empty HOME printed a wall time of 32.4 minutes and 190.2
CPU-minutes summed over its simulations on 8 cores. The spec check took 27.2 minutes and the faults 4.7.
For its first eight minutes the machine also ran ten samples of the offset bench, five at a time, so both
figures may read a little high. From the ngspice logs of that run, the six loop runs took 57 CPU-minutes
(the two at ff stopped early), the injection offset's 30 samples 30, the modes bench 11 and the model
bench 11, and from the run folders' file times the charge bench and the tuning bench took about 6 minutes
a corner each. The CPU stays above the aim of 180 minutes (pending ci_time).

A second clean-clone run, of 4af021b, with nothing else on the machine, printed 45.6 minutes and 290.0
CPU-minutes. Its figures are the same as the first run's but for the offset bench, whose fine runs moved,
and it adds two logic faults of a few seconds each. Every deck took about 1.5 times the CPU of the first
run (the six loop runs 93.5 against 57 CPU-minutes, the charge bench 9.5 against 6 minutes a corner,
pump_match 4.1 against 2.6), so the machine's own speed moved both figures by about half between the runs.

## Loop bench against its time

The loop bench is to take under 10 minutes of wall time and at most 9 CPU-minutes a run. These runs of
`signoff sim signoff/sulma.toml loop --corner CORNER --at fref=FREF` shared the machine with other
simulations (a load of 4 to 8 on 8 cores), under which the same deck took up to 20% more CPU from one run to the next. The
table gives each deck's own CPU time from its log, in seconds, and the wall and user time of the whole
bench from bash's `time`.

| tt, 250 MHz | band | table | pump | PFD | search a | search b | settling | transistor | wall | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| before (build/signoff/before_tt250) | 27.5 | 56.5 | 10.9 | 30.4 | 171.6 | 171.2 | 230.2 | 483.6 | 12.5 min | 19.7 min |
| period step, ten comparisons after it (build/signoff/step_tt250) | 26.8 | 49.5 | 11.5 | 27.5 | 142.8 | 140.7 | 198.8 | 369.4 | 10.0 min | 16.1 min |
| eight comparisons after it (build/signoff/final_tt250) | 25.0 | 47.6 | 10.7 | 25.0 | 127.6 | 126.8 | 170.6 | 321.3 | 8.7 min | 14.3 min |

With this change the other runs took:

| run | band | table | pump | PFD | search a | search b | settling | transistor | wall | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 250 MHz (build/signoff/final_ss250) | 21.8 | 37.7 | 8.9 | 22.1 | 109.0 | 106.0 | 150.0 | 252.3 | 7.0 min | 11.8 min |
| tt, 187.5 MHz (build/signoff/final_tt187) | 23.9 | 45.1 | 9.7 | | 146.3 | 148.5 | 214.2 | 254.6 | 7.9 min | 14.1 min |
| ss, 187.5 MHz (build/signoff/final_ss187) | 20.2 | 35.1 | 8.2 | | 109.5 | 110.2 | 207.6 | 220.8 | 6.5 min | 11.9 min |

At ff and 250 MHz (build/signoff/final_ff250) the second search run stopped at its operating point, as
before, after 4.0 minutes.

The search and settling decks of the three tt runs at 250 MHz are the same files, so their spread is
the machine's load. The transistor run now stops two comparisons after the period step sooner, which is
about 8% of its transient. Nothing else was cut, because every other candidate we tried moved a figure
or stopped the run. The first attempt was a whole bench run at tt and 250 MHz, whose folder a later run
overwrote, and the others ran single decks of build/signoff/before_tt250 in the folders named:

| attempt | result |
|---|---|
| transient operating point of 60 ns instead of 120 ns | the bias check passed (0.26 mV), but vctrl was still 40 mV under the preset at the restart (0.607 against 0.647 V in search_a at tt), which moved the held errors by 16 to 21 ps, because vctrl settles on the preset through 10 kOhm into 2 pF |
| settling run with a 10 ps time step limit (build/exp/settle10p) | stopped at 35 ns with a time step too small in the reference edge gate's HBT, as the settling run of the bench run above did |
| settling run with an 8 ps limit (build/exp/settle8p) | ran in 132 s against 230 s, but its first error moved from 58.15 to 54.25 ps and its settled error from 0.42 to 0.27 ps |
| search run's operating point with a 100 ps step (build/exp/op100p) | the operating point failed (NaN in the bias cell) |

So on this machine under this load every run met the wall-time aim (6.5 to 8.7 minutes) and none the
CPU aim (11.8 to 14.3 CPU-minutes against 9). On the quieter machine of the figures above, where the
same bench took 10.9 CPU-minutes, we estimate the cut at about 20 s, which leaves about 10.6. At
187.5 MHz there is no step and nothing was cut. The remaining candidates are the settling run's 36
cycles, which at tt settle within 0.5 ps by the 28th, and a shorter operating point with vctrl brought
onto the preset at once, for example through the preset DAC's own output once it is wired in.

## Block benches

The block benches were run before and after each change with `signoff sim signoff/sulma.toml BENCH
--corner C -j 1`, at tt and at the corner where their rows bind, two at a time beside other simulations
on the shared machine. The runs before used a copy of commit 98f6ab1 with the same netlists. CPU is the
user time of the whole command and wall its elapsed time, both in minutes. Each run is one ngspice, so the
two differ only where the machine was full.

| bench | corner | CPU before | CPU after | wall before | wall after |
|---|---|---|---|---|---|
| select_window | tt | 9.3 | 3.4 | 9.4 | 3.5 |
| select_window | ss | 7.9 | 2.8 | 8.0 | 2.8 |
| tuning | tt | 4.2 | 1.5 | 5.1 | 1.5 |
| tuning | ss | 4.4 | 1.7 | 4.5 | 1.7 |
| power | tt | 3.4 | 2.0 | 3.4 | 2.0 |
| mux_delay, 25 and -40 C | tt | 3.4 | 2.1 | 3.4 | 2.1 |
| mux_delay, 25 and -40 C | ss | 3.1 | 1.6 | 3.1 | 1.6 |
| div2_range | tt | 1.3 | 1.0 | 1.3 | 1.0 |
| div2_range | ss | 1.2 | 0.7 | 1.2 | 0.7 |
| v2i_settle | tt | 1.3 | 0.7 | 1.3 | 0.7 |
| v2i_settle | ss | 1.5 | 0.7 | 1.5 | 0.7 |
| pfd_charge | tt | 13.3 | 7.5 | 13.3 | 7.4 |
| pfd_charge | ff | 12.5 | 7.9 | 13.0 | 7.9 |
| pump_match | tt | 4.3 | unchanged | 4.3 | unchanged |
| pump_match | ss | 3.9 | unchanged | 3.9 | unchanged |
| pfd_reset | tt | 2.4 | unchanged | 2.4 | unchanged |
| pfd_reset | ss | 2.6 | unchanged | 2.6 | unchanged |
| mux_mismatch, samples 1 to 3 | tt | 3.7 | unchanged | 3.7 | unchanged |

At tt the nine block benches took 43.0 CPU-minutes before and 24.8 after. With the same saving at ss and
ff they take about 75 CPU-minutes over the three corners in place of about 130, and the offset bench's 30
samples add about 37. That is still well above the aim of 45 for all of them together. pfd_charge keeps
7.5 minutes a corner, since neither a coarser step nor fewer cycles left its figures in place (below),
and the offset bench is unchanged.

What changed:

- pfd_charge: the deck saves only the vectors that its figures read. It had kept every node of its ten
  pumps at every time point (over 300 MB by 10 ns). Every figure is the same to the printed digit at tt
  and ff.
- select_window: the KLU solver and a 10 ps step limit in place of 5 ps. Every figure stays within
  0.6 ps at tt (sel_after_ref_4g_ps 81.88 against 82.47 ps) and within 0.35 ps at ss. Before, the two
  operating points took about 160 of the 560 s at tt. The direct solution and gmin stepping fail there
  and the transient operating point succeeds. Skipping the two (`optran 0 0 1`) cut an operating point
  from 79 to 44 s with the old solver, but by only about 2 s with KLU, which alone took it to 37 s, so
  that was left out.
- tuning: KLU, no runs at 0.6 V (no row reads them), and every run after the first stops 0.5 ns plus 16
  periods of the last 0.3 V frequency after the start. Every figure is the same to the printed digit at
  tt and ss. The bench has since gone back to the default solver,
  because KLU's operating point failed at ff, 125 C and high supplies (doc/notes/power-down-tails.md).
- power: KLU. Every figure is the same to the printed digit.
- mux_delay: KLU, and the delay transient at 0.6 V only, since no row reads the delays at 0.3 and
  0.9 V. The rows' figures and the delays at 0.6 V are the same to the printed digit at tt and ss, at
  25 C and at -40 C. It went back to the default solver when v2i's M59 became 4.85 um, because KLU's
  operating point at ss and -40 C then stopped in the bias cell's Q1 (doc/notes/v2i-band-7-top-at-ss.md).
- div2_range: the sweep starts at 2 GHz instead of 1 GHz, which alone took a third of the run. The
  printed div2_fmin_ok_ghz is now 2 (the lowest tried), and every other figure is unchanged.
- v2i_settle: KLU and a 100 ps step limit in place of 50 ps. Every figure moves by under 0.02 ns
  (step_ns 4.0836 against 4.0801 ns at tt, 7.8053 against 7.8057 ns at ss).

The changed benches also ran once at ff after the change, and every row held there: select_window
(window lead 103.7 / 154.6 ps, backstop 162.6 / 153.6 ps, 2.9 minutes), tuning (2.80 to 7.69 GHz,
overlap 9.23%, 1.0 minute), mux_delay (emitter drop 0.272 V, 2.3 minutes), div2_range (8 GHz, 0.9
minutes) and v2i_settle (step 2.62 ns, 0.6 minutes). The corner crossings (`make crossings`) were not run
with KLU.

## What was tried on the block benches and dropped

- pfd_charge with a 10 ps step limit and without the +2 and -2 ps cycles (no row reads them) took 4.6
  instead of 13.3 minutes at tt, but the net charge at zero offset moved from -19.68 to -19.06 ps and the
  gains at 5 and 10 ps by up to 17%. With the 5 ps limit and without those two cycles (8.1 minutes) the
  net charge at zero stayed within 0.002 ps, but gain_low went from 0.785 to 0.859 and gain_high from
  1.202 to 1.140. Each gain is taken against a straight line between the two zero cycles, drawn by cycle
  number, and at code 32 and 0.6 V the zero drifts by -2.85 ps of Icp over the run. Taking two cycles out
  moves that line under the 5 ps cycles by about half a picosecond, a tenth of their charge. The figures
  at 5 ps therefore depend on where each offset sits in the run, which is worth knowing before the pair
  is judged on them. Both were dropped. KLU made its first 10 ns slower.
- Saving only the vectors that the figures read gave no gain that stood out from the machine's spread
  in pump_match (3.8 and 4.4 minutes at tt and ss against 4.3 and 3.9 before), select_window, pfd_reset,
  power and mux_delay (the last three ran 13 to 24% slower with it), whose circuits are far smaller than
  pfd_charge's, so only pfd_charge has it.
- pump_match with a 20 ps step limit in place of 10 ps took 2.7 instead of 4.3 minutes at tt, but the net
  charge of the equal 500 ps pulses moved by about one point of a pulse (+1.67 to +0.67% at 0.3 V). With
  KLU the transient stopped at 490 ns with too small a time step in the bias cell's Q1. It is unchanged.
- pfd_reset with a 4 ps and a 2 ps step limit stopped at tt with too small a time step on the bias cell's
  supply (at 33.0 and 17.0 ns), so it keeps 1 ps. KLU gave the same figures at tt, ss and ff and saved
  10% at tt and 3% at ss, which was not worth the risk, since KLU stopped pump_match on the same pump
  and bias cells. It is unchanged.
- div2_range with KLU took as long as without it.
- The offset bench spends about 3 s of each deck on start-up and the operating point and the rest on
  the transient. Sample 2 took 20.0 s for the rough deck and 15.1 to 18.2 s for each fine deck, and
  samples 1 to 3 averaged 73.6 s (sample 1 ran one more deck). KLU made a fine deck 4% faster (14.7
  against 15.3 s), and the step limit can't go up (note 'mux_mismatch: the injection offset in sign-off'), so
  the bench is unchanged at about 1.2 CPU-minutes a sample, against the aim of 0.6.

## CI's clean-clone run of a307c1a

With the block benches cut, the loop bench's step shortened, the band-bits fault on v2i_gain, and the
model bench and the new bench line_lap measuring the line's carry, `.ci/run` on a clean clone of a307c1a
printed 31.1 minutes of wall time and 217.6 CPU-minutes, with nothing else running on the machine. The
six loop runs took 71.5 CPU-minutes by their ngspice logs, the offset bench's 30 samples 27.4, the model
bench 22.5 (about 2 minutes a corner of it for the preset DAC and v2i decks and 0.8 for the carry), the
modes bench 15.5, and, by their run folders' file times, the charge bench 22.8 and pump_match 11.2. The
README's table 'Run time of CI' gives every bench at every corner. The faults took 69 s. The CPU stays
above the aim of 180 minutes (pending ci_time), and the loop runs above their aim of 9 CPU-minutes
(pending loop_run_time).
