# The loop with the reset delay and the one-edge pump drivers

## What changed

The PFD's reset now lasts 326 ps at tt (449 ps at ss, 238 ps at ff) and the pump's switches of a pair are
driven from one edge (doc/notes/pfd-reset-for-pump.md, doc/notes/charge_pump-one-edge-drivers.md). Near
lock the pair then delivers 1.046 (tt), 1.030 (ss) and 1.050 (ff) times Icp times the offset, from the model
bench's PFD and pump deck at code 64, against 2.06, 2.40 and 1.75 before. The logic's count had taken that
charge gain as 2.06. It now takes it as 1.03, the middle of the three, and its aim stays at 0.142, so the
count's target is 556 / 4096 (it was 278 / 4096). The loop bench picks its pump code with the same gain.

## The model

`signoff sim signoff/sulma.toml model` at each corner, on the schematic. The first column is CI's run of
faa7620 (the old pair and count), the second the new pair with the count taking the gain as 1 (target
573 / 4096), the third the new pair with the count as kept (556 / 4096).

| corner | figure | old pair | new pair, gain taken as 1 | new pair, gain taken as 1.03 |
|---|---|---|---|---|
| tt | K at lock | 0.133 to 0.138 | 0.138 to 0.145 | 0.133 to 0.141 |
| tt | bandwidth | 4.25 to 5.91 MHz | 4.44 to 6.25 MHz | 4.27 to 6.03 MHz |
| tt | peaking | 0.47 dB | 0.497 dB | 0.482 dB |
| ss | K at lock | 0.153 to 0.167 | 0.137 to 0.149 | 0.130 to 0.144 |
| ss | bandwidth | 4.97 to 7.27 MHz | 4.38 to 6.42 MHz | 4.17 to 6.18 MHz |
| ss | peaking | 0.57 dB | 0.509 dB | 0.492 dB |
| ff | K at lock | 0.110 to 0.116 | 0.132 to 0.143 | 0.128 to 0.140 |
| ff | bandwidth | 3.48 to 4.93 MHz | 4.22 to 6.16 MHz | 4.09 to 6.01 MHz |
| ff | peaking | 0.40 dB | 0.490 dB | 0.480 dB |

The lock time is 9.27 us (tt), 9.26 us (ss) and 9.69 us (ff) in all three. With the gain taken as 1 the
peaking at ss came out 0.009 dB over its limit, because K at lock lies up to 5% above the aim where the
measured gain is 1.03 to 1.05. Taking the gain as 1.03 meets bandwidth_low and peaking at every corner.
The margins are small: 0.09 MHz on the lowest bandwidth at ff and 0.018 dB on the peaking at tt, and one
pump code moves K by up to 3.4%.

## The closed loop

`signoff sim signoff/sulma.toml loop --corner tt` at both reference ends, on the schematic, with ten
transistor cycles started 5 ps early of the fit's lock point. The old pair's figures are from the same
bench before the change of pair.

| figure | old pair, 187.5 / 250 MHz | new pair, 187.5 / 250 MHz |
|---|---|---|
| pump code | 34 / 43 | 68 / 77 |
| largest error, last 8 cycles | 4.65 / 3.21 ps | 3.86 / 2.73 ps |
| vctrl drift, last 8 cycles | 0.90 / 0.31 mV | 0.90 / 1.35 mV |
| reference spur | -31.3 / -30.3 dBc | -34.1 / -32.4 dBc |
| offset at the mux inputs, natural less reference edge | -4.44 / -3.82 ps | -2.63 / -2.66 ps |
| power, both supplies | 54.2 / 58.1 mW | 54.6 / 58.5 mW |

The loop bench picks a code about 1.4 times the model's count in current (68 against 51 at 187.5 MHz),
as it did with the old pair (34 against 18). Its code comes from the phase slope of two held runs of the
whole core, and the model's from the free ring's tuning table. This difference has not been traced.

CI's clean-clone run of ddb6816 (the same cells and count) gives the same tt figures and these at ss. The
old pair's ss figures are from the same bench with ten cycles before the change of pair.

| figure at ss | old pair, 187.5 / 250 MHz | new pair, 187.5 / 250 MHz |
|---|---|---|
| pump code | | 73 / 89 |
| largest error, last 8 cycles | 2.67 / 4.12 ps | 0.75 / 1.73 ps |
| vctrl drift, last 8 cycles | 1.50 / 2.66 mV | 0.17 / 0.37 mV |
| reference spur | -42.2 / -22.6 dBc | -44.8 / -24.5 dBc |
| offset at the mux inputs | / -6.7 ps | -1.24 / -2.91 ps |

At ss and 250 MHz the spur still misses, although the natural edge now locks within 3 ps of the reference
at the mux inputs and the errors of the last eight cycles stay within 1.73 ps. What else sets that spur
has not been traced. At ff neither run gives a figure. At 187.5 MHz the transistor run loses the ring's cycle at the first
injections after the restart and makes one comparison, as before. The held search runs there already
swing by +212 and -158 ps over their first laps (vctrl at 0.486 V), the slow first lap after a restart that
the modes bench shows too (doc/notes/modes-ff-first-injection-lost.md). At 250 MHz the second held search
run (vctrl at 0.708 V) stops at its operating point with a time step too small in the bias cell's Q3,
where the old pair's run had gone on to lock. That stop has not been traced.
