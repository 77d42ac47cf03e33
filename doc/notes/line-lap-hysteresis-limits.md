# Delay line: limits of the fixed-current hysteresis stage

We took the fixed-current candidate of 'Delay line: a study of the injection's carry and the park slip' further on netlist copies, with the bench's select now falling 60 ps after the later of the natural and reference edges. No candidate met every carry point together with the parks, the tuning range, the power and a clean operating point, so the cells are unchanged. Two limits of this kind of stage came out of the runs. The fixed cross-pair current bounds the band current from below and from above, so the band DAC must span less current, and with a smaller band step two candidates (G6k, G6w) meet the range rows at every corner in a copy of the tuning bench. The operating point fails in some bands and decks whenever the ring holds cross pairs, and the runs trace it to the v2i's vld node rather than to vbn.

## Method

The copies and runs are kept in build/study and are not part of the project. Each candidate is the bench's cell netlist (bias, v2i, inj_mux, cml_stage) with the devices below changed, and spice/delay_line.sp passes vbn to the stages for these runs. The carry and parks run through `sulma.line_lap` itself, with the corner's header from the bench's own run and the select's fall set in the calling process, in `build/study/runs/NAME_CORNER_sFALL`. The tuning figures come from a copy of benches/tuning.sp on the candidate's netlist, and the line current from a copy of the free-run deck with the line on its own supply, averaged from 2.5 to 3.5 ns (4.646 mA for today's cells at tt, band 4 and 0.616 V, against 4.65 mA in the power bench). Operating points were also checked on their own, in a copy of the free-run deck at every band and at 0.3 and 0.9 V.

## Today's cells with the select at 60 ps

The runs are `signoff sim signoff/sulma.toml line_lap --corner tt --out build/signoff/base60_tt`, and the same for ss and ff. The earlier select (60 ps instead of 80 ps) makes the carry worse at every corner.

| | tt | ss | ff |
|---|---|---|---|
| band, vctrl | 4, 0.616 V | 6, 0.607 V | 2, 0.639 V |
| carry, fitted | -0.515 | -0.378 | -0.641 |
| carry of each point, -20 / -5 / +5 / +20 ps | -0.380 / -0.445 / -0.518 / -0.650 | -0.297 / -0.362 / -0.446 / -0.453 | -0.504 / -0.573 / -0.633 / -0.778 |
| park slips, 0.25 / 1.3 / 20 ns | 29.4 / 43.0 / 43.3 ps | 17.5 / 22.0 / 26.8 ps | 48.7 / 73.6 / 74.5 ps |

## Candidates

Every candidate has the study's stage: 200 Ohm (rppd m=12) in each emitter of the main pair, a cross pair on the outputs whose tail (npn13G2 Nx=6, rppd m=6) sits on vbn, and no load capacitors. The v2i's replica gets an nmos sink on nbias for the cross pair's share, 20 uA for each unit of m. The rows give only what differs.

| name | change from the study's candidate | line current, tt, 4 GHz | what stopped it |
|---|---|---|---|
| F | none (cross pair Nx=1, 600 uA, swing 250 mV, sink m=7) | 5.62 mA | operating point fails at tt in band 4 at 0.6 V; ring stops above 4.15 GHz at ss |
| T7 | cross pair Nx=2 | 6.17 mA | ring stops at ss in band 4 at 0.6 V, and under 1.4 GHz or stopped in band 0 at 0.3 V; tuning deck fails its operating point at tt |
| P2 | swing 200 mV, 400 uA with 250 Ohm, cross pair Nx=2, sink m=5 | 4.94 mA | ring stops at ss above band 3 at 0.3 V (2.87 GHz); operating point fails at ff |
| P2 with an emitter capacitor | P2 with cap_cmim 14 x 14 um between the main pair's emitters | | parasitic oscillation near 11.9 GHz at ss; 5 and 6.5 um left the ring stopped |
| G3 | sink m=6, mux loads 12u, mux capacitors removed | 4.52 mA | ff too fast (band 0 at 0.3 V gives 3.96 GHz); positive points miss at tt and ss |
| G3s | G3 with the band DAC's mirror into vtn at m=2 instead of 3 | | ring below 1.4 GHz or stopped in band 0 at 0.3 V at ss and ff |
| G6 | G3 with 400 uA and 312 Ohm, sink m=5 | | operating point fails at tt in band 4 at 0.6 V; ring stops at ss above 4.54 GHz; ff too fast (4.72 GHz in band 0 at 0.3 V) |
| G6s | G6 with the band DAC's diode (XM59) at 9u instead of 5u, band currents at 0.56 | | operating point fails at tt and ss |
| G8 | G3 with 500 uA and 250 Ohm, sink m=5, XM59 at 7u (band currents at 0.71) | | operating point fails at tt; ring below 1.4 GHz or stopped in band 0 at 0.3 V at ss |
| G6sh | G6s with 100 kOhm in series with the load gates of every block | 3.74 mA | ring below 1.4 GHz or stopped in band 0 at 0.3 V at ss (and under about 2.8 GHz or stopped in band 0 at 0.6 V in a free run); positive points miss at tt |
| G6k | G6sh with the band DAC's diode at 8.4u (band currents at 0.60) and its band steps at 1.12 instead of 1.155 (band devices XM31 to XM55 at 2.57, 3.09, 3.68, 4.34, 5.07, 5.90 and 6.82u) | 3.74 mA | the +20 ps point at tt and the +5 ps point at ss miss |
| G6m | G6k with the mux's capacitors at 7.6 um | | carry -0.128 at tt, in band 6 |
| G6r | G6k with 500 uA and 250 Ohm, sink m=6 | | positive points miss at tt and ss |
| G6t | G6k with 600 uA and 208 Ohm, sink m=7 | 4.37 mA | positive points miss at ss with the select at 60 ps; band 0 at 0.3 V under 1.4 GHz or stopped at ss and ff |
| G6u | G6k with 700 uA and 178 Ohm, sink m=9 | 4.61 mA | the +20 ps point at ss misses at 60 ps; ring stops in band 0 at 0.3 V at ff |
| G6v | G6u with XM59 at 7.6u (band currents at 0.66) | | ring stops in band 0 at 0.3 V at ff and runs at 1.25 GHz there at ss |
| G6w | G6t with XM59 at 7.2u (band currents at 0.69) | 4.37 mA | the +5 and +20 ps points at ss miss with the select at 60 ps |
| M1 | G6sh with the cross pairs' tail split into 200 uA on vbn and a quarter of the main tail on vtn, 60 uA of nmos sink and a quarter-tail copy on vtn in the replica | | ff too fast (3.76 GHz); operating point fails in the tuning deck at ss; carry -0.111 at tt |
| H1b | G3 with the cross pairs' tails on vtn at half the main tail (Nx=2, m=6), 312 Ohm, a replica sink on vtn in place of the nmos, band DAC mirror at m=2 | | carry -0.229 at tt |
| H2b | H1b with the cross pairs' tails at 0.75 of the main tail (Nx=3, m=9) | | carry -0.118 at tt; at ss, before the smaller band currents and the 312 Ohm, the band 7 end flattens to 5.78 GHz and the overlap falls to 2.5% |

| name | corner | band, vctrl | carry, fitted | carry of each point, -20 / -5 / +5 / +20 ps | park slips | run |
|---|---|---|---|---|---|---|
| F | ss | 5, 0.462 V | -0.064 | -0.065 / -0.095 / -0.122 / -0.059 | 1.7 / 0.0 / 2.7 ps | F_ss_s60 |
| F | ff | 1, 0.708 V | -0.005 | +0.018 / +0.020 / -0.047 / -0.025 | 0.0 / -1.5 / 8.0 ps | F_ff_s60 |
| T7 | tt | 4, 0.494 V | -0.033 | -0.002 / -0.004 / -0.039 / -0.062 | 0.5 / 1.0 / 5.6 ps | T7_tt_s60 |
| P2 | tt | 3, 0.452 V | -0.072 | -0.028 / -0.041 / -0.096 / -0.112 | not run | P2_tt_s60 |
| G3 | tt | 1, 0.448 V | -0.061 | +0.003 / -0.004 / -0.042 / -0.123 | 3.0 / 9.3 / 11.3 ps | G3_tt_s60 |
| G3 | ss | 2, 0.714 V | -0.081 | +0.003 / -0.012 / -0.113 / -0.155 | not run | G3_ss_s60 |
| G3s | tt | 3, 0.496 V | -0.061 | +0.003 / -0.004 / -0.043 / -0.123 | not run | G3s_tt_s60 |
| G6k | tt | 3, 0.648 V | -0.078 | -0.006 / -0.017 / -0.079 / -0.143 | 0.7 / 1.4 / 9.3 ps | G6k_tt_s60 |
| G6k | ss | 6, 0.647 V | -0.097 | -0.076 / -0.114 / -0.164 / -0.108 | 2.0 / 1.5 / 2.0 ps | G6k_ss_s60 |
| G6k | ff | 1, 0.496 V | -0.039 | +0.008 / +0.005 / -0.033 / -0.083 | 0.6 / 2.3 / 20.7 ps | G6k_ff_s60 |
| G6r | tt | 3, 0.638 V | -0.050 | +0.015 / +0.009 / -0.042 / -0.111 | not run | G6r_tt_s60 |
| G6r | ss | 6, 0.513 V | -0.089 | -0.019 / -0.043 / -0.131 / -0.147 | not run | G6r_ss_s60 |
| G6t | tt | 3, 0.669 V | -0.026 | +0.032 / +0.032 / -0.011 / -0.082 | not run | G6t_tt_s60 |
| G6t | ss | 5, 0.711 V | -0.068 | +0.008 / -0.008 / -0.103 / -0.134 | not run | G6t_ss_s60 |
| G6u | tt | 3, 0.604 V | -0.002 | +0.048 / +0.053 / +0.018 / -0.052 | not run | G6u_tt_s60 |
| G6u | ss | 5, 0.624 V | -0.049 | +0.023 / +0.008 / -0.086 / -0.113 | not run | G6u_ss_s60 |
| G6u | ff | 2, 0.551 V | +0.041 | +0.060 / +0.080 / +0.083 / +0.019 | not run | G6u_ff_s60 |
| G6w | tt | 2, 0.653 V | -0.026 | +0.032 / +0.031 / -0.011 / -0.081 | -0.2 / 0.1 / 10.3 ps | G6w_tt_s60 |
| G6w | ss | 4, 0.706 V | -0.068 | +0.008 / -0.008 / -0.102 / -0.134 | -0.4 / -0.9 / 2.7 ps | G6w_ss_s60 |
| G6w | ff | 1, 0.420 V | +0.007 | +0.034 / +0.043 / +0.037 / -0.022 | -0.1 / 0.2 / 24.6 ps | G6w_ff_s60 |
| G6sh | tt | 3, 0.600 V | -0.078 | -0.006 / -0.016 / -0.081 / -0.143 | not run | G6sh_tt_s60 |
| M1 | tt | 2, 0.663 V | -0.111 | -0.028 / -0.046 / -0.121 / -0.184 | not run | M1_tt_s60 |
| H1b | tt | 1, 0.605 V | -0.229 | -0.132 / -0.163 / -0.244 / -0.313 | not run | H1b_tt_s60 |
| H2b | tt | 2, 0.634 V | -0.118 | -0.034 / -0.050 / -0.126 / -0.192 | not run | H2b_tt_s60 |

| name | corner | lowest (band 0, 0.3 V) | highest (band 7, 0.9 V) | smallest overlap |
|---|---|---|---|---|
| F | tt | 1.94 GHz | 6.61 GHz | 9.2% |
| F | ss | 1.52 GHz | stopped (4.15 GHz in band 4 at 0.9 V) | |
| F | ff | 2.36 GHz | 7.91 GHz | 10.9% |
| G3 | ss | 2.07 GHz | stopped (6.18 GHz in band 5 at 0.9 V) | |
| G3 | ff | 3.96 GHz | 11.47 GHz | 9.9% |
| G6 | ss | 2.49 GHz | stopped (4.54 GHz in band 3 at 0.9 V) | |
| G6 | ff | 4.72 GHz | 9.05 GHz | 5.2% |
| G6s | ff | 2.63 GHz | 7.65 GHz | 10.0% |
| G8 | ss | ring below 1.4 GHz or stopped | | |
| G8 | ff | 2.59 GHz | 9.23 GHz | 11.1% |
| G6sh | ff | 2.59 GHz | 7.67 GHz | 10.2% |
| G6j (G6sh with XM59 at 8.4u) | tt | 2.09 GHz | 6.49 GHz | 8.7% |
| G6j | ss | 1.48 GHz | stopped (4.59 GHz in band 6 at 0.9 V) | |
| G6j | ff | 2.85 GHz | 7.89 GHz | 9.8% |
| G6w | tt | 1.84 GHz | 7.35 GHz | 14.5% |
| G6w | ss | 1.38 GHz | 5.61 GHz | 13.4% |
| G6w | ff | 2.41 GHz | 8.79 GHz | 11.5% |
| G6k | tt | 2.09 GHz | 5.96 GHz | 11.0% |
| G6k | ss | 1.48 GHz | 4.51 GHz | 10.9% |
| G6k | ff | 2.85 GHz | 7.18 GHz | 8.0% |
| M1 | ff | 3.76 GHz | 7.42 GHz | 6.9% |

Removing the mux's capacitors (G3) brought the line under the budget of 4.95 mA and moved the top of the range at ss from 4.15 to 6.18 GHz. It also made the ring too fast at ff, and the positive errors' points moved out to -0.11 to -0.16. Scaling the band currents down by a third (G3s) only moves the band at tt, and at ss and ff the ring then no longer runs in band 0 at 0.3 V. A smaller cross-pair current with more degeneration (G6s, G8) lets the ring run slower, so the ff end meets its row, but then the ring stops in band 0 at ss, where the band DAC gives less current against the fixed I_x. Cross pairs whose tails follow the band current (H1b, H2b) avoid both ends but take the carry back out to -0.12 and -0.23 at tt, and their frequency flattens at the top of the range.

## The select's window

These are the same decks with the select falling 45, 60 or 69 ps after the later edge (and 63 and 66 ps for F at ss). The window is the range of fall times in which all four points lie within 0.1.

| name | corner | worst point at 45 / 60 / 69 ps | window |
|---|---|---|---|
| T7 | tt | -0.067 / -0.062 / -0.074 | all of 45 to 69 ps |
| F | ss | -0.242 / -0.122 / +0.119 (-0.092 at 63, -0.089 at 66) | 63 to 66 ps run, about 62 to 68 ps by interpolation |
| F | ff | -0.063 / -0.047 / -0.032 | all of 45 to 69 ps |
| G3 | tt | -0.101 / -0.123 / -0.155 | none from 45 to 69 ps |
| G6k | tt | -0.126 / -0.143 / -0.140 | none from 45 to 69 ps |
| G6k | ss | -0.271 / -0.164 / -0.103 | none from 45 to 69 ps |
| G6u | tt | not run / +0.053 / -0.077 | 60 to 69 ps at least |
| G6u | ss | not run / -0.113 / -0.065 | from somewhere between 60 and 69 ps, up to at least 69 ps |
| G6t | ss | not run / -0.134 / -0.083 | from somewhere between 60 and 69 ps, up to at least 69 ps |
| G6w | tt | not run / -0.081 / -0.104 (-0.097 at 65) | up to somewhere between 65 and 69 ps |
| G6w | ss | not run / -0.134 / -0.085 (-0.097 at 65) | from somewhere between 60 and 65 ps, up to at least 69 ps |
| G6w | ff | not run / +0.043 / not run (+0.045 at 65) | 60 and 65 ps run |
| G3 | ss | -0.168 / -0.155 / -0.108 | none from 45 to 69 ps |

For the study's stage (F at ss and ff, T7 at tt) the select must fall 63 to 66 ps after the later edge, set by ss, where the +5 ps point needs at least about 62 ps and the +20 ps point at most about 68 ps. That is a window of a few picoseconds for a select that closes one delay after the later gate. With today's cells the worst points are -0.650, -0.453 and -0.778 at 60 ps and were -0.544, -0.329 and -0.667 at 80 ps, so the select's timing cannot bring them in.

## Why the range is narrow

The main pair can turn the stage over only while its tail current I exceeds the cross pair's fixed current I_x. The cross pair holds its state only while its loop gain I_x R_L / 2V_T stays above one, with the load R_L = S / (I + I_x) set by the replica for a swing S. That needs I_x / (I + I_x) > 2V_T / S, about 0.33 at ss (V_T near 34 mV, S near 0.21 V). The band current must therefore stay between about I_x and 2 I_x at ss. Below it the ring runs too slowly or stops (G3s, G6v), and above it the ring settles to a balanced state with every output at its midpoint, as a free run at ss of P2 with a 5 um emitter capacitor showed (band 4 at 0.6 V, every tap within 2.4 mV differential after 3.6 ns). A faster ring for the same current (G3) moves this window up in frequency but does not widen it. G6k fits its eight bands into the window by a band step of 1.12 instead of 1.155 and band currents at 0.60 of today's. Its lowest frequency at ss (1.48 GHz) lies just above the 1.4 GHz that the tuning bench can measure in band 0 in its 10 ns, and its top at ss (4.51 GHz) lies 13% above the limit, so the margins at ss are small. A stage that keeps its threshold and gain over the bands needs I_x and the degeneration to follow the band current together (I_x R_e and R_L/R_e held constant), which was not tried.

## Operating point

The study needed a nodeset on vbn at tt, and on the copies the operating point fails or converges with changes that should not matter. A check in a copy of the free-run deck at every band and at 0.3 and 0.9 V gave these results.

| name | tt | ss | ff |
|---|---|---|---|
| today's cells | all converge | | |
| G3 | all converge | all converge | all converge |
| G6 without the cross pair (D3) | all converge | | |
| G8 (G3 with 500 uA, 250 Ohm, sink m=5, band currents at 0.71) | fails at 0.9 V in bands 0, 1, 2, 4 and 6 | all converge | all converge |
| G6s with 1 kOhm in each cross-pair emitter and 0.34 pF between them (X1) | fails in band 0 at 0.9 V, band 3 at 0.3 V and band 7 at 0.9 V | not finished | fails in bands 6 and 7 at 0.3 V |

The failures are not the bias cell's, although ngspice names its Q1. In band 2 at 0.6 V at tt, G6s still fails with the cross pairs' tails on an ideal 1.039 V source in place of vbn (a debugging copy of the delay line), without the replica's sink, and without the main pair's degeneration, and it converges only with the cross pairs removed. A nodeset of 1.04 V on vbn makes G6 converge there, and more iterations or more gmin or source steps do not. With an ideal vbn and 20 uA reference in place of the whole bias cell, G6s still fails, and ngspice then names the v2i's replica follower Q1. The debugging copies below localize it.

| G6s, band 2 at 0.6 V, tt, ideal bias | operating point |
|---|---|
| v2i as it is | fails |
| vtn and vld from ideal sources, no v2i | converges |
| the ring's tails on vtn through an ideal buffer | fails |
| the ring's load gates on vld through an ideal buffer | converges |

With the bias cell in place, the load gates behind an ideal buffer also made G8 converge in band 0 at 0.9 V and X1 in band 3 at 0.3 V at tt, both of which fail as drawn. The trouble is the v2i's vld, a high-impedance output of the replica loop that carries every load gate of the line, while ngspice searches for the operating point of a ring with cross pairs. A buffer between the replica loop and the line's loads is the change to try next. It has little headroom there, since vld sits about 1.06 V below vcc at tt and 0.76 V below it at ff, and the replica's own load must stay behind the same buffer. A resistor in series with the load gates of each block, which is a real change, does much the same. With 100 kOhm (rppd, 372 um) between vld and the gates of every stage and of the mux, G8 (G8h) converged at every band and at 0.3 and 0.9 V at tt, ss and ff, and G6s (G6sh) at tt. With 10 kOhm, G8 converged at tt and ff but failed in band 0 at 0.3 V at ss, and G6s failed at 0.3 V in bands 0 to 2 at tt. The resistor and the gates' capacitance make a pole of a few nanoseconds at each block, which v2i_settle would have to be run against. The tuning bench's copy, whose reference starts low and which uses KLU, failed at tt where the free-run copy converged (T7), so a candidate must be checked in every deck that holds the line.

## The best candidate

G6w comes closest. Against today's cells it has these changes.

| cell | device | today | G6w |
|---|---|---|---|
| cml_stage | main pair's emitters | on tail | each through rppd w=1u l=9.3u m=12 (208 Ohm) to tail |
| cml_stage | cross pair | none | npn13G2 Nx=1 on the outputs, tail npn13G2 Nx=6 on vbn over rppd m=6 (about 600 uA) |
| cml_stage, inj_mux | load gates | on vld | on vld through rppd w=1u l=372u (100 kOhm) in each block |
| cml_stage | XC1, XC2 | cap_cmim 8.5 x 8.5 um | removed |
| inj_mux | XM1, XM2 | 20u, ng=4 | 12u, ng=4 |
| inj_mux | XC1, XC2 | cap_cmim 10.8 x 10.8 um | removed |
| v2i | XR1 | l=55.8u (about 0.29 V) | l=46.5u (about 0.25 V) |
| v2i | replica sink | none | sg13_hv_nmos w=4u l=1u m=7 from vrep, gate on nbias (about 140 uA) |
| v2i | XM59 | w=5u | w=7.2u (band currents at 0.69) |
| v2i | XM31 to XM55 | steps of 1.155 | steps of 1.12: 2.57, 3.09, 3.68, 4.34, 5.07, 5.90 and 6.82u |
| delay_line.sp | stages | no vbn | vbn wired as the mux's |

With the select at 60 ps it meets the fitted carry at every corner (-0.026, -0.068 and +0.007), every park (10.3, 2.7 and 24.6 ps at most, the last 0.4 ps from the limit at ff), the range and overlap rows at every corner in the tuning bench's copy, and it draws 4.37 mA at tt against the 4.95 mA allowed. Its operating point converged in every band at 0.3 and 0.9 V at tt, ss and ff on its own, and in every deck that ran. The +5 and +20 ps points at ss miss (-0.102 and -0.134). With the select at 65 ps every point lies within 0.1 at every corner (worst -0.097, -0.097 and +0.045), while 69 ps puts the +20 ps point at tt out again (-0.104), so the select would have to fall within a few picoseconds of 65 ps after the later edge.

## Status

The cells are unchanged, and injection_carry, injection_carry_points and the three park rows stay open with the figures of today's cells at 60 ps. G6w was not put into the cells because its points miss at ss with the bench's select, its window for the select is a few picoseconds wide, and none of stage_delay, mux_delay, bias_op, v2i_gain, v2i_settle, power or the loop benches has run on it. The mux tail's drop across its emitter resistor (mux_delay) will fall with the band currents at 0.69, and the gate resistors add a pole of a few nanoseconds that v2i_settle must be run against. The noise was not simulated. A stage whose threshold and gain follow the band current would widen both the band window and, likely, the select's.
