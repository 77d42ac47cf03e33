# SULMA

SULMA is a 3.0 to 4.0 GHz multiplying DLL for the transmitter clock of a 6 to 8 Gb/s half-rate serial
link on IHP SG13G2. It multiplies a 187.5 to 250 MHz reference by 16. The oscillator is a ring of three
HBT CML stages closed through a CML injection multiplexer, and every sixteenth rising edge of the ring is
replaced by the reference edge, so the ring's own phase noise accumulates for at most 16 cycles. The loop
trims the ring's period so that its sixteenth edge (the natural edge) would arrive together with the
reference edge. Both edges are compared where they meet, at the multiplexer's two data inputs, through two
identical edge gates.

This release holds the whole loop as first-cut transistor schematics, closed and locked in ngspice at the
typical corner. The logic, the real-number model, the noise budget, the drawn delay line and the datasheet
come later. `signoff/pending` lists everything that is not met or not built yet.

## Block diagram

```
 ref ─► cmos2cml ─┬──────────────────────► inj_mux ─► cml_stage ─► cml_stage ─► cml_stage ─┐
                  │                          ▲ sel                                         │ t3
                  └► edge_gate (always) ─► cml2cmos ─► pfd ─► charge_pump ─► vctrl ─► v2i ─► tails
 t3 (mux ring input) ► edge_gate (window) ► cml2cmos ─┘        ▲ cap_cmim 2 pF         ▲ band[2:0]
 t0 ─► cml_div2 ─► cml_div2 ─► cml2cmos ─► tspc_div4 ─► cmos2cml ─► select ─► sel, window
 t1 ─► out_buffer ─► serializer input stage
```

| cell | supply | job |
|---|---|---|
| `bias` | vcc, vdd | resistor-referenced unit current (100 uA), the CML low level, 20 uA references |
| `cmos2cml` | vcc, vdd | CMOS to CML for the reference (with an enable that holds it low) and the control inputs |
| `cml_stage` | vcc | HBT differential delay with PMOS loads whose swing a replica loop holds at 300 mV |
| `inj_mux` | vcc | out = sel ? ref : ring, the fourth delay of the ring |
| `v2i` | vdd, vcc | vctrl to tail current, decoded 3-bit band DAC, replica loop for the loads |
| `select` | vcc | terminal count retimed by the CML divider and the ring, half-period window, mask, skip, open |
| `edge_gate` | vcc | CML latch set by its data's rising edge while enabled, cleared by the counter |
| `cml_div2` | vcc | CML divide-by-2 with reset, two in a chain |
| `cml2cmos` | vcc, vdd | CML to 1.2 V CMOS, three identical instances |
| `tspc_div4` | vdd | TSPC divide-by-4 Johnson counter: f/16 clock, terminal count, gate clear |
| `pfd` | vdd | dynamic tri-state PFD with a three-gate reset and a clear input |
| `charge_pump` | vdd | differential pump with a unity-gain dummy buffer, hold, preset switch, 4-bit current code |
| `out_buffer` | vcc | CML buffer into the serializer's clock input |

Each cell is an xschem schematic in `cells/`. `spice/delay_line.sp` closes the ring and
`spice/mdll_core.sp` wires the loop. The HBT blocks run from vcc = 2.5 V and the CMOS blocks from
vdd = 1.2 V.

## Results

All figures below are from the schematic (no layout is drawn yet), simulated in ngspice with the
kit's models. RESULTS_TABLE

## Running it

The project needs these tools, which are on the `chip` machine image:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| xschem | netlists the schematics |
| IHP SG13G2 under `$PDK_ROOT` | models and symbols |
| Python 3 with numpy, matplotlib and pytest | the measurement code, its tests and the plots |

The main job runs the closed-loop bench at the typical corner and both reference frequencies:

```
make loop
```

The tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it installs what it uses,
builds the netlists, runs the tests and then `signoff run` on each configuration in `signoff/`.

## The closed-loop bench

The bench `loop` (`benches/loop.sh`, driven by `sulma/loop_bench.py`) stands in for the calibration
logic, which is not built yet. It picks the band whose mid-scale frequency is nearest the target from one
run of the free ring, then finds the preset control voltage by secant steps on the whole core's free ring
with injection masked, so that the natural edge starts about 56 ps early at 250 MHz (64 ps at 187.5 MHz).
The locked run then restarts the line the way the logic will: the line is held open with the reference
gated low and the dividers reset, the gate is released while the reference is low, and the next reference
edge restarts the ring. The PFD is held clear and the pump on hold for half a reference period, then the
loop runs for 30 reference cycles. `sulma/loop_figures.py` turns the edge times at the PFD into phase
errors, the control voltage at each reference edge into its drift, and the output's edge times over the
last 8 reference periods into the reference spur.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | the delay line and the loop core above the cells |
| `benches/` | ngspice testbenches, with the serializer input stage and the standard tap load they use |
| `sulma/` | measurement and bench-driver code |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, notes on design failures, plots |
