# SULMA

SULMA is a 3.0 to 4.0 GHz multiplying DLL for the transmitter clock of a 6 to 8 Gb/s half-rate serial
link on IHP SG13G2. It multiplies a 187.5 to 250 MHz reference by 16. The oscillator is a ring of three
HBT CML stages closed through a CML injection multiplexer, and every sixteenth rising edge of the ring is
replaced by the reference edge, so the ring's own phase noise accumulates for at most 16 cycles. The loop
trims the ring's period so that its sixteenth edge (the natural edge) would arrive together with the
reference edge. Both edges are compared where they meet, at the multiplexer's two data inputs, through two
identical edge gates armed by one signal.

This release holds the analog core as transistor schematics, the SystemVerilog logic that calibrates and
supervises it, and a real-number model of the core that runs the logic. The closed loop is signed off in
the specification's two-run form: a settling run with a behavioural ring and dividers and the transistor
edge gates, converters, PFD and pump, and a transistor run of the whole core started in lock. The noise
budget, the drawn delay line, the logic's OpenROAD flow and the datasheet come later. `signoff/pending`
lists everything that is not met or not built yet, with its best figure.

## Block diagram

```
 ref ─► cmos2cml ─┬──────────────────────► inj_mux ─► cml_stage ─► cml_stage ─► cml_stage ─┐
                  │                          ▲ sel                                         │ t3
                  └► edge_gate ─► cml2cmos ─► pfd ─► charge_pump ─► vctrl ─► v2i ─► tails
 t3 (mux ring input) ► edge_gate ─► cml2cmos ─┘       ▲ cap_cmim 2 pF          ▲ band[2:0]
 t0 ─► cml_div2 ─► cml_div2 ─► cml2cmos ─► tspc_div4 ─► cmos2cml ─► select ─► sel, win (arms both gates)
 t2 ─► select (window flop)                                               └─► missed ─► cml2cmos ─► logic
 t1 ─► out_buffer ─► serializer input stage
```

| cell | supply | job |
|---|---|---|
| `bias` | vcc, vdd | resistor-referenced unit current (100 uA), the CML low level, 20 uA references; pd holds its core and references off and vbn at vss |
| `cmos2cml` | vcc, vdd | CMOS to CML for the reference (with an enable that holds it low) and the terminal count; pd takes its cascode bases low |
| `cmos2cml_static` | vcc, vdd | the same at about a quarter of the power, for the gate clear, mask and open |
| `cml_stage` | vcc | HBT differential delay with PMOS loads whose swing a replica loop holds at 300 mV, 107 fF loads |
| `inj_mux` | vcc | out = sel ? ref : ring, the fourth delay of the ring, with a tail of its own degeneration |
| `v2i` | vdd, vcc | vctrl to tail current, decoded 3-bit band DAC, replica loop for the loads; pd holds vtn at vss |
| `select` | vcc | window clocked by t2, select closed once both gates have set or by a backstop (a ramp in a parked window), missed window, skip, mask, open retimed on t2, park |
| `edge_gate` | vcc | CML latch set by its data's rising edge while armed by the window, cleared by the counter |
| `cml_div2` | vcc | CML divide-by-2 with reset, two in a chain |
| `cml2cmos` | vcc, vdd | CML to 1.2 V CMOS, four identical instances; pd opens its inputs and holds its followers off |
| `tspc_div4` | vdd | TSPC divide-by-4 Johnson counter: f/16 clock, terminal count, gate clear; while align is high it restarts its count on the reference |
| `pfd` | vdd | dynamic tri-state PFD with identical halves, a three-gate reset with a delay set by the pump's switching, full-swing outputs from stacks of their own, and a clear input |
| `charge_pump` | vdd | differential pump with a dummy buffer, hold, preset switch, 7-bit current code (two octave bits over a 5-bit mantissa) |
| `preset_dac` | vcc, vdd | 5-bit DAC of 0.3 to 0.9 V on the pump's preset input, with a reference of its own |
| `out_buffer` | vcc | CML buffer into the serializer's clock input |

Each cell is an xschem schematic in `cells/`. `spice/delay_line.sp` closes the ring and
`spice/mdll_core.sp` wires the loop. The HBT blocks run from vcc = 2.5 V and the CMOS blocks from
vdd = 1.2 V. Each tap of the line carries one standard load: t0 the divider, t1 the output buffer, t2 the
select and t3 the ring's edge gate.

The core's ports are the logic's outputs ref_en, open, align, park, pfd_rst, mask, hold, pre_en, pd,
the preset code p0 to p4, the band b0 to b2 and the pump code c0 to c6, with the reference ref; its
outputs are out_p and out_n, clk16 and missed for the logic, and vctrl; its supplies vcc, vdd and vss. pd
turns the bias cell's core off and drives its mirror gates and the pump's and the v2i's reference
diodes to their off rails, holds vbn and vtn at vss, so that every CML and line tail and the output buffer
are off, and takes the CMOS-to-CML converters' cascode bases low. In the CML-to-CMOS converters it opens a
switch in each input and holds the follower's base at vss, because otherwise the followers' outputs rise to
about 2 V on 1.2 V devices, and it holds the comparator's gates, tail and output low. The switches close
once each converter's own bias runs. The preset DAC stays on and holds vctrl through the pump's preset
switch, because its start after a supply ramp takes longer than the logic's bias settle (preset_powerup).
Entered from the running core, power-down draws 254.4 uW at tt (211.8 uW at ss, 338.1 uW at ff), and after
pd falls the bias and tails are back within 120.0 ns at tt, 167.6 ns at ss and 84.0 ns at ff, inside the
logic's bias settle of 400 ns (bench `power_down`, schematic, `signoff sim` runs of this release).

## Logic and model

The logic (`rtl/`, synthesisable SystemVerilog) holds the line open while the bias settles, then
calibrates by counting with injection off: the band, the preset code and the pump's current code for a
loop gain inside the window around 0.135. It re-phases the running ring onto the reference (the counter
aligned to a reference edge, then one parked injection), detects lock and loss of lock, and keeps the ring
running in holdover on the preset DAC when a window is missed or the reference is lost. The line stops only
at power-down. Its registers select
power-down, injection and forced holdover. `rtl/README.md` has its ports, registers, clock domains and
calibration steps.

The model (`model/`, real-number SystemVerilog) wraps that logic in block models of the line, mux,
select, dividers, v2i, PFD, pump, capacitor and preset DAC, with assertions on runt pulses and on an
illegal mode change. It reads its parameters from a file of each corner in `model/params/`, which
`make params` generates from the model bench's block measurement on the schematics
(`sulma/model_measure.py`). The logic bench runs on all three files, and the model bench fails when the
file of its corner no longer matches its own measurement. `model/README.md` describes the parameter files
and the runner `model/tb_lock.sv`, which runs in Icarus Verilog.

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice with the kit's
models, or from the real-number model where the table says so. Unless a row names another run, the
figures come from `.ci/run` on a clean clone of commit 4214c8c with an empty HOME, which runs
`signoff run signoff/sulma.toml`. The plots come from the run of a307c1a, before the re-phase on a running
ring. The band DAC of the v2i was rebuilt from equal units after 4214c8c (`doc/notes/v2i-band-steps-hot.md`). v2i's M59 then went from 5 to 4.85 um, which raised every band's current by about 3% so that band 7 reaches above 4.031 GHz at the preset DAC's top code at ss (`doc/notes/v2i-band-7-top-at-ss.md`). The Blocks table's tuning, band_top, v2i and mux rows and the power bench's figures come from `signoff sim` runs on those cells, the logic bench's figures from `signoff sim ... logic` on the parameter files measured from them, and the other figures below are still those of 4214c8c. The corners are tt (1.2 V, 2.5 V, 25 C), ss (1.14 V, 2.375 V, 125 C, slow passives and HBT) and
ff (1.26 V, 2.625 V, -40 C, fast passives and HBT). The specification's limits are in
`signoff/sulma.limits.toml`, and the project's own rows in `signoff/sulma.toml`. `doc/crossings.rst` has
the blocks at the crossings of these corners.

### Closed loop

The bench `loop` runs the specification's two-run form at both reference ends. It keeps the band that
needs vctrl nearest mid-scale, and sets the pump code that the logic's count would pick at the corner
(the pump law and capacitor measured there, the charge gain taken as 1.03). The preset DAC drives vctrl
through the pump's preset switch, and every run drives its code. Its settling run starts from the lowest
code that puts the natural edge more than 50 ps early and runs 36 comparisons with a behavioural ring and
dividers, fitted at the corner to two runs of the whole core held at two codes, around the transistor
edge gates, converters, PFD, pump and capacitor. Its transistor run restarts the whole core as the logic
does: the line closes and runs free on the DAC, align and one parked injection bring it onto the
reference, and three laps later the preset switch opens, a small charge trims vctrl from the DAC's step
(about 19 mV) to 5 ps early of the fit's lock point, and the pump and the PFD are released. It runs ten
comparisons, and the rows judge the last eight. At 250 MHz it goes on with a 20 ps step of the
reference's period for eight more comparisons.

| figure | limit | run | tt 187.5 / 250 MHz | ss 187.5 / 250 MHz | ff 187.5 / 250 MHz |
|---|---|---|---|---|---|
| pump code | | | 70 / 80 | - / - | - / - |
| phase error at the start | at least 50 ps | settling | 97.7 / 73.2 ps | - / - | - / - |
| largest error, last 8 cycles | at most 7 ps | settling | 1.10 / 0.80 ps | - / - | - / - |
| first compared error after the restart | at most 30 ps | transistor | 11.8 / 5.85 ps | - / - | - / - |
| largest error, last 8 cycles | at most 7 ps | transistor | 2.70 / 3.17 ps | - / - | - / - |
| vctrl drift, last 8 cycles | at most 2 mV | transistor | 1.02 / 1.98 mV | - / - | - / - |
| reference spur, untrimmed | at most -30 dBc | transistor | -22.4 / -31.1 dBc | - / - | - / - |
| offset at the mux inputs, natural less reference edge | (1 ps systematic budget) | transistor | -3.54 / -4.11 ps | - / - | - / - |
| pump's correction, vctrl change against the error | positive | transistor | +0.084 / +0.077 mV/ps | - / - | - / - |
| periods without exactly 16 output edges | none | transistor | 0 / 0 | - / - | - / - |
| power, both supplies | at most 60 mW at 4 GHz | transistor | 54.6 / 58.5 mW | | |
| period-step response against the model | within 20% | transistor and model | - / 31.0% | - / - | - / - |
| loop gain fitted to the response against the model's | within 5% | transistor and model | - / 4.60% | - / - | - / - |

The step's response is held against the time-step model with the corner's K (the measured pump law,
capacitor, charge gain and free-ring slope at the run's codes) and the line's carry from the corner's
parameter file (-0.515 at tt). A least-squares fit of K and the carry to the transistor response gives
0.1765 and -0.228, so the model's K is the loop's within 4.6% while the loop's carry is smaller than the
line's bench gives, and the response stands 31.0% from the model's (`doc/notes/model-step-and-fitted-gain.md`).
The table's tt figures come from CI's clean-clone run of 4214c8c. On the current cells the spur at tt
misses at both frequencies: -23.6 dBc at 187.5 MHz and -29.35 dBc at 250 MHz (signoff sim loop at tt,
schematic), so the -31.1 dBc above no longer holds. Three recorded mends of the select's runt at the edge
gates' clear, the largest term at 250 MHz, each removed it and raised that figure to -27.2 to -28.2 dBc (the
same bench, schematic), because the runt had cancelled part of the sawtooth of the injection step; -29.35 dBc
is the best figure and misses the row (`doc/notes/spur-select-clear-runt.md`). At ss the whole core's
transient operating point stops with a time step too small in the select (held run at 250 MHz) and in the bias
cell, so no run gives a figure. At ff the held runs compare no ring edge within a quarter period of the
reference: the first lap after the parked injection runs 74 ps slow at ff (park_slip_mid), the next injection
cuts, and the ring loses its cycle. All of this is open in `signoff/pending`.

### Model

The bench `model` measures the blocks at each corner (`sulma/model_measure.py`), including the line's carry
from the `line_lap` decks, compares them with the committed parameter file of the corner, and runs the
logic with the model on its own measurement from an initial vctrl of 0 V, vdd/2 and vdd at both reference
ends, and with the band forced to each neighbour that can reach the frequency. Bandwidth and peaking come
from the time-step model of the loop with the corner's K and carry (`sulma/model_analysis.py`).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| the line's carry, from `line_lap` | | -0.515 | -0.378 | -0.641 |
| the first lap's slip after a 1.3 ns park, from `line_lap` | | 43.0 ps | 22.0 ps | 73.6 ps |
| lock time from reset, worst | at most 10 us | 9.36 us | 9.35 us | 9.75 us |
| loop bandwidth, lowest | at least 4 MHz | 2.72 MHz | 3.03 MHz | 2.35 MHz |
| loop bandwidth, highest | at most 12 MHz | 3.82 MHz | 4.26 MHz | 3.43 MHz |
| jitter-transfer peaking, over all output edges | at most 0.5 dB | 7.48 dB | 4.36 dB | 11.21 dB |
| charge of the PFD and pump near lock, per Icp times the offset | 0.95 to 1.05 | 1.046 | 1.030 | 1.050 (1.0504) |
| committed parameter file against the measurement | at most 2% | 0% | 0% | 0% |

The logic sets the pump's code from its count, which sees Icp K_dl / C alone, so the PFD and pump must
deliver Icp times the offset near lock as a property of the design. The PFD's reset lasts long enough for
the pump's switches to reach their rails (326 ps at tt), and both switches of a pair follow one edge
(`doc/notes/pfd-reset-for-pump.md`, `doc/notes/charge_pump-one-edge-drivers.md`). The count takes the
charge gain as 1.03 and aims at 0.142 (`doc/notes/loop-pfd-pump-pair.md`).

With no carry the model meets every bandwidth and peaking row at every corner (4.35, 4.35 and 4.09 MHz
lowest, 0.49, 0.48 and 0.47 dB, from `signoff sim signoff/sulma.toml model` before the carry was wired in).
With the line's measured carry the loop has a second pole near -c, so at every corner it is slower and
peaks near half the reference frequency. Designing the carry out of the line is open
(`injection_carry` in `signoff/pending`).

![jitter transfer](doc/plots/jitter_transfer.png)

### Logic

| bench | figure | result |
|---|---|---|
| `logic` (Icarus, the logic around the model on the tt, ss and ff files) | failures, cases | 0 failures in 87 cases |
| `logic` | listed misses | 26 (5 at tt, none at ss, 21 at ff; `signoff sim ... logic` on the files of the cells with M59 at 4.85 um) |
| `logic` (Icarus reset test) | outputs unknown after reset | 0 |

The cases are start-up and lock at both reference ends, calibration at 250 MHz with band 7 at the top
preset required above 4.0313 GHz in the table, start-up without a reference, a forced band, a
calibration that can't succeed, a reference above band 7 and below band 0, a missing reference edge, the
reference stuck low and stuck high and returning, loss of lock, false lock with every window skipped,
every mode change including the refused MODE 3, mode writes without a reference, a reference lost during
calibration, and a runt that must fire the model's assertion. The re-phase on a running ring adds the
reference placed 2 ps either side of the counter's sample at both reference ends, the reference stopping
low and high after the alignment, a window missed in the re-phase and counted, a park slip within the
0.1 T row, power-down at four phases of the ring, and the return from holdover with its preset search.
Every parked injection must take its reference at or after the natural edge, and the holdover cases
check that the line never opened. An output gap counts up to the moment it is checked, so a stopped output
fails wherever it stops, and in holdover the bench checks that pre_en is high and vctrl reaches the
preset code's voltage once the preset DAC has settled. Every case runs on each corner's generated file,
whose first lap after a park runs slow by the line's measured park slip (43.0, 22.0 and 73.6 ps). With that
slip the injection after a park cuts a runt at ff in 21 of the 29 cases and in five cases at tt; these, and
the loop gain at ff (0.1265 at 187.5 MHz, 0.1349 in band 2), are listed misses, printed by name and open in
`signoff/pending` (`logic_park_slip`, `logic_gain_at_ff`, `doc/notes/logic-park-slip.md`). Three
planted logic faults (a skipped injection counted as taken, the line opened in forced holdover, and the
preset switch without the missed-window hold) are each caught by the bench.

### Blocks

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency of band 0 | at most 3.0 GHz | 1.93 | 1.36 | 2.77 GHz | tuning |
| highest frequency of band 7, at 0.9 V (above the preset DAC's top code, 0.881 V at ss) | at least 4.0 GHz | 5.73 | 4.14 | 7.85 GHz | tuning |
| band 7 at the preset DAC's top code (31), whole core, vctrl on the DAC | above 4.031 GHz | 5.69 | 4.09 | 7.78 GHz | band_top (ss in sign-off) |
| smallest overlap of adjacent bands | at least 5% | 9.1 | 10.6 | 6.7% | tuning |
| the same with ff devices at 125 C, supplies low / high | at least 5% | - | - | 6.8 / 5.8% | tuning |
| tail current's rise from one band code to the next, at 0.6 V | at least 5% | 14.0 | 13.8 | 14.0% | v2i_gain |
| load gate settled after a 10 mV vctrl step | at most 5 ns | 3.88 | 6.21 | 2.81 ns | v2i_settle (ss open) |
| window rise ahead of the natural edge, 4 / 3 GHz | one delay | 86.4 / 137.5 | 39.9 / 89.5 | no figure | select_window (ff open) |
| backstop after the natural edge, 4 / 3 GHz | 50 ps plus one delay | 202.7 / 192.1 | 252.4 / 237.6 | no figure | select_window (ff open) |
| select's fall after the later gate's edge, 4 GHz | within 68.75 ps | 58.1 | 46.5 | no figure | select_window (ff open) |
| gate latency difference on one arming signal | within 1 ps | 0.32 | 1.07 | 0.06 ps | gate_latency (ss open) |
| mux tail emitter drop, lowest, bands in use and band 2 | at least 0.2 V | 0.278 | 0.218 | 0.268 V | mux_delay |
| preset DAC at code 0 / 31 | 0.28 to 0.32 / 0.88 to 0.92 V | 0.312 / 0.892 | 0.310 / 0.881 | 0.312 / 0.894 V | preset_dac |
| preset DAC settling | at most 50 ns | 61.7 | 69.7 | 49.6 ns | preset_dac (open) |
| preset DAC's start after a supply ramp | at most 400 ns | 436 | 521 | 313 ns | preset_powerup (open) |
| PFD reset pulse | set by the pump's switching | 327 | 449 | 238 ps | pfd_reset |
| PFD and pump charge per Icp times the offset, 5 to 50 ps, codes 32 and 84 | 0.95 to 1.05 | 0.785 to 1.202 | 0.820 to 1.144 | 0.973 to 1.284 | pfd_charge (open) |
| PFD and pump net charge at zero offset, worst of 0.3, 0.6 and 0.9 V | within 0.5 ps of Icp | -19.7 | -26.0 | -11.5 ps | pfd_charge (open) |
| pump up/down static mismatch, 0.3 to 0.9 V | at most 1% | 0.68 | 0.98 | 0.46% | pump_match |
| net charge of equal 70 to 500 ps pulses | at most 1% of a pulse | 80.2 | 62.4 | 80.1% | pump_match (open) |
| output swing at the serializer, differential peak to peak, 4 GHz | at least 400 mV | 665 | 604 | 745 mV | buffer_swing |

### Delay line

The bench `line_lap` runs the delay line (three stages and the mux, with the v2i, the bias and a standard
tap load on every tap) at 4 GHz with the pump idle, and drives the reference and select from bench
sources through real source impedances. The select falls 60 ps after the later of the natural and
reference edges, where the select cell now falls (46.5 to 58.1 ps over the corners). It injects the
reference with the natural edge 20 and 5 ps early and late, and after parks of 0.25, 1.3 and 20 ns, and
compares the next lap with a lap injected on time. The carry is the change of that lap per unit of the
natural edge's error (natural less reference edge).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| carry, fitted over the four errors | within 0.1 | -0.515 | -0.378 | -0.641 |
| carry, worst single error | within 0.1 | -0.650 | -0.453 | -0.778 |
| first lap's slip after a park of 0.25 ns | within 25 ps | +29.4 ps | +17.5 ps | +48.7 ps |
| the same after 1.3 ns | within 25 ps | +43.0 ps | +22.0 ps | +73.6 ps |
| the same after 20 ns | within 25 ps | +43.3 ps | +26.8 ps | +74.5 ps |

The line's nodes reach only 57 to 70% of their static swing at 4 GHz, so each keeps a memory of how long
it sat at its level, and a late reference or a park leaves the next lap slow
(`doc/notes/line-lap-carry.md`, `doc/notes/line-lap-park.md`). Stages with hysteresis (a cross-coupled
pair on a fixed 600 uA and a degenerated main pair) took the carry within 0.1 and the slips under 25 ps at
every corner and were put into the cells. The resistors that let their operating point converge made vld
settle in 9 to 20 ns, and the free-ring tables then followed the previous setting, so they were taken out
again before sign-off (`doc/notes/line-lap-hysteresis-limits.md`, `doc/notes/line-hysteresis-stage.md`).
Every row above is open.

### Injection offset

The bench `mux_mismatch` drives the mux's two data inputs through a few comparisons with both edge gates,
both converters, the PFD and the pump as load, every device with the kit's mismatch, and finds the skew
at which the pump's net charge is zero. The offset adds the mux's reference-to-output delay less its
ring-to-output delay, and the row takes the worst of vctrl 0.3, 0.6 and 0.9 V. Sign-off runs its 30
samples at tt, in band 4 at pump code 67 (`doc/notes/mux_mismatch-in-ci.md`).

| figure | limit | 0.3 V | 0.6 V | 0.9 V | row, worst of the three |
|---|---|---|---|---|---|
| mean over 30 samples | | +4.2 ps | -5.4 ps | -12.3 ps | -4.3 ps |
| sigma over 30 samples | | 18.2 ps | 17.5 ps | 20.3 ps | 26.8 ps |
| worst sample | within 7 ps | -43.0 ps | -47.6 ps | -54.7 ps | -54.7 ps (none of 30 within 7 ps) |

The means follow the PFD and pump's net charge at zero offset, which moves with vctrl through the pump's
switches. The spread comes from several blocks. Over ten samples at tt (`make offset-split`) the sigma
at each voltage is 11.5 to 13.6 ps with every block in the mismatch, 9.6 to 10.8 ps with the converters
kept out and 9.2 to 11.7 ps with the PFD kept out, and keeping the mux, the gates or the pump out does not
lower it. With the old pump drivers the converters alone set most of it
(`doc/notes/mux_mismatch-spread-by-block.md`). The row is open.

### Modes

The bench `modes` runs the whole core with the pump held on the preset DAC, twice at each corner: at
250 MHz with the lowest preset code at which the free ring is fast, and at 187.5 MHz a code above it. Each
run closes the line, re-phases (the counter aligned, one parked injection), injects, loses the reference
for two edges, re-phases after its return, goes to forced holdover and back, powers down and comes back,
re-phases with the reference stopping after the alignment's sample, and powers down from holdover. The
reference moves before each later re-phase, so each run aligns at four phases of the counter's span, and
each power-down write meets the output at a different phase. The bench fails on an output that stops
for more than 3 ns before the last power-down, and prints the shortest output high or low time as a
share of the period. pd stays low in this bench, so its power-downs leave the tails on and
come back at once; the bench `power_down` takes the tails off and back (Power-down).

| figure | limit | tt 250 / 187.5 MHz | ss 250 / 187.5 MHz | ff 250 / 187.5 MHz |
|---|---|---|---|---|
| shortest high or low time | at least 40% | 36.3 / 28.2% | no figure | 48.5 / 13.7% |

Every parked injection only stretches a low time, and with the reference stopped in the parked lap the
select's parked backstop closes the window after about 2 ns and the output runs on. At ss the whole core's
transient operating point stops in the bias cell, so neither run gives a figure, and the loop bench fails
the same way there. The injection one
reference period after a park cuts a low time, because the line's first lap after a park runs slow
(park_slip rows), so min_pulse stays open (`doc/notes/modes-running-ring.md`).

### Re-phase alignment

A re-phase keeps the ring running. While align is high, the counter samples the reference, delayed by an RC,
on the falling edge of its f/4 clock, and restarts its count on the first sample that sees the reference high
after a low one, so that the next reference edge lands just after the natural edge of the window's lap. That
lead spans four ring periods with the reference's phase, from the sampling boundary's lead upward, and the
boundary must lie 0 to 100 ps after the natural edge. The bench `align` runs the whole core with the line
running free near 16 fref, the mask set and the pump held, and raises align once for each of eight reference
edges whose phase steps by half a ring period. It takes the next reference edge at 16 of the lap's own ring
periods, so the phase steps and the ring's small frequency error stay out of the figures.

| figure | limit | tt 187.5 / 250 MHz | ss 187.5 / 250 MHz | ff 187.5 / 250 MHz |
|---|---|---|---|---|
| smallest lead over the eight phases | at least 0 | 75.6 / 79.1 ps | 149.1 / 65.9 ps | 215.4 / 83.2 ps |
| largest lead | | 1229.3 / 953.5 ps | 1307.4 / 913.9 ps | 1373.5 / 954.9 ps |
| largest lead less four ring periods | at most 100 ps | -101.3 / -46.5 ps | -24.4 / -81.0 ps | 41.9 / -44.5 ps |

The figures come from `signoff sim signoff/sulma.toml align --corner C --at fref=F` for each corner and
reference end, run on the counter's own branch before the preset DAC and park were wired into the core. In
CI's run of 4214c8c the deck stopped on its core instance, whose ports it had not followed (pending). The sampling boundary's lead lies between the last row and the first, and with phases half a
ring period apart the bench cannot pin it closer. From the counter's own boundary and hand decks of the core
we put it at 47 to 52 ps (tt), 23 to 33 ps (ss) and 67 to 72 ps (ff) at 4 GHz, and at 78 to 83 ps at ff
and 3 GHz. At tt and 3 GHz one phase sat between the boundaries of the two resistors tried, which puts it at
75.6 ps or less there. The design and its attempts are in the note 'Counter: aligning the count to the
reference on a running line'. The counter's new part adds 49 uW at tt with align low.

### Power by block

From the bench `power` at tt with the ring at 4 GHz (4.002 GHz, preset code 15 in band 5) and the mask set,
each block on supplies of its own (`signoff sim ... power --corner tt` on the cells with M59 at 4.85 um).

| block | budget (mW) | power (mW) |
|---|---|---|
| delay line (three stages and the mux) | 12 | 11.71 |
| cmos2cml, three fast and four static | 5 | 6.26 |
| select | 6 | 10.09 |
| edge gates | 4 | 7.97 |
| dividers | 7 | 8.57 |
| cml2cmos, four | 5 | 5.01 |
| output buffer | 6 | 4.01 |
| v2i and bias | 2 | 3.43 |
| pump and preset DAC | 1.5 | 1.25 |
| PFD and TSPC | 1 | 0.36 |
| total | 50 | 58.66 |

The static converters now include park's, and the TSPC its alignment flop. The loop bench's transistor run
at tt and 250 MHz draws 58.68 mW, against the specification's 60 mW (`signoff sim ... loop --corner tt` on the
same cells).

### Power-down

The bench `power_down` holds the whole core in MODE 0's pin state (line open, reference gated and held
low, mask, PFD reset, pump held, vctrl on the preset DAC, calibrated codes of tt and 4 GHz). The core
leaves power-down 20 ns into the run, runs for 330 ns, and pd rises on the running core. Both supplies are
read over the 40 ns before pd falls again, 310 to 350 ns after the entry, and the return is timed from that
fall: the vcc current within 0.5% of its end value, the v2i's replica within 5 mV of its reference and the
pump's reference within 2 mV, each for good. Schematic, `signoff sim power_down` at tt and ss on this
release's cells, with the last window of short steps at 10 ps, and at ff a hand run of the bench as it
stands (5 ps there):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| running core before pd rises | | 58.17 mW | 44.96 mW | 76.60 mW |
| power in power-down, both supplies | at most 300 uW at tt, 400 uW at every corner | 254.4 uW | 211.8 uW | 338.1 uW |
| highest converter level node in power-down | at most 1.6 V | 0.00 V | 0.00 V | 0.00 V |
| vcc current back within 0.5% | | 41.5 ns | 57.7 ns | 30.2 ns |
| v2i replica back within 5 mV | | 33.3 ns | 47.8 ns | 23.8 ns |
| pump reference back within 2 mV, the return | at most 400 ns | 120.0 ns | 167.6 ns | 84.0 ns |

The vcc current in power-down is under 0.1% of its value after the return; most of what remains is on
vdd (182 uA at tt). In a hand run at ff with a 0 V source on each cell's vdd, the PFD held in reset drew
96 uA, the v2i 73 uA (most of it in the divider for its reference level, by its resistors' lengths) and
the preset DAC 47 uA. The preset DAC and the divider stay on by design.

The plots below come from CI's run of a307c1a: the settling runs at 250 MHz at tt and ss (at ff the bench
stopped before its settling run), the tuning curves at tt and the model's loop gain at tt. They are drawn by `doc/plots/make_plots.py`.

![lock transient](doc/plots/lock_transient.png)
![tuning curves](doc/plots/tuning.png)

## Running it

The project needs these tools, which are on the `chip` machine image:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| xschem | netlists the schematics |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the logic bench, the reset test and the model |
| IHP SG13G2 under `$PDK_ROOT` | models and symbols |
| Python 3 with numpy, matplotlib and pytest | the measurement code, its tests and the plots |

The main job installs the Python packages and runs the closed-loop bench at the typical corner and both
reference frequencies:

```
make loop
```

The tests of the measurement code, which install their packages too:

```
make test
```

`make model` and `make logic` run those benches at tt. `make params` regenerates the model's parameter
files of tt, ss and ff from the block benches; the model bench fails when its corner's file no longer
matches its own measurement, so the files must be regenerated and committed after any change to a block. `make signoff` runs the whole sign-off, and
`.ci/run` does what CI does: it installs what it uses, builds the netlists, runs the tests and then
`signoff run` on each configuration in `signoff/`, and prints its wall time and the CPU time of its simulations. Longer sweeps are make targets: `make mismatch` runs the injection offset's 30 mismatch samples at each corner (sign-off runs them at tt), `make offset-split` reruns ten of them with each block in turn kept out of the mismatch, `make charge` runs the PFD and pump's charge bench at each corner, and `make crossings` runs each block's shortest bench at the corner crossings, and the tuning and band_top benches at tt, ss and ff crossed with both temperature ends and both supply ends.

### Run time of CI

`.ci/run` on a clean clone of 47d81ad (no circuit change; three mends of the select's clear runt recorded in
`doc/notes/spur-select-clear-runt.md`) printed a wall time of 88.1 minutes and 621.1 CPU-minutes and ended SIGNOFF
OPEN: every failing item was on `signoff/pending`, and spur_250_tt read -29.35 dBc.

`.ci/run` on a clean clone of 3792a4d (v2i's M59 at 4.85 um, the model's table on the line with the core's blocks) printed a wall time of 90.6 minutes and 656.9 CPU-minutes and ended SIGNOFF OPEN: every failing item was on `signoff/pending`. band_top_dac read 4.0935 GHz at ss, the model bench's parameters matched the committed files exactly at every corner, and lock_time was 9.76 us at ff.

`.ci/run` on a clean clone of 8ec608a (power-down entered from the running core) printed a wall time of 86.9 minutes and 591.2 CPU-minutes and ended SIGNOFF OPEN, with power_down_power 254.4 uW at tt, power_down_entry 211.8 to 338.1 uW and the model bench's rows at ss and ff measured again.

`.ci/run` on a clean clone of bbc28a8 (the converters' input switches) printed a wall time of 123.5 minutes and 872.5 CPU-minutes and ended SIGNOFF FAIL on rows outside `signoff/pending`: the model bench at ss and ff (its model_bias deck over the runner's 5-minute limit, since raised to 20), pump_match at tt (165.5%, an operating point found only through the transient fallback) and band_overlap_hot_high (no operating point). In `signoff sim` runs on this release's cells pump_match gives 0.69% at tt and band_overlap_hot_high 5.78% (the tuning bench now on the default solver, doc/notes/power-down-tails.md), and all three passed in CI's run of 8ec608a.

`.ci/run` on a clean clone of c911110, the first with the bench `power_down`, printed a wall time of 101.7 minutes and 750.3 CPU-minutes and ended SIGNOFF FAIL on the four mux rows at ss, whose operating point failed with the first clamps on vbn and vtn (doc/notes/power-down-tails.md).

`.ci/run` on a clean clone of 3603fef (the power bench at band 5, the logic bench's new misses listed) printed a wall time of 95.4 minutes and 640.8 CPU-minutes and ended SIGNOFF OPEN: every failing item was on `signoff/pending`, the power rows met (power_blocks 58.56 mW, power_ring 3.981 GHz, the loop's power 58.66 mW) and the logic bench gave 0 failures with 55 listed misses.

`.ci/run` on a clean clone of cb10586, the band DAC of equal units, printed a wall time of 92.8 minutes and 655.0 CPU-minutes on 8 cores with a load near 12, and ended SIGNOFF FAIL on logic_bench (34 failures, now listed misses, `logic_band_dac` in `signoff/pending`) and on power_blocks and power_ring (the power bench held a band that no longer reaches 4 GHz at its preset; it now holds band 5). Every bench folder's span in that run was about twice the figure below, pfd_charge and select_window too, whose circuits did not change; the loop at ff and 187.5 MHz ran 49.2 minutes to its end.

`.ci/run` on a clean clone of 4214c8c printed a wall time of 39.4 minutes and 280.5 CPU-minutes summed over
its simulations on 8 cores, against an aim of 45 minutes and 180 CPU-minutes (`ci_time` in
`signoff/pending`). The table gives each bench's minutes at each corner in that run. For the benches that
run their own decks (loop, model, modes, line_lap, mux_mismatch) they are the CPU minutes that ngspice
logged; for the other benches, which run one ngspice deck each, they are the spans of their run folders'
file times, which for one single-threaded deck are close to its CPU time.

| bench | tt | ss | ff | minutes |
|---|---|---|---|---|
| loop, 187.5 MHz | 24.4 | 1.8 (stopped) | 12.9 (stopped) | CPU |
| loop, 250 MHz | 23.1 | 2.4 (stopped) | 12.8 (stopped) | CPU |
| modes, two runs | 19.2 | 2.4 (stopped) | 22.6 | CPU |
| mux_mismatch, 30 samples | 29.9 | | | CPU |
| model | 7.5 | 7.9 | 8.6 | CPU |
| line_lap | 1.2 | 1.8 | 1.9 | CPU |
| select_window | 10.4 | 10.0 | 13.6 | folder span |
| pfd_charge | 8.1 | 7.2 | 7.7 | folder span |
| power | 5.3 | | | folder span |
| pump_match | 4.4 | 4.3 | 3.9 | folder span |
| tuning | 2.4 | 2.6 | 2.5 | folder span |
| pfd_reset | 2.2 | 2.2 | 2.0 | folder span |
| logic (Icarus) | 1.7 | | | folder span |
| mux_delay, 25 and -40 C | 1.0 | 1.7 | 1.4 | folder span |
| preset_dac, preset_powerup | 1.7 | 1.9 | 1.9 | folder span |
| div2_range | 0.8 | 0.8 | 0.8 | folder span |
| gate_latency | 0.4 | 0.5 | 0.7 | folder span |
| v2i_settle | 0.5 | 0.5 | 0.5 | folder span |
| every other bench | under 0.3 | under 0.3 | under 0.3 | folder span |

The align bench stopped on its deck at once in this run. The closed-loop decks now run a 600 ns transient
operating point at 50 ps for the preset DAC's start, which doubled each loop run, and the modes bench runs
two whole-core runs of 90 to 120 ns a corner (`doc/notes/ci-run-time.md`).

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | the delay line and the loop core above the cells |
| `benches/` | ngspice testbenches, with the serializer input stage and the standard tap load they use |
| `rtl/` | the logic, synthesisable SystemVerilog |
| `model/` | the real-number model and its runner |
| `sulma/` | measurement and bench-driver code |
| `tests/` | tests of the measurement code, the logic bench and reset test, planted faults, and inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `sweeps/` | the configuration of the corner crossings, run outside CI |
| `doc/` | design review, notes on design failures, plots |
