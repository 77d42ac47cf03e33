# SULMA

SULMA is a 3.0 to 4.0 GHz multiplying DLL for the transmitter clock of a 6 to 8 Gb/s half-rate serial
link on IHP SG13G2. It multiplies a 187.5 to 250 MHz reference by 16. The oscillator is a ring of three
HBT CML stages closed through a CML injection multiplexer, and every sixteenth rising edge of the ring is
replaced by the reference edge, so the ring's own phase noise accumulates for at most 16 cycles. The loop
trims the ring's period so that its sixteenth edge (the natural edge) would arrive together with the
reference edge. Both edges are compared where they meet, at the multiplexer's two data inputs, through two
identical edge gates.

This release holds the whole loop as first-cut transistor schematics. It locks in ngspice at the
typical corner at both ends of the reference range, from a bias that the bench checks has settled.
At ss it locks with the 187.5 MHz reference but not with 250 MHz, and at ff the transient does not
finish yet. The logic, the real-number model, the noise budget, the drawn delay line and the datasheet
come later. `signoff/pending` lists everything that is not met or not
built yet.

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
| `pfd` | vdd | dynamic tri-state PFD with a three-gate reset, full-swing outputs from stacks of their own, and a clear input |
| `charge_pump` | vdd | differential pump with a dummy buffer, hold, preset switch, 7-bit current code (two octave bits over a 5-bit mantissa) |
| `out_buffer` | vcc | CML buffer into the serializer's clock input |

Each cell is an xschem schematic in `cells/`. `spice/delay_line.sp` closes the ring and
`spice/mdll_core.sp` wires the loop. The HBT blocks run from vcc = 2.5 V and the CMOS blocks from
vdd = 1.2 V.

## Results

All figures below are from the schematic (no layout is drawn yet), simulated in ngspice with the
kit's models. They come from one `.ci/run` of this release on a clean clone (`signoff run
signoff/sulma.toml`, each bench at tt, ss and ff), except the PFD figures, which come from
`signoff sim signoff/sulma.toml pfd_reset --corner CORNER` after its bench was mended. The corners are
tt (1.2 V, 2.5 V, 25 C), ss (1.14 V, 2.375 V, 125 C, slow passives and HBT) and ff (1.26 V, 2.625 V,
-40 C, fast passives and HBT). The specification's limits are in `signoff/sulma.limits.toml`, and the
project's own block rows are in `signoff/sulma.toml`.

Closed loop (bench `loop`, both reference ends):

| figure | limit | tt 187.5 / 250 MHz | ss 187.5 / 250 MHz | ff | status |
|---|---|---|---|---|---|
| settled phase error at the PFD, last 8 cycles | at most 7 ps | 2.23 / 2.34 ps | 3.63 / 9.59 ps | no figure | met at tt (lock_typical); ss 250 MHz and ff open |
| phase error at the start | at least 50 ps | 65.6 / 61.9 ps | 62.6 / 53.2 ps | no figure | met at tt and ss |
| vctrl drift, last 8 cycles | at most 2 mV | 0.16 / 0.08 mV | 0.006 / 0.02 mV | no figure | met at tt and ss |
| reference spur, untrimmed | at most -30 dBc | -33.3 / -31.0 dBc | -31.1 / -22.4 dBc | no figure | ss 250 MHz and ff open |
| offset at the mux inputs, natural less reference edge | (1 ps systematic budget) | -5.81 / -5.82 ps | -8.14 / -17.1 ps | no figure | open (gate arming) |
| power, both supplies | at most 60 mW at 4 GHz | 59.0 / 64.1 mW | | | missed |

At ff the transient stops with a time step too small in the bias cell before the loop figures come
out, and at ss and 250 MHz the ring needs band 7 at the 0.9 V end of the preset range. Both are listed
in `signoff/pending`.

Blocks:

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency of band 0 | at most 3.0 GHz | 2.06 | 1.45 | 2.93 GHz | tuning |
| highest frequency of band 7 | at least 4.0 GHz | 5.22 | 4.09 | 6.32 GHz | tuning |
| smallest overlap of adjacent bands | at least 5% | 10.4 | 12.0 | 8.2% | tuning |
| v2i replica settled after the supplies | at most 200 ns | 27.4 | 32.8 | 21.5 ns | v2i_settle |
| load gate settled after a 10 mV vctrl step | at most 5 ns | 4.33 | 8.56 | 2.75 ns | v2i_settle (ss open) |
| PFD reset pulse | at most 100 ps | 69.4 | 96.4 | 51.0 ps | pfd_reset |
| PFD gain spread, 5 to 50 ps of offset | at most 3% | 0.83 | 0.62 | 1.46% | pfd_reset |
| pump up/down static mismatch, 0.3 to 0.9 V | at most 1% | 0.68 | 0.98 | 0.46% | pump_match |
| pump current, lowest and highest code | at most 60 uA, at least 300 uA | 39 / 521 | 31 / 414 | 52 / 692 uA | pump_match |
| largest step between pump codes | at most 5% | 3.44 | 3.10 | 3.37% | pump_match |
| net charge of equal PFD-shaped pulses | at most 1% of a pulse | 21.0 | 20.6 | 18.2% | pump_match (open) |
| net charge for dn 100 to 300 ps wider | within 10% | 31.5 | 49.3 | 18.4% | pump_match (open) |
| cml2cmos output for a 1 ns pulse | 0.9 to 1.1 ns | 1.014 | 1.010 | 1.015 ns | cml2cmos_pulse |
| output swing at the serializer, 4 GHz | at least 400 mV | 661 | 600 | 740 mV | buffer_swing |

The loop locks with the PFD about 2.3 ps off zero at tt. The PFD's own area at zero offset (-3.0 ps at
tt with the pump as its load) and the pump's net charge for equal pulses both move that point. The
natural edge also leads the reference by about 6 ps at the mux inputs, because only the ring's edge gate
is windowed. All of this is systematic injection offset, which is open in `signoff/pending` with the
mux mismatch bench and the arming of both gates by one signal.

That `.ci/run` ended SIGNOFF FAIL on one item outside `signoff/pending`: the `pfd_reset` bench still
instantiated the pump with its old 4-bit code. The bench was mended and rerun at tt, ss and ff alone, and a second whole `.ci/run` on a clean clone of the mended release ended SIGNOFF OPEN with exit 0 (about 65 minutes on 8 cores);
every other miss of that run is on `signoff/pending`, and the rows that need the model, the noise budget,
the mismatch bench or the modes bench are not built. The lock transient and the tuning curves below come
from that run at tt (loop at 250 MHz) and are drawn by `doc/plots/make_plots.py`.

![lock transient](doc/plots/lock_transient.png)
![tuning curves](doc/plots/tuning.png)

## Running it

The project needs these tools, which are on the `chip` machine image:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| xschem | netlists the schematics |
| IHP SG13G2 under `$PDK_ROOT` | models and symbols |
| Python 3 with numpy, matplotlib and pytest | the measurement code, its tests and the plots |

The main job installs the Python packages and runs the closed-loop bench at the typical corner and both
reference frequencies (about 50 minutes on a shared 8-core machine):

```
make loop
```

The tests of the measurement code, which install their packages too:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it installs what it uses,
builds the netlists, runs the tests and then `signoff run` on each configuration in `signoff/`.

## The closed-loop bench

The bench `loop` (`benches/loop.sh`, driven by `sulma/loop_bench.py`) stands in for the calibration
logic, which is not built yet. Every run of the whole core starts from ngspice's transient operating
point with the supplies ramped over 5 ns and 300 ns to settle, and the bench fails unless the v2i's
replica sits within 5 mV of its reference from the start of the recorded transient to the restart.

The bench picks the band whose mid-scale frequency is nearest the target from one run of the free ring.
It then finds the preset control voltage from two short runs of the whole core that stop just after the
first comparison, so that the natural edge starts about 56 ps early at 250 MHz (64 ps at 187.5 MHz).
Those runs restart the line exactly as the locked run does. Their slope is 16 times the ring's
d(period)/d(vctrl), and the pump code is the one that gives a loop gain K = 16 g Icp K_dl / C of 0.135,
with g = 0.98 from `pfd_reset` and Icp from the pump's code law as `pump_match` measures it at tt.

The locked run restarts the line the way the logic will. The line is held open with the reference gated
low and the dividers reset, the gate is released while the reference is low, and the next reference edge
restarts the ring. The PFD is held clear and the pump on hold for half a reference period, then the loop
runs for 36 reference cycles. `sulma/loop_figures.py` turns the edge times at the PFD into phase errors,
the edges at the mux's two data inputs into the injection offset (`loop.mux_offset_ps`, natural edge less
reference edge, mean of the last 8 cycles), the control voltage at each reference edge into its drift, and
the output's edge times over the last 8 reference periods into the reference spur.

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
