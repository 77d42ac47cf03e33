# Power of the core by block

## What failed

The first loop drew 64.1 mW at tt and 4 GHz against the specification's 60 mW (59.0 mW at 3 GHz). The power testbench (`benches/power.sp`) splits that figure by block. It wires the core as `spice/mdll_core.sp` does, with every block on supplies of its own, presets vctrl so that the free ring runs at 4.0 GHz at tt, and holds the mask set so that the ring is not injected while the select, the gates, the dividers, the PFD and the pump all run. Power is the mean of both supplies over four reference periods after the restart. Note that the bench's instance list must follow `mdll_core.sp` by hand.

## Cause

Three blocks carried most of the excess (tt, ring at 4.04 GHz, band 5 at 0.70 V):

| block | budget (mW) | first loop (mW) |
|---|---|---|
| line (mux and three stages) | 12 | 15.6 |
| cmos2cml, six | 5 | 9.6 |
| edge gates, two | 4 | 10.9 |
| select | 6 | 7.0 |
| dividers, two | 7 | 8.5 |
| cml2cmos, three | 5 | 3.7 |
| out_buffer | 6 | 4.0 |
| v2i and bias | 2 | 2.7 and 1.2 |
| pump | 1.5 | 0.7 |
| PFD and TSPC | 1 | 0.3 |
| total | 50 | 64.2 |

The stages' 180 fF load capacitors set the line's current. With the replica holding 300 mV, 4 GHz needed about 1.55 mA in every tail. Each cmos2cml drew 0.64 mA from vcc whatever its job, so the mask and open inputs, which never toggle during a run, cost as much as the reference's converter.

## Fix

The stage's load capacitors are 8.5 um square (about 107 fF), so 4 GHz at tt now needs about 1.1 mA a tail, where the tail still has 0.21 V across its emitter resistor. The bands were re-centred for the lighter load (see `v2i-band-dac-compression.md`). The gate clear, mask and open use `cmos2cml_static`, the same circuit at about 45 uA in the level stage and 100 uA in the output pair into 3 kOhm (0.36 mW at tt, 300 mV swing, 114 ps output edge). The reference and terminal-count converters keep the fast cell, because the reference edge is injected and the select samples the terminal count about two ring periods after it changes.

The testbench then gives these figures (tt, ring at 4.00 GHz, band 4 at 0.63 V):

| block | after (mW) |
|---|---|
| line | 11.3 |
| cmos2cml, three fast and three slow | 5.9 |
| edge gates | 10.9 |
| select | 7.0 |
| dividers | 8.5 |
| cml2cmos | 3.7 |
| out_buffer | 4.0 |
| v2i and bias | 2.2 and 1.2 |
| pump | 0.7 |
| PFD and TSPC | 0.3 |
| total | 55.6 |

## Left open

The mux still carries 175 fF on each output, so it is now the slowest delay of the ring. If its load capacitors follow the stages', the ring gets faster and the bands must be re-centred again. The mux and the stages share vtn and vld, so the stage's tail (208 Ohm, four units) and load (20 um) must stay equal to the mux's, and the stage_degeneration item cannot be mended in the stage alone. Its figure got worse, because the ring now reaches 3.0 GHz at lower current. At tt the tails have 0.2 V across their emitter resistors from about 1.07 mA up, which covers 4 GHz but not bands 0 to 3 (0.087 V at band 0 and 0.3 V).

## Edge gates, second step

With the select reworked and the missed-window converter added, the power testbench gave 61.2 mW at tt and 4 GHz, and the loop bench 61.4 mW. The two edge gates took 10.9 mW against a budget of 4 mW. Their data followers ran at the standard tap load's three units, although each drives only two Nx=1 bases inside the gate, and the clear tail was sized against a four-unit master. The followers now run at one unit, the master at three units with 1 kOhm loads (the same 300 mV), and the clear tail at four units. The gates' latency is unchanged at tt (28.7 ps) and ss (42.5 ps), and they differ by 0.18, 0.78 and 0.04 ps at tt, ss and ff (`signoff sim ... gate_latency`). The power testbench gives 58.2 mW at tt with the gates at 8.0 mW (`signoff sim signoff/sulma.toml power --corner tt`, schematic). The t3 tap sees a follower at one unit now, which loads it slightly less than the standard tap load of the other taps; the reference input of the mux sees the same, so the two gate paths stay matched.
