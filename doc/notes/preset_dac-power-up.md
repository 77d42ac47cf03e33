# Preset DAC: slow start from a supply ramp

## Failure

With the DAC wired into the core, the power bench's ring stopped at tt: vctrl sat at 0.097 V after the 100 ns transient operating point, 25 ns into the run the DAC's core had only started (rp at 2.12 V against 1.80 V) and its output stage was still off. The DAC's own bench never showed it, because its `op` converges directly onto the running state. A run from a 5 ns supply ramp with discharged nodes (benches/preset_powerup.sp, code 17, into the pump's preset gate and 2 pF) took 580 ns at tt to bring vctrl within half a step of its final level.

## Cause

Three slow nodes follow each other. The kick M4 (0.45/2 um) starts the 1 uA core in about 150 ns. The sink reference nref then charges from ten units (about 0.45 uA) into the gates of M10 to M12, which at 1/8 um with M11 at m=53 come to several picofarads, so nref alone took 1.6 to 2.0 us in a run of the cell by itself. Last, the cascode gates start at vcc and fall only at the cascode bias current through C2.

## Fix and attempts

| attempt | change | power-up tt / ss / ff | power at ff |
|---|---|---|---|
| 1 | nref and cascode branches at four times their current, M10 to M12 at 0.5/2 um | 580 ns at tt (with the weak kick) | 108.9 uW, over the 100 uW row |
| 2 | as 1, with M4 at 1/1 um and M45 pulling the cascode gates low while start is high | 412 / 512 / 320 ns | 108.9 uW |
| 3, kept | branch currents as before, M10 to M12 at 0.5/2 um, M4 at 1/1 um, M45 | 436 / 521 / 313 ns | 95.4 uW |

The branch currents at twice (99.9 uW at ff) and M10 to M12 at 1/4 um (496.8 ns at ss) were tried on netlist copies and not kept. What is left is mostly the core's start and the follower's recovery after vg overshoots once the kick releases. The new row preset_powerup (at most 400 ns, the sequencer's settle time at 250 MHz) stays pending at tt and ss. The kept cell settles 61.7 / 69.7 / 49.6 ns after a code change (preset_settle, was 65.1 / 75.7 / 51.3 ns), and its other rows are unchanged.

The closed-loop and modes benches now run their transient operating point for 600 ns, which brings the DAC up at every corner, and check that vctrl moves less than 1 mV on the DAC before the pump is released. They run it at a 50 ps step. A 200 ps step cost about half of that in the power bench at tt (111 s against 200 s for the whole run), but stopped the loop bench's first held run at tt with a time step too small in the bias cell's Q3, and once the stages had cross pairs a 100 ps step stopped the power bench at tt the same way (20 ps and a 50 ns ramp did too); at 50 ps it ran (256 s, ring at 4.011 GHz).

Runs: build/signoff/dacpu_{tt,ss,ff} and dac_{tt,ss,ff} (`signoff sim` of preset_powerup and preset_dac), netlist copies in the same folders.
