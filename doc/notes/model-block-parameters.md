# Block parameters for the model

The model bench (`benches/model.sh`, `sulma/model_measure.py`) measures every block the real-number
model needs in eight short decks at the corner and writes them to `model.params`. The ring table
reuses the loop bench's free-ring deck, and the others are `benches/model_*.sp`. Their first versions
failed in five ways, and one figure came out far from what the loop bench assumes.

## PFD and pump gain near lock is about twice Icp

With the PFD driving the pump at code 64 into the loop capacitor held at 0.6 V, the net charge at tt
grows about twice as fast with the offset as Icp times the offset:

| ring edge less reference edge | -50 ps | -20 ps | -5 ps | +5 ps | +20 ps | +50 ps |
|---|---|---|---|---|---|---|
| net charge (fC) | -11.84 | -5.85 | -1.56 | +1.80 | +6.15 | +12.61 |

Icp at code 64 and 0.6 V is 146.4 uA. The straight line through the four offsets up to 20 ps gives a
gain of 2.06, and each pair of opposite offsets gives 2.30 (5 ps), 2.05 (20 ps) and 1.67 (50 ps). The
`pfd_reset` bench measures the area of v(up) less v(dn), not the charge, and finds 0.98. The difference is
the pump's, because its net charge for a pulse a few picoseconds wider than the reset grows faster than
Icp times the width. This matches the open `pump_pulses` and `pump_wide_dn` rows. The model takes the
charge gain, since the capacitor integrates charge. The loop bench's code choice uses g = 0.98, so its
loop gain near lock is about twice the K = 0.135 it aims at. We take the gain from the offsets up to
20 ps because the loop spends its settled cycles there.

The same holds at the other corners (ss 2.40, ff 1.75). Run through the model with the logic, whose
calibration counts Icp K_dl / C and can't see this gain, the loop gain at lock comes out near twice its
target at every corner:

| corner | pfd_gain | K at lock | bandwidth | peaking | lock |
|---|---|---|---|---|---|
| tt | 2.06 | 0.268 to 0.281 | 9.3 to 13.1 MHz | 0.93 dB | 9.26 us |
| ss | 2.40 | 0.299 to 0.333 | 10.8 to 14.1 MHz | 1.09 dB | 9.26 us |
| ff | 1.75 | 0.229 to 0.236 | 8.0 to 10.4 MHz | 0.78 dB | 9.66 us |

The peaking row fails at every corner and the bandwidth's upper row at tt and ss. Either the pump's charge
must follow Icp times the width for pulses a few picoseconds over the reset, or the calibration must aim
at K / g with g known to within the 3% that the gain row allows.

## The calibration now takes g as 2.06

The pump could not be made to follow Icp near lock (doc/notes/charge_pump-near-lock-gain.md), so the
logic's target is now 0.135 / 2.06 of its count (265 / 4096, half a code step under), with 2.06 the
charge gain at tt. The loop bench picks its code the same way, from the pump law and capacitor that it
measures at the corner, since the count calibrates those out. The model bench, run by
`signoff sim signoff/sulma.toml model --corner C` on the schematic:

| corner | pfd_gain | bandwidth | peaking | lock |
|---|---|---|---|---|
| tt | 2.064 | 4.09 to 5.76 MHz | 0.46 dB | 9.31 us |
| ss | 2.397 | 4.66 to 6.69 MHz | 0.53 dB | 9.27 us |
| ff | 1.753 | 3.44 to 4.76 MHz | 0.39 dB | 9.70 us |

Every row is met at tt. The spread of g over the corners (1.75 to 2.40) is wider than the loop gain's
window, so ss peaks 0.03 dB over its limit and the lowest bandwidth at ff is 3.44 MHz against 4 MHz.
No single constant meets both: the ff bandwidth needs g taken as at most 1.77, and the ss peaking at
least 2.17. Both rows stay open until the charge gain holds over the corners (row pfd_charge_gain).

With the mux's new tail (doc/notes/inj_mux-degeneration-bands.md) the ring tables moved, and the lowest
bandwidth at tt fell to 3.99 MHz. The count runs at the preset's vctrl, and K at the lock point came out
at 0.125 (187.5 MHz) and 0.131 (250 MHz), up to 7% under the 0.135 aimed at. The count now aims at 0.142
(278 / 4096 of the count's gain), and the model bench gives:

| corner | K at lock | bandwidth | peaking | lock |
|---|---|---|---|---|
| tt | 0.133 to 0.138 | 4.25 to 5.91 MHz | 0.47 dB | 9.27 us |
| ss | 0.153 to 0.167 | 4.97 to 7.27 MHz | 0.57 dB | 9.26 us |
| ff | 0.110 to 0.116 | 3.48 to 4.93 MHz | 0.40 dB | 9.69 us |

At ff and 187.5 MHz the count already meets its aim at code 0, so the aim does not move K there.

## Failures met while writing the decks

**The pump into an ideal source.** The first detector deck held vctrl with a voltage source right at the
pump's output and ran with a 2 ps step ceiling. At 17 ns the transient stopped with a time step too small
after the HBT self-heating model received NaN in the bias cell. The deck now puts the kit's capacitor on
vctrl and holds it through 1 Ohm. The source's charge over a 4 ns cycle is still the net charge, because
the capacitor returns to 0.6 V within a few picoseconds. With the capacitor in place a 3 ps ceiling runs
at tt, ss and ff and gives the same gain as 1.5 ps within 0.05% (2.064, 2.397 and 1.753), in about 80 s
instead of 135 s.

**Short cycles.** With 2 ns cycles the net charge at zero offset was +1.0 fC against +0.1 fC with 4 ns,
and the gain near lock moved from 2.06 to 2.28. The pump keeps delivering charge for well over a
nanosecond after a pulse (its dummy node is slow to recover, as in the `pump_dummy_after_up` row), so a
short cycle spills into the next offset. The deck keeps 4 ns cycles.

**The first comparison after the clear.** The PFD swallows the first comparison after its clear is
released, as its clear is designed to. A deck that released the clear just before its first edge found no
pulse there. The deck now runs two comparisons at zero offset before the offsets and takes the reset
width from the second.

**One deck for every latency.** A single deck with the divider chain, both edge gates, the mux and the
select did not find its operating point at tt (gmin and source stepping both failed), although any three
of the four parts converged. Split in two, the deck with the mux and the select then failed its operating
point at ss, in the bias cell's Q1. The latencies now come from three decks, each shaped like the block
bench it follows and each with its own bias cell: the divider chain with both edge gates, the select
alone, and the mux alone. The bias cell's v2i output is loaded by the v2i's reference diode in each, as
in the other benches, rather than left open.

**The band change in the ring table.** The ring table runs all 56 points in one transient, walking each
band up in vctrl and the next one down, so that vctrl never jumps. The point right after a band change
read about 0.5% fast (band 4 at 0.3 V rose 127 MHz to 0.4 V where the next steps were 146 MHz), because
the v2i's replica takes longer than the first half of a 6 ns segment to follow a new band. That point is
now run twice and the second reading is kept.

## Figures at tt

From `signoff sim signoff/sulma.toml model --corner tt` with the bench stopped after the measurement.
The eight decks took 668 s on one core of a shared machine, 416 s of it the ring table and 135 s the
detector with its step ceiling then at 1.5 ps (644 s at ss and 677 s at ff). With the 3 ps ceiling the
whole bench at tt took 488 s to measure and 13 s to run the model. The ring table, which the loop
bench's free-ring deck runs in 6 ns segments, is most of it.

| parameter | value |
|---|---|
| pump_unit | 1.112 uA |
| pump_octave | 1, 1.942, 3.737, 7.096 (the law fits the eight codes within 1.1%) |
| pump_mismatch | +0.011% |
| pfd_gain | 2.063 (2.064 with the 3 ps ceiling) |
| pfd_offset | -0.45 ps |
| pfd_reset | 67.1 ps |
| cap | 2.004 pF |
| select_latency | 40.25 ps |
| divider_latency | 518.0 ps |
| gate_skew | +2.60 ps |
| mux_skew | 0 ps (the two paths are identical in the schematic) |
| bias_settle | 27.4 ns |
| ring, band 0 at 0.3 V and band 7 at 0.9 V | 2.062 and 5.213 GHz |

The tuning bench gives 2.06 and 5.22 GHz for the same two points, and v2i_settle 27.4 ns for the
slowest power-up, so the decks agree with the block benches where they overlap.

## Conventions

The select latency is taken from the select's clock edge (the tap's falling crossing, since the core
crosses t0 into it) to the select's rise at 4 GHz. The divider latency is traced back from each f/16
edge through the converter and both dividers to the tap crossing that clocked the chain. The gate skew is
the ring gate's path, from its tap crossing to the converter's output at the PFD, less the reference
gate's path, with the ring gate armed 60 ps before its edge. When these decks were written there was no
preset DAC cell, so the model was given 0.3 V and 0.9 V. The model now takes the DAC's levels at codes 0
and 31 and its settling from the preset DAC's own bench, and the v2i's step settling from v2i_settle,
both run by the block measurement (note 'Logic on the measured parameter files').

A model run whose lock never came (cal_fail, or lock_time_s = -1) is printed as lock_time_us = 1e6, so
that it fails the lock time row while the bench still finishes. Such a run gives no loop gain, and the
bandwidth and peaking come from the runs that locked. With no run locked at all, or a K outside 0 to 2,
the bench stops with an error.
