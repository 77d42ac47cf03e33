# Power-down left the analog core on

## What failed

The logic raises pd 4 cfg_clk cycles after MODE 0 opens the line, and its port table called pd "tails off", but mdll_core had no input for it and no cell below it had one. In MODE 0 the bias, the v2i, every CML tail, the converters and the output buffer kept running. The bench `power_down` (whole core in MODE 0's pin state, pd driving nothing) read 58172 uW at tt against the 300 uW that the documents now state, with the vcc current the same with pd high as after it fell (`signoff sim power_down` at tt on a7e6f16, the bench on the core before the fix).

## Cause

Power-down had been specified in the logic and the model only: the model's line stops on pd and restarts its bias settle when pd falls, while the transistors had no power-down at all. No bench compared the logic's outputs with the core's ports, and the modes bench checks the output's stop and the relock, not the supply power.

## Fix

mdll_core takes pd and hands it to five cells:

| cell | devices | what pd does |
|---|---|---|
| bias | M10 (hv nmos 4/0.5 um), M11 (hv nmos 1/0.5 um), M12 (lv nmos 1/0.13 um), M13 (hv nmos 4/1 um), M14 to M18 | holds Q2's base (na) and Q4's base (nb) low and stops the start-up kick, so the core, the unit and the 20 uA references stop; holds vbn at vss; takes the reference mirror's gate (ng) to vss and the pump's and the v2i's diode gates (ipump, iv2i) to vdd |
| v2i | M61 (hv nmos 4/1 um) | holds vtn at vss, while iv2i is already off |
| cmos2cml, cmos2cml_static | M9, M10 (inverter), C1 (0.15 pF) | the cascode bases, on vdd before, come from an inverter of pd, so the first stage's tail resistor carries no current |
| cml2cmos | M15 to M26, C1, C2 | opens the inputs and holds the followers' bases at vss (see the last section), takes the tail and sink gates (nbias), the comparator's output (node) and the pair's gates (low_p, low_n) to vss |

vbn and vtn are clamped rather than left to fall, because the off tails' collectors sit 1.6 to 1.9 V above their emitters and a base on a high-impedance node would carry their leakage. Without M13 and M61 the bench's hand runs on the signoff decks read 304.9, 281.0 and 385.5 uW at tt, ss and ff, with the vcc current in power-down at 37 to 47 uA against 14 to 16 uA with them. The preset DAC stays on: it holds vctrl through the pump's preset switch, and its start after a supply ramp (436 ns at tt, preset_powerup) is longer than the logic's bias settle. When pd falls the bias cell restarts through its own kick, as after a supply ramp.

## Entry from a running core

The bench first entered power-down from the supply ramp, where the core never starts. Raising pd on a running core in MODE 0's pin state failed in three ways:

- At ss the bias cell stayed on (33.9 mW for the whole core, na at 1.30 V, vbn at 0.83 V). M10, then 1/0.5 um, sinks less than the running loop can source into na at 1.14 V on its gate and 125 C, so the loop settled at a lower current instead of stopping. In hand runs of the bias cell alone with 40 units on vbn, entered from running at 300 ns, M10 at 1.5/0.5 um still lost at ss devices with fast passives, 2.625 V and 125 C, while 2/0.5 um and wider won at every corner tried. It is now 4/0.5 um.
- In the same deck at that corner, with M10 winning, vbn stayed at 0.84 V while the units' collectors sat 2.6 V above vss, so their avalanche current held the base up against M13 at 1/0.5 um. At 4/1 um and wider vbn went to vss. M13 and M61 are now 4/1 um.
- At tt the core drew 328 uW, above the 300 uW that the documents state. With a 0 V source on each cell's vdd (hand run, tt, 300 ns after the entry) the extra current was in the pump (35.8 uA against 1.8 uA from the ramp) and in two converters (11 uA each). The diode-connected bias nodes (ipump with its 2 pF, ng, the converters' nbias) only lose their charge through their own diodes, so the mirrors on them die away as 1/t rather than stop, and one converter's comparator output floated at 0.59 V into its inverter. M14 to M18 in the bias cell and M23 and M24 in each converter now drive these nodes to their off rail. At ff the first such run read 398.2 uW, with 23 uA in each of two converters: with node held low and the pair's gates (low_p, low_n) left floating at up to 0.78 V, M4 and M5 conduct in series from M7's diode into M23. M25 and M26 hold those gates at vss as well.

## Runs

Schematic, pd raised on the running core and the power read 310 to 350 ns later: `signoff sim power_down` at tt and ss with the last window of short steps at 10 ps, and at ff a hand run of the bench as it stands, with that window at 5 ps:

| figure | tt | ss | ff |
|---|---|---|---|
| running core before pd rises | 58.17 mW | 44.96 mW | 76.60 mW |
| power in power-down | 254.4 uW | 211.8 uW | 338.1 uW |
| vcc current in power-down, share of its value after the return | 0.065% | 0.083% | 0.058% |
| highest converter level node in power-down | 0.00 V | 0.00 V | 0.00 V |
| return: pump reference within 2 mV (the latest of the three measures) | 120.0 ns | 167.6 ns | 84.0 ns |

Entered from the supply ramp, the previous release read 248.3, 205.8 and 333.3 uW.

The model's `bias_settle` takes the longest of the supply ramp's and pd's return (model_bias; in the parameter files regenerated with these cells 50.8, 59.3 and 38.2 ns at tt, ss and ff). The logic bench on them gives 0 failures and the same 55 listed misses (`signoff sim logic`).

## Attempts on the bench

The whole core's transient stopped with a time step too small within about 1 ns of pd rising, and on the return when vbn came back through the tails' threshold (about 29 ns after pd fell at tt), in every form tried at steps of 50 ps and longer: pd edges of 100 ps, 2 ns and 5 ns, trap and gear, KLU and Sparse, rshunt, gmin, self-heating off, the kit's mismatch, the dividers, converters, buffer, pump, preset DAC or PFD taken out. With the select and the edge gates taken out the return ran through, and with the gates alone it ran through too; with the select alone it stopped. A deck of the bias, v2i and line with its tap loads went into power-down and back at 1 ns steps without a stop. At steps of 10 ps the whole core passes both points, so the bench holds the step at 10 ps for 60 ns after the first fall of pd and around its rise with sources of breakpoints. With M25 and M26, the return after the entry stopped at ff 21.7 ns after pd fell at 10 ps steps, with gear and with trap, and ran through at 5 ps, so that window is at 5 ps.

With pd low from the supply ramp, the transient operating point of the running core failed at ff with KLU (time step too small in the bias cell's Q1), while with the default solver it passed in one hand run and failed in another, with one device more in each converter. The bench keeps KLU, which the whole-core benches use for speed (doc/notes/ci-run-time.md), and starts in power-down, leaves it 20 ns into the run, and raises pd again at 350 ns, once the core has run for 330 ns and its return has ended. It took 18 minutes at tt in a `signoff sim` run with about seven simulations sharing the machine.

## Clamp size and the solver

M13 and M61 were first drawn at 4/0.5 um. In CI's clean-clone run of c911110 the mux_delay deck's operating point at ss then failed (time step too small in the bias cell's Q1), while hand runs of that deck with both clamps at 1/0.5 um or 4/1 um ran through with the same tail emitter drop of 0.2128 V, so the clamps went to 1/0.5 um. CI's run of bbc28a8 then lost pump_match at tt (an operating point found only through the transient fallback) and the tuning deck's operating point at ff, 125 C and high supplies. Hand runs of that tuning deck gave 5.76% band overlap with M10, M13 and M61 at 1/0.5, 4/0.5 and 4/0.5 um, at 4/0.5, 4/0.5 and 4/0.5 um, at 1/0.5, 4/1 and 4/1 um, and at 2/0.5, 4/1 and 4/1 um, and failed at 4/0.5, 4/1 and 4/1 um and at 3/0.5, 4/1 and 4/1 um, all with KLU. With the default solver the sizes now drawn (4/0.5, 4/1 and 4/1 um) ran through, and `signoff sim tuning` at every row's corner gave the same figures with either solver where KLU ran, so the tuning bench now uses the default solver. These failures follow the operating point's search, not the circuit. With every device of this note, `signoff sim` gives pump_match 0.69% at tt and 0.98% at ss, band_overlap_hot_high 5.78%, mux_degeneration 0.2128 V at ss and v2i_step 6.08 ns at ss (6.07 ns before).

## Level nodes of the CML-to-CMOS converters

With the tails off, the followers Q1 and Q2 of each CML-to-CMOS converter carry only leakage while their inputs sit at vcc, so their level nodes low_p and low_n rose to 1.81 to 2.19 V over the corners in hand runs of the cell alone (tt, ss and ff at -40, 25 and 125 C), and to 1.949 V at tt in the whole core (hand run of the power_down deck). These nodes are the drains of the lv nmos sinks M1 and M2 and the gates of the pair M4 and M5. The kit's models limit every terminal pair of sg13g2_lv_nmos to 1.6 V (SG13G2 model library, safe-operating-area parameters), and the SG13G2 process specification gives V_GS at most 1.65 V at 125 C (section 2.1, NMOS).

The converter now takes pd. An hv pmos switch (M15, M16) passes each input to its follower's base and is bridged by a 0.1 pF MIM capacitor (C1, C2) for the edges. M19 to M22 make the switch's gate from the converter's own bias and pd, so neither state draws current, and M17 and M18 hold the bases at vss whenever the switch is open: in power-down, and after a supply ramp or pd's fall until the converter's bias runs. In the same hand runs of the cell the worst lv device went from 2.19 V to 1.26 V (vdd at ff), and in hand runs of the power_down deck with every lv device of the core read (with the first form of M17 and M18, below), the worst was 1.27 V at tt, 1.30 V at ss and 125 C (the preset DAC's M12, which sees the same in normal operation) and 1.35 V at ff and -40 C (dynamic nodes of tspc_div4 and the PFD). Q1 and Q2 then sit about 2.6 V from collector to base with the base held low, below the HBT's 3.8 V BVCBO, as the off tails do. The row power_down_lv_level now holds the highest level node at 1.6 V at every corner. In power-down M25 and M26 now hold the level nodes at vss.

The switch slows the converter by 4 to 9 ps (`signoff sim cml2cmos_pulse`, rising delay 236.2 to 243.7 ps at tt, 298.2 to 307.3 ps at ss, 193.7 to 200.0 ps at ff), and converter_pulse and converter_duty stay met. M23 to M26 add about 3 ps more (rising delay 244.7 to 246.6 ps at tt, 308.0 to 311.1 ps at ss, 201.5 to 202.4 ps at ff), and both rows stay met. M17 and M18 first took their gate from pd. The bases then floated on the return until the switches closed, C1 and C2 pushed them to -0.27 V when the inputs fell, and the bench stopped at ff at its 10 ps steps (time step too small 25 ns after pd fell). It ran at 5 ps steps, at about 30 minutes a corner. With the gate on enable_b the bases never float, and the bench runs at 10 ps at every corner. Two other forms of the converter were tried in hand runs: an hv pmos in series above R2, with R2 shortened, cost 36 to 110 ps and leaked 2.8 uA a cell at tt with its gate on pd, and an hv nmos below R2 cost 98 ps.
