# Delay line: the injection carries part of the last lap's error

## What failed

The bench `line_lap` runs the delay line (mux and three stages) with its v2i, bias and a standard tap load on every tap and on the reference input. vctrl is held on 2 pF through 10 kOhm, so the pump is idle. The reference and select come from bench sources with 25 ps edges through 250 Ohm and 20 fF. The bench finds the band and vctrl that give 4 GHz, lets the ring settle, and takes one injection about 3.5 ns after the line closes. The select rises 0.3 T ahead of the natural edge and falls 80 ps after the later of the natural and reference edges.

A lap is the sixteen periods from the reference edge at the mux input to the sixteenth natural edge after it. The error is the natural edge less the reference edge at the mux inputs, so a late reference gives a negative error. The carry is the change of the lap's length per picosecond of error. The row takes the slope fitted over the four errors, and each point's own carry is its lap change over its error against a lap injected on time. The errors landed within 0.7 ps of their aims.

| | tt | ss | ff |
|---|---|---|---|
| band, vctrl | 4, 0.616 V | 6, 0.607 V | 2, 0.639 V |
| lap change at -20 ps | +7.71 ps | +5.50 ps | +10.16 ps |
| lap change at -5 ps | +2.27 ps | +1.65 ps | +2.90 ps |
| lap change at +5 ps | -2.77 ps | -1.13 ps | -3.41 ps |
| lap change at +20 ps | -5.54 ps | +3.46 ps | -11.73 ps |
| carry of each point, -20 / -5 / +5 / +20 ps | -0.384 / -0.453 / -0.544 / -0.270 | -0.274 / -0.329 / -0.222 / +0.169 | -0.507 / -0.579 / -0.667 / -0.571 |
| carry, fitted (`injection_carry`, within 0.1) | -0.337 | -0.063 | -0.545 |
| largest point (`injection_carry_points`, within 0.1) | -0.544 | -0.329 | -0.667 |
| ngspice CPU time, whole bench | 118 s | 139 s | 139 s |

The runs are `signoff sim signoff/sulma.toml line_lap --corner tt --out build/signoff/line_tt`, and the same for ss and ff. The second lap after each injection moves by under 0.03 ps, so the whole carry lands in the next lap. A hand run of the carry at tt with a 2 ps time step instead of 3 ps gave -0.338, with every point within 0.005 of the 3 ps run.

The carry is not linear. At tt it is largest near zero error (-0.54 at +5 ps against -0.27 at +20 ps), as the closed loop showed ('Phase step: the transistor loop against the discrete-time model', section 'A carry in the model'). At ss the lap lengthens at both -20 and +20 ps, so the fitted slope of -0.063 meets its row while single points reach -0.33. For that reason the worst single point has a row of its own.

## Cause

The stages and the mux run at 4 GHz without reaching their static swing. Every node keeps some memory of how long it sat at its last level, so a reference that comes late leaves the mux output low for longer, and the injected edge and the edges after it start from further away. We ran hand copies of the `running` and `park_1p3ns` decks of each corner with the inner nodes saved. The table gives the first stage's output just before the injected edge, and how much later each block passed the edge after a park of 1.3 ns than after an on-time injection.

| | tt | ss | ff |
|---|---|---|---|
| t1 differential level, running ring | 0.189 V | 0.171 V | 0.192 V |
| t1 differential level, after the park | 0.289 V | 0.244 V | 0.337 V |
| share of the static swing reached while running | 65% | 70% | 57% |
| mux output's first edge, park less running | +11.0 ps | +5.0 ps | +20.5 ps |
| each stage, park less running | +5.3 to +5.6 ps | +3.0 to +3.6 ps | +10.0 to +10.2 ps |

In these runs the corner whose ring reaches the smallest share of its swing (ff, band 2, low tail current) has the largest carry, and ss, in band 6, the smallest. A small error moves each node's starting level by a fraction of the same memory, which gives the carry near lock.

The +20 ps point at ss has a second cause. There the reference comes 20 ps ahead of the natural edge, the injected edge reaches the ring input 110 ps after the reference, and the select returns to the ring input only 10 ps before that input falls. That fall then takes 47.4 ps through the mux instead of 36.8 ps, which lengthens the lap. The select cell falls about 109 ps after a reference that is the later edge at ss ('Select closed too slowly by the reference gate', section 'Fix'). If it closes as long after a natural edge that is 20 ps late, it returns after the ring input has fallen.

## Keep-alive on the mux's data-pair tails

ring_tail and ref_tail float while their pair is deselected. As a study, and not as a change of the cell, we gave each tail a keep-alive on a copy of the netlist in the run folder: an npn13G2 (Nx=1) with its base on vbn over a 37.2 um rppd, like the edge gate's keep-alive (about 24 uA), and then over one 9.3 um unit (roughly four times the current). The bench ran with `--carry-only --netlist` on the copy, at tt in build/signoff/line_keepalive and line_keepalive_100u and at ss in line_keepalive_ss, with the corner's header from the bench's own run.

| keep-alive | corner | carry, fitted | carry of each point, -20 / -5 / +5 / +20 ps |
|---|---|---|---|
| none | tt | -0.337 | -0.384 / -0.453 / -0.544 / -0.270 |
| 37.2 um emitter resistor | tt | -0.319 | -0.359 / -0.418 / -0.493 / -0.263 |
| 9.3 um emitter resistor | tt | -0.301 | -0.345 / -0.387 / -0.450 / -0.245 |
| none | ss | -0.063 | -0.274 / -0.329 / -0.222 / +0.169 |
| 37.2 um emitter resistor | ss | -0.049 | -0.254 / -0.305 / -0.187 / +0.174 |

The keep-alive takes off about a tenth of the carry, and the larger current barely more. The floating tails are not the main cause, and the keep-alive is not a fix on its own.

## With the select at 60 ps

The bench's select now falls 60 ps after the later edge instead of 80 ps, because the select cell must close within 69 ps of a reference that is the later edge at 4 GHz. The tables above are from the bench at 80 ps. The runs `signoff sim signoff/sulma.toml line_lap --corner tt --out build/signoff/base60_tt`, and the same for ss and ff, found the same bands and vctrl and gave these figures.

| | tt | ss | ff |
|---|---|---|---|
| carry of each point, -20 / -5 / +5 / +20 ps | -0.380 / -0.445 / -0.518 / -0.650 | -0.297 / -0.362 / -0.446 / -0.453 | -0.504 / -0.573 / -0.633 / -0.778 |
| carry, fitted (`injection_carry`) | -0.515 | -0.378 | -0.641 |
| largest point (`injection_carry_points`) | -0.650 | -0.453 | -0.778 |

Every point moves further from zero, and the +20 ps point most. At ss that point is now negative like the others, since the ring input is reselected well before it falls, so the fitted carry at ss no longer meets its row. Stages with hysteresis and the window of fall times they leave for the select are in 'Delay line: limits of the fixed-current hysteresis stage'.

## Status

Open at every corner. The carry comes from the line's incomplete swing, so it belongs to cml_stage and inj_mux, not to the select or the pump. A fix needs nodes that settle close to their final level within a half period, for example a swing clamped well inside what the load would reach, with the delay set by something other than the load's time constant. `sulma.line_lap.carry` returns the fitted carry at a corner, for the model bench to use.
