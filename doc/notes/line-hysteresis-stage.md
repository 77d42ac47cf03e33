# Delay line: the hysteresis stage, put into the cells and taken out again

This stage was in the cells for one integration and is not in them now (section 'Why it was taken out'). With it, the line's stages hold their state with a cross-coupled pair, so a node that reaches its level stays there until the next edge instead of keeping a memory of how long it sat. This takes the injection's carry from -0.3 to -0.6 down to within 0.1 at every corner and the park slips to a few picoseconds, which the earlier stage could not do ('Delay line: the injection carries part of the last lap's error'). The design is candidate G6w of 'Delay line: limits of the fixed-current hysteresis stage', put into the cells with one change to the mux's tail.

## Design

| cell | device | before | now | why |
|---|---|---|---|---|
| cml_stage | R2, R3 | none | 208 Ohm (12 rppd units) in each emitter of the main pair | lowers the main pair's gain, so the cross pair sets the threshold |
| cml_stage | Q4, Q5 | none | cross pair on the outputs, npn13G2 Nx=1 | hysteresis |
| cml_stage | Q6, R5 | none | cross pair's tail, Nx=6 over 6 units on vbn (a new port after vld), about 600 uA in every band | a fixed current keeps the threshold the same in every band |
| cml_stage, inj_mux | R4, R10 | none | 100 kOhm (rppd, 372 um) from vld to each block's load gates | without it ngspice finds no operating point in some bands and decks |
| cml_stage | C1, C2 | 107 fF | removed | the cross pair's own capacitance slows the stage enough |
| inj_mux | M1, M2 | 20u | 12u | the mux has no cross pair, so a narrower load gives about a stage's swing |
| inj_mux | C1, C2 | 10.8 um squares | removed | keeps the mux's delay near a stage's without the stage capacitors |
| inj_mux | R1, R5 | 5 units, 29 um | 3 units, 44.5 um | at least 0.2 V across the tail's resistor with the lower band currents, with the same tail current |
| v2i | R1 | 55.8 um | 46.5 um | swing 0.25 V, which the cross pair needs to hold its state at ss |
| v2i | M61 | none | 140 uA sink on the replica (nbias, m=7) | a quarter of a stage's cross-pair current through the replica's load |
| v2i | M59 | 5u | 7.2u | band currents at 0.69 of before, so band 0 runs at ss and ff |
| v2i | M31 to M55 | band steps of 1.155 | steps of 1.12 (2.57 to 6.82u) | with 1.155 the ring stops in the top bands at ss |

With the cross pairs the ring stopped in the top bands at ss when the band DAC spanned as much current as before, and ran too slowly or stopped in band 0 at ss and ff when all band currents were scaled down, so the DAC now spans less current in smaller steps ('Delay line: limits of the fixed-current hysteresis stage', section 'Why the range is narrow'). Note that v2i_gain now gives a tail of 0.31, 0.23 and 0.42 mA in band 0 at 0.3 V (tt, ss, ff), under the cross pair's 600 uA, so the simple window of one to two cross-pair currents that section derives does not describe the low bands.

With the band currents at 0.69 the mux tail's drop fell to 0.16 V at tt and 0.15 V at ss and -40 C, under the 0.2 V of the mux_degeneration rows. We moved the tail to 3 units (4 times a stage's resistance) and lengthened R5 to keep its current equal to a stage's. R5 at 48 um first gave a tail 1.06 to 1.17 times a stage's at tt, over the 1.1 of mux_tail_tracking_high, and 44.5 um brings it back. mux_delay's ratio of the two currents counts the mux's units, so the bench now uses 3.

The benches that instantiate cml_stage pass vbn to it. In v2i_gain the stage with the current sense has its cross pair off (vbn on ground), so the sense reads the tail alone, and the swing is read on a stage whose cross pair is on. Its inputs now come through 100 Ohm, because with the bases tied hard to vcc the operating point failed at tt with or without the cross pairs. stage_delay's tail figure now includes the cross pair's current. The power bench runs in band 2 at 0.66 V for 4 GHz, and mux_mismatch carries 12 more units on vbn for the other two stages' cross pairs (it was not run).

## Results

Every figure comes from `signoff sim signoff/sulma.toml BENCH --corner C`, with the run folder in the last column, on the cells as they were committed with the stage. The select in line_lap falls 60 ps after the later edge.

| figure | limit | tt | ss | ff | runs |
|---|---|---|---|---|---|
| band, vctrl for 4 GHz | | 2, 0.665 V | 4, 0.713 V | 1, 0.441 V | build/signoff/h_line_lap_C |
| carry, fitted | within 0.1 | -0.025 | -0.068 | +0.013 | build/signoff/h_line_lap_C |
| carry at -20 / -5 / +5 / +20 ps | within 0.1 | +0.034 / +0.033 / -0.010 / -0.081 | +0.009 / -0.008 / -0.104 / -0.136 | +0.040 / +0.050 / +0.046 / -0.016 | build/signoff/h_line_lap_C |
| slip after a park of 0.25 / 1.3 / 20 ns | within 25 ps | -0.3 / +0.1 / +10.2 ps | -0.4 / -0.9 / +2.7 ps | -0.3 / -0.1 / +24.2 ps | build/signoff/h_line_lap_C |
| lowest frequency, band 0 at 0.3 V | at most 3.0 GHz | 1.86 | 1.42 | 2.35 GHz | build/signoff/h_tuning_C |
| highest frequency, band 7 at 0.9 V | at least 4.0 GHz | 7.25 | 5.56 | 8.64 GHz | build/signoff/h_tuning_C |
| smallest band overlap | at least 5% | 14.3 | 13.2 | 11.6% | build/signoff/h_tuning_C |
| mux tail drop, lowest | at least 0.2 V | 0.271 | 0.298 | 0.324 V | build/signoff/h_mux_delay_C |
| mux tail drop at -40 C | at least 0.2 V | 0.265 | 0.251 | 0.324 V | build/signoff/h_mux_delay_C |
| mux tail collector-emitter voltage at -40 C | at least 0.2 V | 0.489 | 0.296 | 0.626 V | build/signoff/h_mux_delay_C |
| mux tail over a stage's tail | 0.9 to 1.1 | 0.986 to 1.083 | 0.968 to 1.067 | 0.977 to 1.039 | build/signoff/h_mux_delay_C |
| static swing, band 0 at 0.3 V | | 259 mV | 242 mV | 277 mV | build/signoff/h_stage_delay_C |
| tail's rise from one band to the next, at 0.6 V, smallest | at least 5% | 12.7% | 13.8% | 7.3% | build/signoff/k_v2i_gain_C |
| vld settled after a 10 mV vctrl step | at most 5 ns | 9.18 ns | 19.77 ns | 3.56 ns | build/signoff/m_v2i_settle_C |
| power-up, band change and swing settling | 200, 50 and 50 ns | 42.1, 9.5 and 11.9 ns | 53.7, 16.5 and 16.6 ns | 30.9, 4.4 and 0 ns | build/signoff/m_v2i_settle_C |

The +5 and +20 ps points at ss still miss with the select at 60 ps, and the park after 20 ns at ff sits 0.8 ps under its limit. In the power bench at tt (band 2 at 0.66 V, 3.995 GHz, build/signoff/k_power_tt) the line draws 4.37 mA (10.92 mW), against 4.65 mA before and the 4.95 mA allowed, and the core 57.07 mW against 60 mW.

## The select at 65 ps

The same decks were run once more with the select falling 65 ps after the later edge, through `sulma.line_lap` with its select fall set in the calling process, on the header and cell netlist of each corner's run above (build/g6w/hlap_C_s65). The project's bench is unchanged at 60 ps.

| figure | tt | ss | ff |
|---|---|---|---|
| carry, fitted | -0.033 | -0.047 | +0.005 |
| carry at -20 / -5 / +5 / +20 ps | +0.034 / +0.034 / -0.022 / -0.098 | +0.010 / -0.007 / -0.098 / -0.095 | +0.040 / +0.051 / +0.031 / -0.031 |
| slip after a park of 0.25 / 1.3 / 20 ns | -0.3 / +0.0 / +10.1 ps | -0.5 / -1.0 / +2.7 ps | -0.3 / -0.1 / +24.2 ps |

Every point lies within 0.1 at every corner, but at tt and ss only by 0.002 to 0.005, so the select's close must sit within a few picoseconds of 65 ps after the later edge for the points to hold.

## Open

v2i_step now misses at tt as well (9.18 ns, 4.07 ns before) and further at ss (19.77 ns, 7.80 ns before). The gate resistors hide the load gates' capacitance from vld, so the replica loop settles vld to about 90% within 4 ns and the rest follows the gates through their resistors. In a copy of the case (band 7 at 0.9 V, on the deck of a first run with the mux's tail still at 5 units, build/g6w/dbg_settle), vld reached 1.48 of its 1.66 mV within 4 ns and the last 5% took until 9.1 ns, while the gates of the first stage reached only 0.81 mV by 8 ns. A bypass capacitor across each gate resistor (cap_cmim 17 um square) gave 5.67 ns on vld at tt, left the gates 18% short of their step for tens of nanoseconds, and gave 12.3 ns at ss, so it was not kept.

At ss and ff the v2i_settle run first stopped with a time step too small in its second case (band 0 at 0.3 V), 35.85 and 27.95 ns into the power-up (build/signoff/h_v2i_settle_C). A copy at ss with the nodes saved (the first run's deck) shows the bias coming up near 25 ns while the mux's output is still balanced, the three stages latched by their cross pairs, and the third stage flipping to follow the second at the moment the run stopped. It stopped at the same times without KLU, and with the bypass capacitors other cases stopped as well. With a step limit of 20 ps instead of 100 ps the copy ran through, so the bench now uses 20 ps, and every row of v2i_settle other than v2i_step is met at every corner.

v2i_step is open in the pending list. The noise, the loop benches, the modes bench, the model bench and mux_mismatch have not run on these cells, and the model's parameter files were not regenerated.

## Why it was taken out

The 100 kOhm resistors that let ngspice find the operating point also put a pole on the load gates, and vld then settles in 9.18 ns at tt and 19.77 ns at ss after a 10 mV step, against 5 ns (v2i_step). The free-ring decks step the band and vctrl every 6 ns, so with the stage in the core the tuning tables came to depend on the segment before. The modes bench's table run at tt gave band 2 at 0.3 V as 3.96 GHz right after band 3 at 0.9 V, where the model bench's run, which steps up through the bands, gave 3.20 GHz, and band 0 fell from 2.75 GHz at 0.3 V to 2.50 GHz at 0.5 V before it rose. The modes bench's preset then put the core's ring about 4% fast, so every window closed on its backstop before the reference came (build/signoff/modes2_tt). With the model's parameter files, the loop and modes benches and the logic's band search all resting on those tables, and a pole of 2 to 5 reference periods in the loop that no closed-loop run had yet seen, the stage went back out before sign-off. Before it comes back, the load gates need a path that settles within the v2i's 5 ns, the free-ring decks a settling time that the slowest corner's vld meets, and a closed-loop run at every corner.
