# Delay line: a study of the injection's carry and the park slip

The carry and the park slip both come from the line's incomplete swing ('Delay line: the injection carries part of the last lap's error', section 'Cause'). This study compared changes to cml_stage, inj_mux and the v2i's replica on netlist copies. Only one kind of change brought the carry within 0.1 and the park slips under 25 ps: a stage with hysteresis, made of a degenerated main pair and a cross-coupled pair on the outputs. Load width, swing, load capacitance, a Schottky clamp and the keep-alive left the fitted carry between -0.24 and -0.44 at tt.

The best candidate has its cross pair on a fixed 600 uA from vbn and 200 Ohm of degeneration. It meets every carry and park row at tt and ff, and the parks at ss. At ss the +5 and +20 ps points miss, and they move with the select's return to the ring input: with the select falling 60 or 70 ps after the later edge instead of the bench's 80 ps, only one point misses, by 0.022 or 0.041. It costs 1.21 times the line's current at tt (1.45 at ff, 1.10 at ss), the ring stops at the top of band 7 at ss, the mux's swing falls to about the stage's threshold, and its operating point needs a nodeset in simulation. No candidate met the carry, the parks, the tuning range and the power together at all three corners, and the cells are unchanged.

## Method

Every candidate is a copy of the bench's cell netlist (bias, v2i, inj_mux, cml_stage from `make netlists`) with the devices below changed. It ran through the functions of `sulma/line_lap.py` with the same timeline, errors and parks, but through a copy of the bench deck that feeds the line from its own zero-volt source. That source gives the line's supply current, averaged over whole periods of the free ring at the operating point (3 stages and the mux, without the tap loads). The same driver copy also takes one free run in band 0 at vctrl 0.3 V and one in band 7 at 0.9 V, the ends used by the tuning bench. A free run with fewer than three ring edges after 2.4 ns counts as no figure (the ring is under about 1.3 GHz there, or stopped). Band overlap was not checked on any candidate. The driver copy can also move the select's fall after the later edge, which the bench holds at 80 ps. The copies of the driver and the deck are kept in build/study beside the run folders and are not part of the project.

The run folders are `build/signoff/study_NAME_CORNER`, and each holds its decks, logs and a `study.json` with the figures. The baseline also ran as `signoff sim signoff/sulma.toml line_lap --corner tt --out build/signoff/study_base_tt` and gave the figures of the existing notes to the last digit. The ss and ff runs used headers written by hand with the corner sections of signoff/sulma.limits.toml.

## Candidates at tt

Carry points are at -20, -5, +5 and +20 ps of error. Slips are for parks of 0.25, 1.3 and 20 ns. The base line draws 4.65 mA (11.6 mW at 2.5 V). Every hysteresis candidate has the stages' load capacitors removed, 300 Ohm of degeneration, a cross pair whose tail copies the main tail, and a swing of 300 mV, unless its row says otherwise.

| candidate | folder | band, vctrl | line current | carry, fitted | carry of each point | park slips | band 0 at 0.3 V / band 7 at 0.9 V |
|---|---|---|---|---|---|---|---|
| base | study_base_tt | 4, 0.616 V | 4.65 mA | -0.337 | -0.384 / -0.453 / -0.544 / -0.270 | 29.4 / 42.9 / 43.1 ps | 1.98 / 6.36 GHz |
| loads at half width (stages, mux, replica) | study_w2_tt | 4, 0.704 V | 4.84 mA | -0.323 | -0.336 / -0.401 / -0.497 / -0.295 | 20.1 / 24.7 / 27.2 ps | 1.87 / 6.29 GHz |
| swing 400 mV, load capacitors 0.75 of the area | study_sw400_tt | 4, 0.506 V | 4.39 mA | -0.438 | -0.475 / -0.544 / -0.651 / -0.383 | 44.2 / 69.0 / 68.4 ps | 2.08 / 6.54 GHz |
| swing 225 mV, load capacitors 1.33 of the area | study_sw225_tt | 4, 0.704 V | 4.85 mA | -0.240 | -0.318 / -0.384 / -0.441 / -0.144 | not run | 1.86 / 6.23 GHz |
| load capacitors at half the area | study_c2_tt | 1, 0.621 V | 2.94 mA | -0.359 | -0.464 / -0.538 / -0.662 / -0.230 | not run | 3.05 / 9.45 GHz |
| keep-alive on both data-pair tails (37.2 um) | study_keep_tt | 4, 0.626 V | 4.73 mA | -0.319 | -0.359 / -0.418 / -0.493 / -0.263 | 29.4 / 43.6 / 43.8 ps | not run |
| Schottky clamp, stage capacitors removed | study_sch_c0_tt | 6, 0.623 V | 6.13 mA | -0.350 | -0.297 / -0.373 / -0.480 / -0.392 | not run | not run |
| hysteresis, cross pair at 0.42 of the tail | study_hyst_c0_tt | 6, 0.569 V | 7.65 mA | -0.008 | -0.017 / -0.025 / -0.071 / +0.004 | 1.1 / 2.2 / 6.2 ps | no figure / 4.47 GHz |
| hysteresis, cross pair at 0.25 of the tail | study_hyst_x25_tt | 4, 0.552 V | 5.29 mA | -0.108 | -0.120 / -0.141 / -0.205 / -0.090 | not run | 2.15 / 5.08 GHz |
| hysteresis at 0.42, loads at half width | study_hyst_w2_tt | 4, 0.659 V | 6.05 mA | -0.061 | -0.047 / -0.057 / -0.128 / -0.070 | not run | 2.15 / 4.50 GHz |
| hysteresis at 0.42, swing 250 mV | study_hyst_s250_tt | 4, 0.716 V | 6.22 mA | +0.000 | -0.028 / -0.038 / -0.067 / +0.031 | not run | 2.15 / 4.81 GHz |
| hysteresis at 0.42, swing 250 mV, loads at half width | study_hyst_s250_w2_tt | 3, 0.574 V | 5.04 mA | -0.049 | -0.054 / -0.066 / -0.127 / -0.039 | not run | 2.55 / 4.50 GHz |
| hysteresis at 0.42, swing 200 mV, loads at half width | study_hyst_s200_w2_tt | 2, 0.533 V | 4.11 mA | -0.015 | -0.068 / -0.085 / -0.094 / +0.041 | 3.4 / 3.2 / 5.7 ps | 3.02 / 4.50 GHz |
| hysteresis at 0.42, swing 200 mV, 200 Ohm | study_hyst_s200_tt | 1, 0.752 V | 3.92 mA | -0.127 | -0.114 / -0.144 / -0.243 / -0.131 | not run | 2.92 GHz / ring stopped |

The parks of the 200 mV candidate with half-width loads ran in `study_hyst_s200_w2_p_tt`, and those of the first hysteresis candidate in a second run in its own folder.

Half-width loads need more gate drive for the same resistance, so they sit deeper in triode. That takes up to 16 ps off the park slip but barely moves the carry. A larger swing, which takes the loads closer to saturation, makes both worse, and a smaller swing helps a little. Smaller load capacitors only move the ring to a lower band. The Schottky clamp (two schottky_nbl1 with Nx=20 in anti-parallel across each output pair of the stages and the mux, replica target 500 mV) conducts too gradually to hold a level. With the load capacitors at half their area the ring gave only 3.82 GHz in band 7 at 0.6 V (study_sch20_500_c2_tt), and with the stages' capacitors removed the carry is as before. The keep-alive repeats the earlier finding of a tenth.

## What the hysteresis does

The hysteresis is made with a degenerated main pair and a cross-coupled pair on the outputs. The main pair needs an input of about I_x R_e to overcome the cross pair's current I_x, so its threshold is h = I_x R_e, against a static swing S. The stage is slower for the same current and capacitance, so the load capacitors come out and the swing goes down to hold the power. In the runs the carry follows h/S. Where our estimate from the tail currents puts it near 0.25 (cross pair at 0.25 of the tail, and 200 mV with 200 Ohm) the fitted carry is -0.11 to -0.13 with points to -0.24, and near 0.5 to 0.6 it lies within 0.05.

We expected the nodes to settle fully, and they do not. Over the running ring against the parked one, the swing at the mux's ring input rose from 74% to 83% of its parked level at tt, and at the mux output from 63% to 84% (first hysteresis candidate against the base, from the `running` and `park_20ns` tables). That alone does not explain a carry near zero. The likely reason is the cross pair's regeneration, which starts each output edge from the moment its input passes the threshold rather than from where the output sat, but this was not traced.

## ss and ff

In the first hysteresis candidates the cross pair's tail is a copy of the main tail, so I_x grows with the band current while S is held by the replica. h/S then rises with the current, and the ring slows down towards the top of every band. The band 7 ends of the six that ran there lie at 4.47 to 5.08 GHz at tt, against 6.36 GHz for the base, and the seventh stops there.

| candidate | corner | folder | result |
|---|---|---|---|
| base | ff | study_base_ff | band 2, 0.639 V, 4.29 mA, carry -0.545, points -0.507 / -0.579 / -0.667 / -0.571, slips 48.4 / 72.9 / 73.5 ps, band ends 2.80 / 7.69 GHz |
| cross pair at 0.42 of the tail | ff | study_hyst_c0_ff | band 4, 0.714 V, 7.37 mA, carry -0.143, points -0.079 / -0.095 / -0.182 / -0.201, slips 10.8 / 29.6 / 33.9 ps, band ends 2.20 / 4.82 GHz |
| cross pair at 0.42 of the tail | ss | study_hyst_c0_ss | no 4 GHz: band 7 gives 3.63 GHz at 0.6 V and 3.76 GHz at 0.9 V |
| swing 200 mV, loads at half width | ff | study_hyst_s200_w2_ff | too fast: band 0 gives 4.17 GHz at 0.6 V and 3.79 GHz at 0.3 V, band 7 5.82 GHz at 0.9 V |
| swing 200 mV, loads at half width | ss | study_hyst_s200_w2_ss | no 4 GHz: bands 4 to 7 all give 3.33 to 3.39 GHz at 0.6 V, band 0 2.31 GHz at 0.3 V, band 7 3.28 GHz at 0.9 V |

A cross pair on a fixed current keeps h/S constant over the bands, because h = I_x R_e and S both come from rppd resistors and the bias's reference current. These candidates take the cross pair's tail from vbn and add a sink of a quarter of its current to the replica, so the replica still holds the stage's static swing. The line's operating point then fails in the bias cell (time step too small at Q1) unless the deck gives vbn a nodeset, 1.05 V at tt and 0.95 V at ss (ff converged without one, and the ff runs below had 1.05 V). Those runs used their own copy of the deck with the nodeset. We ran two of them at 250 mV: 300 Ohm with 400 uA, and 200 Ohm with 600 uA (the same h, more gain).

| candidate | corner | folder | band, vctrl | line current | carry, fitted | carry of each point | park slips | band 0 at 0.3 V / band 7 at 0.9 V |
|---|---|---|---|---|---|---|---|---|
| 300 Ohm, 400 uA | tt | study_fix_s250_n_tt | 3, 0.643 V | 5.30 mA | +0.038 | -0.032 / -0.044 / -0.026 / +0.108 | 1.5 / 1.2 / 4.3 ps | 2.30 GHz / ring stopped |
| 300 Ohm, 400 uA | ff | study_fix_s250_n_ff | 1, 0.709 V | 5.47 mA | -0.036 | -0.007 / -0.010 / -0.068 / -0.062 | 1.0 / 0.3 / 4.6 ps | 2.97 / 6.62 GHz |
| 300 Ohm, 400 uA | ss | study_fix_s250_n_ss | ring stopped in band 4 at 0.6 V | | | | | no figure / ring stopped |
| 200 Ohm, 600 uA | tt | study_fix_r200_tt | 3, 0.495 V | 5.62 mA | -0.012 | -0.001 / -0.005 / -0.094 / -0.018 | 0.4 / 0.5 / 5.6 ps | 1.94 / 6.61 GHz |
| 200 Ohm, 600 uA | ff | study_fix_r200_ff | 1, 0.708 V | 6.22 mA | -0.024 | +0.017 / +0.019 / -0.031 / -0.064 | -0.1 / -1.8 / 6.0 ps | 2.36 / 7.92 GHz |
| 200 Ohm, 600 uA | ss | study_fix_r200_ss, parks in study_fix_r200_p_ss | 5, 0.462 V | 5.54 mA | +0.179 | -0.043 / -0.064 / +0.212 / +0.388 | 0.5 / -1.8 / -0.1 ps | no figure / ring stopped |

With 300 Ohm the ring stops in band 7 at 0.9 V at tt and settles to a balanced state, and at ss it stops already in band 4. The stage's gain is the cause. With R_e fixed, the main pair's gain R_L/R_e falls as the load resistance R_L = S/(I + I_x) falls with the band current, and the cross pair's negative conductance (I_x/4V_T) does not grow with it. The ring stops where the loop gain of the four delays drops below one. The 200 Ohm candidate has 1.5 times the gain and runs in band 7 at 0.9 V at tt and ff, but still stops there at ss.

With 200 Ohm every carry figure and every park slip is met at tt and ff. At ss the parks are met and the negative errors' points too, but the +5 and +20 ps points are not. There the ring input falls only 85 ps after the natural edge at +20 ps, because the stages are fast at ss, and the select returns 87 ps after the natural edge, 2 ps after the ring input has fallen. This is the second cause that the carry note found at ss. The same ss deck with the select falling 40 ps after the later edge (study_fix_r200_sel40_ss) gave a carry of -0.178 and points of -0.068 / -0.099 / -0.229 / -0.277. The positive points then swing from +0.39 to -0.28 with the select's return alone.

| select falls after the later edge | folder | carry, fitted | carry of each point |
|---|---|---|---|
| 40 ps | study_fix_r200_sel40_ss | -0.178 | -0.068 / -0.099 / -0.229 / -0.277 |
| 60 ps | study_fix_r200_sel60_ss | -0.064 | -0.065 / -0.095 / -0.122 / -0.059 |
| 70 ps | study_fix_r200_sel70_ss | +0.044 | -0.056 / -0.083 / +0.009 / +0.141 |
| 80 ps (the bench's) | study_fix_r200_ss | +0.179 | -0.043 / -0.064 / +0.212 / +0.388 |

At 60 ps only the +5 ps point misses (by 0.022), and at 70 ps only the +20 ps point. A return between the two may meet every point at ss, but no such run was made, and the window would be a few picoseconds wide.

## The candidate to carry forward

The 200 Ohm candidate is the one to develop, but it is not ready for the cells. Its changes against the present cells are these.

| cell | device | present | candidate |
|---|---|---|---|
| cml_stage | XQ1, XQ2 emitters | on tail | each on its own node, with rppd w=1u l=9.3u m=12 (about 200 Ohm) to tail |
| cml_stage | cross pair | none | XQx1 (C out_p, B out_n) and XQx2 (C out_n, B out_p), npn13G2 Nx=1, emitters on cross_tail |
| cml_stage | cross-pair tail | none | npn13G2 Nx=6, base on vbn, rppd w=1u l=9.3u m=6 to vss (about 600 uA) |
| cml_stage | XC1, XC2 | cap_cmim 8.5 x 8.5 um | removed |
| cml_stage | ports | no vbn | vbn added, wired in delay_line.sp like the mux's |
| v2i | XR1, replica reference | rppd l=55.8 um (300 mV) | l=46.5 um (250 mV) |
| v2i | replica sink for the cross pair | none | sg13_hv_nmos w=4u l=1u m=7 on nbias, drain on vrep (about 140 uA, near a quarter of the cross pair's current) |

The mux and its loads are unchanged. Before this goes into a cell, the stage's gain must hold over the whole band range at ss (for example with a degeneration that follows the load, R_e a fixed fraction of S/I), the select must return to the ring input early enough at ss, and the power must come down.

## Cost and open points

- Power. The 200 Ohm candidate draws 5.62 mA at tt (1.21 times the base line) and 6.22 mA at ff (1.45 times the base's 4.29 mA). At ss it draws 5.54 mA, 1.10 times the base's 5.02 mA (study_base_ss, a run of the carry alone, which gave the figures of the existing note). Of all the hysteresis candidates only the 200 mV one with the cross pair on the tail stayed under the base (0.88 at tt), and it fails the tuning at ss and ff. A 200 mV version of the fixed-current candidate would draw less, but its operating point failed at tt with both nodesets (study_fix_r200_s200_tt, study_fix_r200_s200_n95_tt).
- Tuning. The 200 Ohm candidate spans 1.94 to 6.61 GHz at tt and 2.36 to 7.92 GHz at ff. At ss band 0 at 0.3 V runs under about 1.3 GHz and band 7 at 0.9 V stops, so the band 7 end fails there, although band 5 reaches 4.19 GHz at 0.6 V. Band overlap was not checked, and the band DAC will need new currents.
- Swing of the mux. The mux keeps its loads and takes its swing from the same replica, whose target now includes the cross pair's current. Its parked output fell to 0.12 V differential at tt, about the stage's threshold h (600 uA times 200 Ohm), and it swings 0.21 V peak to peak while running. We tried the mux's loads at half width with its capacitors at half their area, which doubles its swing at about the same time constant (study_fix_r200_mux_tt). The line then ran in band 2 at 0.574 V on 5.11 mA (1.10 times the base), with band ends of 2.59 and 7.41 GHz and park slips of 7.8, 11.9 and 14.9 ps, but the carry fell back to -0.106 with points of -0.077 / -0.089 / -0.188 / -0.128. With the mux's capacitors removed as well (study_fix_r200_mux0_tt) the ring ran too fast for the bands: 4.08 GHz in band 0 at 0.6 V and 3.41 GHz at 0.3 V, so the search stopped without a carry figure. A cross pair on the mux's outputs alone (npn13G2 Nx=1, tail Nx=3 on vbn with rppd m=3, about 300 uA, no degeneration, study_fix_r200_muxx_tt) raised its swing but gave a carry of -0.061 with points of -0.041 / -0.051 / -0.139 / -0.075, park slips of 2.8, 4.0 and 8.1 ps and 6.09 mA. The mux without hysteresis keeps most of the remaining memory, and a mux that keeps enough swing without bringing the carry back was not found.
- Start. The fixed-current candidates need a nodeset on vbn in simulation. A cell version must load vbn's follower less, or take the cross pair's current from a reference of its own, and the bias cell's start must be checked again ('Bias cell at ff and -40 C', 'Time step too small in the bias cell at ff').
- Select. At ss the +5 and +20 ps points depend on when the select returns. The select cell closes about 109 ps after a reference that is the later edge at ss ('Select closed too slowly by the reference gate', section 'Fix'), later than the bench's 80 ps. With this stage it would have to close 60 to 70 ps after the later edge at ss, and with little spread.
- Noise. Jitter and phase noise were not simulated. A stage with hysteresis switches on a flatter part of its input's edge, so each stage's noise will rise, and the noise budget needs a run before any cell is changed.
