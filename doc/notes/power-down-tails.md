# Power-down left the analog core on

## What failed

The logic raises pd 4 cfg_clk cycles after MODE 0 opens the line, and its port table called pd "tails off", but mdll_core had no input for it and no cell below it had one. In MODE 0 the bias, the v2i, every CML tail, the converters and the output buffer kept running. The bench `power_down` (whole core in MODE 0's pin state, pd driving nothing) read 58172 uW at tt against the 300 uW that the documents now state, with the vcc current the same with pd high as after it fell (`signoff sim power_down` at tt on a7e6f16, the bench on the core before the fix).

## Cause

Power-down had been specified in the logic and the model only: the model's line stops on pd and restarts its bias settle when pd falls, while the transistors had no power-down at all. No bench compared the logic's outputs with the core's ports, and the modes bench checks the output's stop and the relock, not the supply power.

## Fix

mdll_core takes pd and hands it to four cells:

| cell | devices | what pd does |
|---|---|---|
| bias | M10, M11 (hv nmos 1/0.5 um), M12 (lv nmos 1/0.13 um), M13 (hv nmos 1/0.5 um) | holds Q2's base (na) and Q4's base (nb) low and stops the start-up kick, so the core, the unit and the 20 uA references stop; holds vbn at vss |
| v2i | M61 (hv nmos 1/0.5 um) | holds vtn at vss, while iv2i is already off |
| cmos2cml, cmos2cml_static | M9, M10 (inverter), C1 (0.15 pF) | the cascode bases, on vdd before, come from an inverter of pd, so the first stage's tail resistor carries no current |

vbn and vtn are clamped rather than left to fall, because the off tails' collectors sit 1.6 to 1.9 V above their emitters and a base on a high-impedance node would carry their leakage. Without M13 and M61 the bench's hand runs on the signoff decks read 304.9, 281.0 and 385.5 uW at tt, ss and ff, with the vcc current in power-down at 37 to 47 uA against 14 to 16 uA with them. The preset DAC stays on: it holds vctrl through the pump's preset switch, and its start after a supply ramp (436 ns at tt, preset_powerup) is longer than the logic's bias settle. When pd falls the bias cell restarts through its own kick, as after a supply ramp.

## Runs

`signoff sim power_down` at each corner, schematic, the core entering power-down from the supply ramp:

| figure | tt | ss | ff |
|---|---|---|---|
| power in power-down | 248.4 uW | 206.7 uW | 333.0 uW |
| vcc current in power-down, share of its value after the return | 0.064% | 0.085% | 0.058% |
| return: pump reference within 2 mV (the latest of the three measures) | 121.5 ns | 167.6 ns | 84.3 ns |

The model's `bias_settle` now takes the longest of the supply ramp's and pd's return (model_bias, regenerated files: 52.0, 59.0 and 37.6 ns at tt, ss and ff, against 45.7, 41.2 and 37.4 ns before). The logic bench on them gives 0 failures and the same 55 listed misses.

## Attempts on the bench

The whole core's transient stopped with a time step too small within about 1 ns of pd rising, and on the return when vbn came back through the tails' threshold (about 29 ns after pd fell at tt), in every form tried at steps of 50 ps and longer: pd edges of 100 ps, 2 ns and 5 ns, trap and gear, KLU and Sparse, rshunt, gmin, self-heating off, the kit's mismatch, the dividers, converters, buffer, pump, preset DAC or PFD taken out. With the select and the edge gates taken out the return ran through, and with the gates alone it ran through too; with the select alone it stopped. A deck of the bias, v2i and line with its tap loads went into power-down and back at 1 ns steps without a stop. At steps of 5 ps the whole core passed both points (hand runs stopped 10 ns after pd rose and 45 ns after it fell, at about 2 ns of simulated time a minute), and the bench, at 10 ps for 60 ns of the return and 1 ns after it, runs to its end at every corner. The bench therefore starts in power-down and holds the step at 10 ps for 60 ns of the return with a source of breakpoints, and the entry from a running core stays open (pending `power_down_entry`).

## Open

In power-down the cml2cmos level nodes (low_p, low_n) rise to about 1.94 V at tt, on the drains of the lv nmos sinks M1 and M2 and the gates of M4 and M5, since their followers' inputs sit at vcc with no current to drop (a hand run of the bench's deck). That is above the lv devices' 1.2 V supply; it is listed in `signoff/pending` (`power_down_lv_nodes`).

## Clamp size and the mux bench

M13 and M61 were first drawn at 4/0.5 um. In CI's clean-clone run of c911110 the mux_delay deck's operating point at ss then failed (time step too small in the bias cell's Q1), so the four mux rows at ss gave no figure, while a hand run of that deck without the two clamps gave the earlier figures. Hand runs of the same deck with both clamps at 1/0.5 um, at 4/1 um, or with either one taken out all ran through with a tail emitter drop of 0.2128 V, so the failure is the operating point's search and not the circuit. The clamps are now 1/0.5 um, the size of M10 and M11, and `signoff sim mux_delay` at ss meets the four rows again (0.2128 V). With them the power-down figures above are within 0.1 uW and 0.4 ns of those at 4/0.5 um (`signoff sim power_down` at each corner).
