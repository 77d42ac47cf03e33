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
| `bias` | vcc, vdd | resistor-referenced unit current (100 uA), the CML low level, 20 uA references |
| `cmos2cml` | vcc, vdd | CMOS to CML for the reference (with an enable that holds it low) and the terminal count |
| `cmos2cml_static` | vcc, vdd | the same at about a quarter of the power, for the gate clear, mask and open |
| `cml_stage` | vcc | HBT differential delay with PMOS loads whose swing a replica loop holds at 300 mV, 107 fF loads |
| `inj_mux` | vcc | out = sel ? ref : ring, the fourth delay of the ring, with a tail of its own degeneration |
| `v2i` | vdd, vcc | vctrl to tail current, decoded 3-bit band DAC, replica loop for the loads |
| `select` | vcc | window clocked by t2, select closed by the reference gate or a backstop, missed window, skip, mask, open |
| `edge_gate` | vcc | CML latch set by its data's rising edge while armed by the window, cleared by the counter |
| `cml_div2` | vcc | CML divide-by-2 with reset, two in a chain |
| `cml2cmos` | vcc, vdd | CML to 1.2 V CMOS, four identical instances |
| `tspc_div4` | vdd | TSPC divide-by-4 Johnson counter: f/16 clock, terminal count, gate clear |
| `pfd` | vdd | dynamic tri-state PFD with a three-gate reset, full-swing outputs from stacks of their own, and a clear input |
| `charge_pump` | vdd | differential pump with a dummy buffer, hold, preset switch, 7-bit current code (two octave bits over a 5-bit mantissa) |
| `preset_dac` | vcc, vdd | 5-bit DAC of 0.3 to 0.9 V for the pump's preset input, with a reference of its own (not wired into the core yet) |
| `out_buffer` | vcc | CML buffer into the serializer's clock input |

Each cell is an xschem schematic in `cells/`. `spice/delay_line.sp` closes the ring and
`spice/mdll_core.sp` wires the loop. The HBT blocks run from vcc = 2.5 V and the CMOS blocks from
vdd = 1.2 V. Each tap of the line carries one standard load: t0 the divider, t1 the output buffer, t2 the
select and t3 the ring's edge gate.

## Logic and model

The logic (`rtl/`, synthesisable SystemVerilog) holds the line open while the bias settles, then
calibrates by counting with injection off: the band, the preset code and the pump's current code for a
loop gain inside the window around 0.135. It re-phases the line onto the reference, detects lock and loss of lock, and keeps
the ring running in holdover when a window is missed or the reference is lost. Its registers select
power-down, injection and forced holdover. `rtl/README.md` has its ports, registers, clock domains and
calibration steps.

The model (`model/`, real-number SystemVerilog) wraps that logic in block models of the line, mux,
select, dividers, PFD, pump, capacitor and preset DAC, with assertions on runt pulses and on an illegal
mode change. It reads its parameters from a text file that the model bench measures at each corner from
the block schematics (`sulma/model_measure.py`). `model/README.md` describes the parameter file and the
runner `model/tb_lock.sv`, which runs in Icarus Verilog.

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice with the kit's
models, or from the real-number model where the table says so. Unless a row names another run, the
figures come from `.ci/run` on a clean clone of commit faa7620 with an empty HOME and the distribution's
own Python, which runs `signoff run signoff/sulma.toml`. The commits after it change documents, pending
texts and the loop bench's figure for the pump's correction, whose values below come from the same runs'
tables. The corners are tt (1.2 V, 2.5 V, 25 C), ss (1.14 V, 2.375 V, 125 C, slow passives and HBT) and
ff (1.26 V, 2.625 V, -40 C, fast passives and HBT). The specification's limits are in
`signoff/sulma.limits.toml`, and the project's own rows in `signoff/sulma.toml`. `doc/crossings.rst` has
the blocks at the crossings of these corners.

### Closed loop

The bench `loop` runs the specification's two-run form at both reference ends. It keeps the band that
needs vctrl nearest mid-scale, and sets the pump code that the logic's count would pick at the corner
(the pump law and capacitor measured there, the charge gain taken as 2.06). Its settling run starts
from a preset that puts the natural edge more than 50 ps early and runs 48 comparisons with a
behavioural ring and dividers, fitted at the corner to two runs of the whole core with the pump held,
around the transistor edge gates, converters, PFD, pump and capacitor. Its transistor run starts the
whole core 5 ps late of the lock point of the same fit and runs sixteen comparisons, the first three and
a half reference periods after the restart, when the logic releases the PFD. The rows judge the last
eight. At 250 MHz it goes on with a 20 ps step of the reference's phase.

| figure | limit | run | tt 187.5 / 250 MHz | ss 187.5 / 250 MHz | ff 187.5 / 250 MHz |
|---|---|---|---|---|---|
| phase error at the start | at least 50 ps | settling | 66.1 / 58.1 ps | 65.0 / 58.1 ps | - / - |
| largest error, last 8 cycles | at most 7 ps | settling | 2.46 / 1.69 ps | 2.80 / 1.54 ps | - / - |
| first compared error after the restart | at most 30 ps | transistor | 12.9 / 1.48 ps | 5.52 / 13.7 ps | - / - |
| largest error, last 8 cycles | at most 7 ps | transistor | 1.63 / 1.05 ps | 2.51 / 4.36 ps | - / - |
| vctrl drift, last 8 cycles | at most 2 mV | transistor | 2.02 / 1.78 mV | 1.76 / 0.82 mV | - / - |
| reference spur, untrimmed | at most -30 dBc | transistor | -34.9 / -34.5 dBc | -43.8 / -22.0 dBc | - / - |
| offset at the mux inputs, natural less reference edge | (1 ps systematic budget) | transistor | -2.22 / -1.81 ps | -3.24 / -7.92 ps | - / - |
| pump's correction, vctrl change against the error | positive | transistor | +0.072 / +0.101 mV/ps | +0.073 / +0.111 mV/ps | - / - |
| periods without exactly 16 output edges | none | transistor | 0 / 0 | 0 / 0 | - / - |
| power, both supplies | at most 60 mW at 4 GHz | transistor | 54.2 / 58.1 mW | | |
| phase-step response against the model | within 20% | transistor and model | - / 124% | - / 91% | - / - |

The first lap after the restart starts from a still line and ends late, and the injection carries part
of each lap's error into the next, so the PFD is released only after three laps
(`doc/notes/loop-restart-laps.md`). The same carry makes the transistor loop answer a phase step unlike
the discrete-time model (`doc/notes/model-agreement-carry.md`). The pump's correction is the slope of
vctrl's change over each comparison against its error, from the same runs' tables; the CI run printed
the older figure of the first comparison alone, which reads 0 at tt and 250 MHz, where the first error
(-1.48 ps) sits on the loop's own lock point (`doc/notes/loop-start-and-gain.md`). At ss and 250 MHz the
natural edge locks 7.9 ps early at the mux inputs, which puts the spur at -22.0 dBc. At ff the
transistor run loses the ring's cycle at the first injections after the restart at both reference ends:
at 187.5 MHz its first compared error is -1188 ps, and at 250 MHz the reference gate stops firing and the
pump drives the ring down to 2.9 GHz, so the bench stops. This is the slow first lap after a re-phase
that the modes bench shows at ff (`doc/notes/modes-ff-first-injection-lost.md`). The same bench started
5 ps early of the fit locks at ff and 250 MHz (2.03 ps, vctrl drift 1.08 mV, spur -29.3 dBc, from
`signoff sim signoff/sulma.toml loop --corner ff --at fref=250e6` on a copy of the tree with that start). All of this is open in
`signoff/pending`.

### Model

The bench `model` measures the blocks at each corner (`sulma/model_measure.py`), writes the model's
parameter file, and runs the logic with the model from an initial vctrl of 0 V, vdd/2 and vdd at both
reference ends, and with the band forced to each neighbour that can reach the frequency.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| lock time from reset, worst | at most 10 us | 9.27 us | 9.26 us | 9.69 us |
| loop bandwidth, lowest | at least 4 MHz | 4.25 MHz | 4.97 MHz | 3.48 MHz |
| loop bandwidth, highest | at most 12 MHz | 5.91 MHz | 7.27 MHz | 4.93 MHz |
| jitter-transfer peaking, over all output edges | at most 0.5 dB | 0.47 dB | 0.57 dB | 0.40 dB |
| charge of the PFD and pump near lock, per Icp times the offset | 0.95 to 1.05 | 2.06 | 2.40 | 1.75 |

The logic sets the pump's code from its count, which sees Icp K_dl / C alone.
The PFD and pump deliver about twice the charge that Icp predicts near lock (the dummy-side switches never
turn fully off for pulses under about 120 ps, `doc/notes/charge_pump-near-lock-gain.md`), so the logic
takes that charge gain as 2.06, its value at tt, and aims the count at 0.142, because the loop gain at
the lock point comes out up to 7% under the count's. Every row is met at tt. The gain is 2.40 at ss and
1.75 at ff, which moves K by +16% and -15% there, so the peaking at ss and the lowest bandwidth at ff
miss (`doc/notes/model-block-parameters.md`).

![jitter transfer](doc/plots/jitter_transfer.png)

### Logic

| bench | figure | result |
|---|---|---|
| `logic` (Icarus, the logic around the model with typical parameters) | failures, cases | 0 of 14 cases |
| `logic` (Icarus reset test) | outputs unknown after reset | 0 |

The cases are start-up and lock at both reference ends, a forced band, a calibration that can't succeed,
a reference above band 7 and below band 0, a missing reference edge, the reference stuck low and stuck
high and returning, loss of lock, false lock with every window skipped, every mode change including the
refused one, mode writes without a reference, and a reference lost during calibration.

### Blocks

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency of band 0 | at most 3.0 GHz | 1.97 | 1.40 | 2.78 GHz | tuning |
| highest frequency of band 7 | at least 4.0 GHz | 6.34 | 5.03 | 7.67 GHz | tuning |
| smallest overlap of adjacent bands | at least 5% | 8.8 | 6.8 | 9.3% | tuning |
| load gate settled after a 10 mV vctrl step | at most 5 ns | 4.07 | 7.80 | 2.62 ns | v2i_settle (ss open) |
| window rise ahead of the natural edge, 4 / 3 GHz | one delay | 84.8 / 136.2 | 59.1 / 109.2 | 104.4 / 155.5 ps | select_window |
| backstop after the natural edge, 4 / 3 GHz | 50 ps plus one delay | 224.2 / 214.0 | 309.9 / 297.6 | 162.1 / 152.6 ps | select_window |
| gate latency difference on one arming signal | within 1 ps | 0.18 | 0.78 | 0.04 ps | gate_latency |
| mux tail emitter drop, lowest, bands in use and band 2 | at least 0.2 V | 0.295 | 0.241 | 0.272 V | mux_delay |
| preset DAC at code 0 / 31 | 0.28 to 0.32 / 0.88 to 0.92 V | 0.312 / 0.898 | 0.310 / 0.888 | 0.313 / 0.900 V | preset_dac |
| preset DAC settling | at most 50 ns | 65.1 | 75.7 | 51.3 ns | preset_dac (open) |
| PFD reset pulse | at most 100 ps | 69.4 | 96.4 | 51.0 ps | pfd_reset |
| pump up/down static mismatch, 0.3 to 0.9 V | at most 1% | 0.68 | 0.98 | 0.46% | pump_match |
| net charge of equal PFD-shaped pulses | at most 1% of a pulse | 21.0 | 20.6 | 18.2% | pump_match (open) |
| output swing at the serializer, 4 GHz | at least 400 mV | 665 | 604 | 745 mV | buffer_swing |

### Modes

The bench `modes` runs the whole core at 250 MHz with the pump held on its preset through a re-phase,
injection, the reference stopping and stuck high, the reference returning, and every mode change. It
prints the shortest output high or low time as a share of the period.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| shortest high or low time | at least 40% | 20.9% | 39.4% | no figure |

The first injection after a re-phase cuts a low time, because the line's first lap from rest runs slow
(`doc/notes/modes-rephase-first-lap.md`), and open forces the select high with no retiming onto the
ring (`doc/notes/modes-open-cuts-high-time.md`). At ff the first injection after the start-up
re-phase is lost: the slow first lap leaves the mux output low for 26 ps, which the first stage does
not carry, so the ring loses a cycle and every later window opens after the reference edge and is
skipped. The bench sees the missed flag high while the reference is still present and stops
(`doc/notes/modes-ff-first-injection-lost.md`). All three are open.

### Power by block

From the bench `power` at tt with the ring at 4 GHz and the mask set, each block on supplies of its own
(the CI run named above).

| block | budget (mW) | power (mW) |
|---|---|---|
| delay line (three stages and the mux) | 12 | 11.69 |
| cmos2cml, three fast and three static | 5 | 5.91 |
| select | 6 | 10.58 |
| edge gates | 4 | 7.97 |
| dividers | 7 | 8.57 |
| cml2cmos, four | 5 | 5.01 |
| output buffer | 6 | 4.01 |
| v2i and bias | 2 | 3.43 |
| pump | 1.5 | 0.70 |
| PFD and TSPC | 1 | 0.29 |
| total | 50 | 58.15 |

The plots below come from the same CI run: the settling runs at 250 MHz at tt, ss and ff (at ff the
settling run settled, and the transistor run after it lost the ring), the tuning curves at tt and the
model's loop gain at tt. They are drawn by `doc/plots/make_plots.py`.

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

`make model` and `make logic` run those benches at tt. `make signoff` runs the whole sign-off, and
`.ci/run` does what CI does: it installs what it uses, builds the netlists, runs the tests and then
`signoff run` on each configuration in `signoff/`, and prints its wall time and the CPU time of its simulations. Longer sweeps are make targets: `make mismatch` runs the injection offset's 30 mismatch samples at each corner (sign-off runs them at tt), `make offset-split` reruns ten of them with each block in turn kept out of the mismatch, `make charge` runs the PFD and pump's charge bench at each corner, and `make crossings` runs each block's shortest bench at the corner crossings.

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
