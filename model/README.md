# SULMA real-number model

The model wraps the logic (`rtl/`) in block models written as edge times, so that a whole start-up with calibration and lock runs in about a second of Icarus time. Times are reals in seconds and the time scale is 1 ns / 1 fs, so picosecond phase errors survive.

| file | block |
|---|---|
| `sulma_parameters.sv` | reads the corner's parameter file; ring table, pump current law, preset DAC |
| `sulma_line.sv` | the line and injection mux, select window, backstop and park, edge gates, dividers (clk16) with the TSPC's alignment, runt assertion |
| `sulma_v2i.sv` | the tails' lag behind vctrl |
| `sulma_pump.sv` | PFD with its early and late flags, pump, capacitor and preset DAC |
| `sulma_model.sv` | the blocks around `sulma_logic`, with the mode assertion on the register port |
| `tb_lock.sv` | closed-loop runner |

## Blocks

The line counts the rising edges of the mux output from 0 to 15, and edge 0 is the natural edge. Each period comes from the ring table at the band and vctrl of that moment, and the free ring runs at half speed right after power-up or pd falling, rising linearly to full speed over `bias_settle`; pd stops the line, as it turns the core's bias and tails off. `bias_settle` is the longest time the v2i's replica takes to come within 5 mV of its reference, after the supply ramp or after pd falls, with the bias, v2i and line at both ends of the tuning range (`benches/model_bias.sp`). The window opens a quarter period before the natural edge and arms both edge gates. With injection on, a reference edge before the backstop (50 ps plus one eighth of a period after the natural edge) becomes the output edge, delayed by `mux_skew`. The injection carries part of each lap's error into the next, so the first period after an injected edge is longer by `carry` times the last lap's error (natural edge less reference edge). A negative carry, as the transistor line shows, makes the loop ring near half the reference frequency. The parameter file must give `carry`, which the model bench measures on the delay line with the `line_lap` decks (-0.515 at tt, -0.378 at ss and -0.641 at ff with the select falling 60 ps after the later edge, in the files of this release). A window that finds the reference already high is skipped, and a backstop without a reference edge closes the select while the ring node is high. Both report `missed` to the logic after `select_latency`. clk16 rises `divider_latency` after edge 8 and falls the same time after edge 0, and edge 8 also clears the gates.

While `align` is high the TSPC samples the reference `align_delay` after every fourth rising edge (its f/4 clock), and the first sample that sees the reference high after a low one makes that edge edge 4. The window's lap then ends three f/4 steps later, and the next reference lands between the natural edge and about four periods after it. clk16 follows the new count.

While `park` is high an unmasked window holds the mux on the reference, so the output waits low until the reference edge and the low time only stretches. A parked backstop four periods plus 50 ps plus one eighth of a period after the window closes the select onto the high ring node and reports `missed`. After a parked injection the first period is longer by `park_slip`, the line's slip after a park, which the parameter file gives and `+park_slip` of `tb_lock` and of the logic bench can replace. A mask, open or power-down during the park ends it.

While `open` is high the output follows the gated reference and the dividers are held at edge 0. An open or power-down stops the output low after a whole high time, as the select's retiming does. When `open` falls the select waits for the next gated reference edge, or with `mask` high the ring starts on its own edge half a period later.

The line takes its period from the tails' control voltage, which follows vctrl through a first-order lag. Its 5% settling time is `v2i_settle`, the v2i's worst settling of the load gate after a 10 mV step of vctrl (v2i_settle bench). The load gate is the one that matters, because a tail current that follows vctrl at once raises the swing and leaves the delay as it was until the replica loop moves the loads.

The PFD compares the ring gate (natural edge plus `gate_skew`) with the reference gate. The net charge is `pfd_gain` Icp (offset - `pfd_offset`) less `pump_mismatch` Icp `pfd_reset`, and it is added as a step to the capacitor when neither hold nor the PFD clear is on. A lone gate edge pumps at full current up to the gate clear, for as long as the pump is enabled, which is how the calibration step is made. The capacitor is clamped to 0..vdd. While pre_en is high the preset DAC pulls it exponentially towards the code's voltage, with the time constant that brings a change from code 31 to 0 within half a step in `preset_settle`.

## Assertions

A runt is any high or low time of the running line shorter than 40% of the free ring's period in that cycle. Each prints a line starting `ASSERTION runt` and counts in `line.runt_count`. A write of MODE 2 while MODE is 0 prints `ASSERTION illegal mode change` and counts in `illegal_mode_count`.

Benches can set `line.ring_scale` (a factor on every ring frequency), `line.skip_every` (every window skipped), `line.skip_next` (that many windows skipped), `line.park_slip` and `line.align_delay` (20 ps, the model's own choice until the alignment is measured on the core). The line counts `alignments`, `parks`, `parked_backstops` and `missed_windows`, and keeps the last park's reference edge less its natural edge in `last_park`.

## Parameter files

The parameters of each corner are in `model/params/tt.params`, `ss.params` and `ff.params`. `make params` writes them from the model bench's block measurement on the schematic (`sulma/model_measure.py`): the ring table (`benches/model_ring.sp`: the delay line with the core's own blocks on its taps and its reference input, walked band by band with six 6 ns segments ahead of each band's first point, so the v2i has followed the band change), the pump's code law, the PFD and pump's charge near lock, the capacitor, the latencies of the select, dividers, gates and mux, the bias settling, the v2i's step settling from `benches/v2i_settle.sp`, and the preset DAC's levels at codes 0 and 31 and its settling from `benches/preset_dac.sp`. The files are committed, because the logic bench runs on them, and must not be edited by hand. Rerun `make params` after any change to a block.

Every run of the model bench measures the blocks again and prints `params_difference_pct`, the largest difference between its own measurement and the committed file of its corner. Each entry is compared relative to itself. The entries that can lie near zero are compared relative to a floor instead where that is larger: 1% for `pump_mismatch` and `carry`, 1 ps for `pfd_offset`, `gate_skew` and `mux_skew`, and 2 ps for `park_slip`. The row `model_params_match` allows 2%, so a file that no longer matches the blocks fails CI. A key that is in one set and not the other stops the bench. The decks are deterministic, and two runs on the same netlists give the same file.

`carry` is the line's carry of a lap's error into the next, and `park_slip` the first lap's slip after a park of 1.3 ns against a running lap (43.0, 22.0 and 73.6 ps at tt, ss and ff), both measured by the same decks as the bench `line_lap`.

## Runner

```
iverilog -g2012 -o build/tb_lock model/*.sv rtl/*.sv
vvp build/tb_lock +params=model/params/tt.params +fref=250e6 +vctrl0=0.6 [+band_override=B] [+cycles=N] [+park_slip=S]
```

It runs for N reference cycles (4000 unless given) or until lock, and prints `lock_time_s`, `cal_fail`, `band`, `preset_code`, `pump_code`, `vctrl_lock`, `k_loop` and `runt_count`. Without lock, `lock_time_s` is -1 and `vctrl_lock` and `k_loop` are taken at the end of the run. A missing or garbled parameter file or plusarg stops it with `$fatal` and a non-zero exit. Note that the logic puts the preset DAC on the capacitor at reset, so vctrl0 does not change the result.

Results on the generated files, over twelve reference frequencies from 187.5 to 250 MHz (190, 195, 200, 205, 212, 218, 225, 231, 237 and 243 MHz between the ends):

| corner | lock (us) | bands | loop gain at lock | runts |
|---|---|---|---|---|
| tt | 7.01 to 9.36 | 3 to 5 | 0.1346 to 0.1461 | 0 |
| ss | 7.31 to 9.37 | 6 to 7 | 0.1334 to 0.1443 | 0 |
| ff | 7.01 to 9.74 | 0 to 2 | 0.1265 to 0.1414 | 0 |

These runs re-phase with the alignment and one parked injection, with no park slip (tb_lock run by hand at each frequency and corner, with `+park_slip=0`, on the parameter files of the cells with v2i's M59 at 4.85 um). The longest lock comes at 187.5 MHz at every corner. At ss, 250 MHz calibrates into band 7 at preset 27 (0.788 V at lock). At ff the count reads a steeper ring than at the lock point where the calibration step takes vctrl far below the table's 0.3 V, and the loop gain comes out under 0.135 at 187.5, 190, 195, 200, 212, 237 and 243 MHz (0.1265 at 187.5 MHz). At ss the loop gain is 0.1334 at 205 MHz.
