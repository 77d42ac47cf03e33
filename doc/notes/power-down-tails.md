# Power-down left the analog core on

## What failed

The logic raises pd 4 cfg_clk cycles after MODE 0 opens the line, and its port table called pd "tails off", but mdll_core had no input for it and no cell below it had one. In MODE 0 the bias, the v2i, every CML tail, the converters and the output buffer kept running. The bench `power_down` (whole core in MODE 0's pin state, pd driving nothing) read 58172 uW at tt against the 300 uW that the documents now state, with the vcc current the same with pd high as after it fell (`signoff sim power_down` at tt on a7e6f16, the bench on the core before the fix).

## Cause

Power-down had been specified in the logic and the model only: the model's line stops on pd and restarts its bias settle when pd falls, while the transistors had no power-down at all. No bench compared the logic's outputs with the core's ports, and the modes bench checks the output's stop and the relock, not the supply power.

## Fix

mdll_core takes pd and hands it to five cells:

| cell | devices | what pd does |
|---|---|---|
| bias | M10, M11 (hv nmos 1/0.5 um), M12 (lv nmos 1/0.13 um), M13 (hv nmos 1/0.5 um) | holds Q2's base (na) and Q4's base (nb) low and stops the start-up kick, so the core, the unit and the 20 uA references stop; holds vbn at vss |
| v2i | M61 (hv nmos 1/0.5 um) | holds vtn at vss, while iv2i is already off |
| cmos2cml, cmos2cml_static | M9, M10 (inverter), C1 (0.15 pF) | the cascode bases, on vdd before, come from an inverter of pd, so the first stage's tail resistor carries no current |
| cml2cmos | M15 to M22, C1, C2 | opens the inputs and holds the followers' bases at vss (see the last section) |

vbn and vtn are clamped rather than left to fall, because the off tails' collectors sit 1.6 to 1.9 V above their emitters and a base on a high-impedance node would carry their leakage. Without M13 and M61 the bench's hand runs on the signoff decks read 304.9, 281.0 and 385.5 uW at tt, ss and ff, with the vcc current in power-down at 37 to 47 uA against 14 to 16 uA with them. The preset DAC stays on: it holds vctrl through the pump's preset switch, and its start after a supply ramp (436 ns at tt, preset_powerup) is longer than the logic's bias settle. When pd falls the bias cell restarts through its own kick, as after a supply ramp.

## Runs

`signoff sim power_down` at each corner, schematic, the core entering power-down from the supply ramp:

| figure | tt | ss | ff |
|---|---|---|---|
| power in power-down | 248.3 uW | 205.8 uW | 333.3 uW |
| vcc current in power-down, share of its value after the return | 0.064% | 0.084% | 0.058% |
| highest converter level node in power-down | 0.27 V | 0.00 V | 0.50 V |
| return: pump reference within 2 mV (the latest of the three measures) | 121.0 ns | 167.3 ns | 84.6 ns |

The model's `bias_settle` now takes the longest of the supply ramp's and pd's return (model_bias, regenerated files: 52.0, 59.0 and 37.6 ns at tt, ss and ff, against 45.7, 41.2 and 37.4 ns before). The logic bench on them gives 0 failures and the same 55 listed misses.

## Attempts on the bench

The whole core's transient stopped with a time step too small within about 1 ns of pd rising, and on the return when vbn came back through the tails' threshold (about 29 ns after pd fell at tt), in every form tried at steps of 50 ps and longer: pd edges of 100 ps, 2 ns and 5 ns, trap and gear, KLU and Sparse, rshunt, gmin, self-heating off, the kit's mismatch, the dividers, converters, buffer, pump, preset DAC or PFD taken out. With the select and the edge gates taken out the return ran through, and with the gates alone it ran through too; with the select alone it stopped. A deck of the bias, v2i and line with its tap loads went into power-down and back at 1 ns steps without a stop. At steps of 5 ps the whole core passed both points (hand runs stopped 10 ns after pd rose and 45 ns after it fell, at about 2 ns of simulated time a minute), and the bench, at 10 ps for 60 ns of the return and 1 ns after it, runs to its end at every corner. The bench therefore starts in power-down and holds the step down for 60 ns of the return with a source of breakpoints (10 ps), and the entry from a running core stays open (pending `power_down_entry`).

## Clamp size and the mux bench

M13 and M61 were first drawn at 4/0.5 um. In CI's clean-clone run of c911110 the mux_delay deck's operating point at ss then failed (time step too small in the bias cell's Q1), so the four mux rows at ss gave no figure, while a hand run of that deck without the two clamps gave the earlier figures. Hand runs of the same deck with both clamps at 1/0.5 um, at 4/1 um, or with either one taken out all ran through with a tail emitter drop of 0.2128 V, so the failure is the operating point's search and not the circuit. The clamps are now 1/0.5 um, the size of M10 and M11, and `signoff sim mux_delay` at ss meets the four rows again (0.2128 V). With them, and before the converters' switches below, the power-down figures were within 0.1 uW and 0.4 ns of those at 4/0.5 um (`signoff sim power_down` at each corner).

## Level nodes of the CML-to-CMOS converters

With the tails off, the followers Q1 and Q2 of each CML-to-CMOS converter carry only leakage while their inputs sit at vcc, so their level nodes low_p and low_n rose to 1.81 to 2.19 V over the corners in hand runs of the cell alone (tt, ss and ff at -40, 25 and 125 C), and to 1.949 V at tt in the whole core (hand run of the power_down deck). These nodes are the drains of the lv nmos sinks M1 and M2 and the gates of the pair M4 and M5. The kit's models limit every terminal pair of sg13g2_lv_nmos to 1.6 V (SG13G2 model library, safe-operating-area parameters), and the SG13G2 process specification gives V_GS at most 1.65 V at 125 C (section 2.1, NMOS).

The converter now takes pd. An hv pmos switch (M15, M16) passes each input to its follower's base and is bridged by a 0.1 pF MIM capacitor (C1, C2) for the edges. M19 to M22 make the switch's gate from the converter's own bias and pd, so neither state draws current, and M17 and M18 hold the bases at vss whenever the switch is open: in power-down, and after a supply ramp or pd's fall until the converter's bias runs. In the same hand runs of the cell the worst lv device went from 2.19 V to 1.26 V (vdd at ff), and in hand runs of the power_down deck with every lv device of the core read (with the first form of M17 and M18, below), the worst was 1.27 V at tt, 1.30 V at ss and 125 C (the preset DAC's M12, which sees the same in normal operation) and 1.35 V at ff and -40 C (dynamic nodes of tspc_div4 and the PFD). Q1 and Q2 then sit about 2.6 V from collector to base with the base held low, below the HBT's 3.8 V BVCBO, as the off tails do. The row power_down_lv_level now holds the highest level node at 1.6 V at every corner. The level nodes float once the followers are off, so in the bench they keep what the supply ramp left on them (table above), while the cell's own operating point puts them within 15 mV of vss.

The switch slows the converter by 4 to 9 ps (`signoff sim cml2cmos_pulse`, rising delay 236.2 to 243.7 ps at tt, 298.2 to 307.3 ps at ss, 193.7 to 200.0 ps at ff), and converter_pulse and converter_duty stay met. M17 and M18 first took their gate from pd. The bases then floated on the return until the switches closed, C1 and C2 pushed them to -0.27 V when the inputs fell, and the bench stopped at ff at its 10 ps steps (time step too small 25 ns after pd fell). It ran at 5 ps steps, at about 30 minutes a corner. With the gate on enable_b the bases never float, and the bench runs at 10 ps at every corner. Two other forms of the converter were tried in hand runs: an hv pmos in series above R2, with R2 shortened, cost 36 to 110 ps and leaked 2.8 uA a cell at tt with its gate on pd, and an hv nmos below R2 cost 98 ps.

## Open

The entry into power-down from a running core is not in the bench. A hand run at tt of the power_down deck with pd raised again 400 ns after its return, the step held at 10 ps for 60 ns around it, ran through and read 323.8 uW 350 to 400 ns after the entry (vdd 230 uA), against 248.3 uW (vdd 177 uA) when the core enters power-down from the supply ramp. Where the extra vdd current goes was not found; it is listed in `signoff/pending` (`power_down_entry`).
