# SULMA real-number model

The model wraps the logic (`rtl/`) in block models written as edge times, so that a whole start-up with calibration and lock runs in about a second of Icarus time. Times are reals in seconds and the time scale is 1 ns / 1 fs, so picosecond phase errors survive.

| file | block |
|---|---|
| `sulma_parameters.sv` | reads the corner's parameter file; ring table, pump current law, preset DAC |
| `sulma_line.sv` | the line and injection mux, select window and backstop, edge gates, dividers (clk16), runt assertion |
| `sulma_pump.sv` | PFD with its early and late flags, pump, capacitor and preset DAC |
| `sulma_model.sv` | the blocks around `sulma_logic`, with the mode assertion on the register port |
| `tb_lock.sv` | closed-loop runner |

## Blocks

The line counts the rising edges of the mux output from 0 to 15, and edge 0 is the natural edge. Each period comes from the ring table at the band and vctrl of that moment, and the free ring runs at half speed right after power-up, rising linearly to full speed over `bias_settle`. The window opens a quarter period before the natural edge and arms both edge gates. With injection on, a reference edge before the backstop (50 ps plus one eighth of a period after the natural edge) becomes the output edge, delayed by `mux_skew`. The injection carries part of each lap's error into the next, so the first period after an injected edge is longer by `carry` times the last lap's error (natural edge less reference edge). A negative carry, as the transistor line shows, makes the loop ring near half the reference frequency. The parameter file must give `carry`, and until the line's own bench measures it the model bench writes 0. A window that finds the reference already high is skipped, and a backstop without a reference edge closes the select while the ring node is high. Both report `missed` to the logic after `select_latency`. clk16 rises `divider_latency` after edge 8 and falls the same time after edge 0, and edge 8 also clears the gates.

While `open` is high the output follows the gated reference and the dividers are held at edge 0. When `open` falls the select waits for the next gated reference edge, or with `mask` high the ring starts on its own edge half a period later.

The PFD compares the ring gate (natural edge plus `gate_skew`) with the reference gate. The net charge is `pfd_gain` Icp (offset - `pfd_offset`) less `pump_mismatch` Icp `pfd_reset`, and it is added as a step to the capacitor when neither hold nor the PFD clear is on. A lone gate edge pumps at full current up to the gate clear, for as long as the pump is enabled, which is how the calibration step is made. The capacitor is clamped to 0..vdd and set to the preset DAC's voltage at once while pre_en is high.

## Assertions

A runt is any high or low time of the running line shorter than 40% of the free ring's period in that cycle. Each prints a line starting `ASSERTION runt` and counts in `line.runt_count`. A write of MODE 2 while MODE is 0 prints `ASSERTION illegal mode change` and counts in `illegal_mode_count`.

Benches can set `line.ring_scale` (a factor on every ring frequency), `line.skip_every` (every window skipped) and `line.skip_next` (that many windows skipped).

## Runner

```
iverilog -g2012 -o build/tb_lock model/*.sv rtl/*.sv
vvp build/tb_lock +params=tests/cases/model_tt.params +fref=250e6 +vctrl0=0.6 [+band_override=B] [+cycles=N]
```

It runs for N reference cycles (4000 unless given) or until lock, and prints `lock_time_s`, `cal_fail`, `band`, `preset_code`, `pump_code`, `vctrl_lock`, `k_loop` and `runt_count`. Without lock, `lock_time_s` is -1 and `vctrl_lock` and `k_loop` are taken at the end of the run. A missing or garbled parameter file or plusarg stops it with `$fatal` and a non-zero exit. Note that the logic puts the preset DAC on the capacitor at reset, so vctrl0 does not change the result.

Results with the typical parameters (`tests/cases/model_tt.params`):

| fref (MHz) | lock (us) | band | preset | pump code | vctrl (V) | k_loop |
|---|---|---|---|---|---|---|
| 187.5 | 9.28 | 2 | 26 | 65 | 0.782 | 0.1468 |
| 195 | 9.61 | 2 | 31 | 66 | 0.893 | 0.1446 |
| 200 | 8.68 | 3 | 20 | 67 | 0.675 | 0.1457 |
| 212 | 8.21 | 3 | 29 | 70 | 0.840 | 0.1502 |
| 225 | 7.73 | 4 | 23 | 70 | 0.718 | 0.1426 |
| 237 | 7.33 | 4 | 30 | 73 | 0.865 | 0.1429 |
| 250 | 6.96 | 5 | 23 | 75 | 0.726 | 0.1435 |

Over twelve reference frequencies from 187.5 to 250 MHz (190, 205, 218, 231 and 243 MHz as well) the loop gain stays between 0.1426 and 0.1523, from 0.4% to 7.3% above the count's aim of 0.142, and the longest lock takes 9.61 us (195 MHz). These runs take the charge gain of the typed file (1.0465, the model bench's at tt), and the count takes it as 1.03. The typed file's ring is not the measured one, so its loop gains differ from the model bench's at tt (0.133 to 0.141).
No runt fired in any of these runs.
