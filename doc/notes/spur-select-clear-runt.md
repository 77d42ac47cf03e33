# Spur at tt and 250 MHz: a select runt at the edge gates' clear

Status: open. The row spur_250_tt misses at -29.35 dBc against -30 dBc and stands in signoff/pending. Three
mends of the runt each removed it and each raised the spur, so none is in the circuit.

## What was seen
Runs (schematic, `signoff sim signoff/sulma.toml loop --corner tt --at fref=250e6`, the loop bench's own
band and codes: band 5, pump code 88 to 90):

| cells | spur |
|---|---|
| current | -29.35 dBc |
| bias cell as before pd entered from a running core (M10, M13 1/0.5, no M14 to M18) | -29.35 dBc |
| converters without M23 to M26 | -29.67 dBc |
| both of these and v2i's M61 at 1/0.5 | -29.67 dBc |
| the cells of the release before that (v2i's M59 at 5 um as well) | -29.86 dBc |

So the power-down devices move the figure by 0.3 dB (the converters' M23 to M26) and M59 by 0.2 dB;
neither is the bulk of it.

The ring periods of the transistor run, less their mean, repeat every lap: about +5.7 ps at the injection
and +9.3 ps (+8.3 ps without M23 to M26) five periods later, the rest near -1.2 ps. A rerun of the same
deck with the select's and the core's nodes saved (tt, 46 ns) places the long period: the mux's output edge
after t3 rises 1.4 ns after the reference edge is 9 ps late, while t3 itself is on time. At that moment
sel_p - sel_n rises from -348 mV to -62 mV for about 100 ps (38.40 to 38.55 ns) and then sits near
-245 mV for a while, against -340 mV four periods earlier. The reference at the mux is high then, so the
mux's reference pair takes part of the tail (about 16% at -62 mV after the select shifter's divider).

## Cause
The clear (clr rising, 38.35 ns) resets both edge gates; gref_n and gring_n rise by 300 mV, and the
select's sg_e node, which sat at vref less one Vbe after the close, follows them up by about 135 mV. The
charge for its 100 fF (CSG) flows through QSGR and QSGD, whose collectors are sel_n. The enable path holds
the tail on sel_p then, so sel_n's dip shows as a runt of sel. The bias nodes move by under 1 mV at that
time.

## Attempts
Each was judged on the schematic by the loop bench at tt and 250 MHz run to its end (the command above),
and by `signoff sim signoff/sulma.toml select_window --corner tt`; attempt 3 and the current cells also ran
select_window at ss. The current cells give -29.35 dBc and a window lead of 86.5 ps at 4 GHz in the same two
runs at tt.

| | change in the select | spur | window lead, 4 GHz, tt |
|---|---|---|---|
| 1 | QSGE, Nx=1, collector vcc, base e_n: holds sg_e while the enable is low | -27.65 dBc | 76.5 ps |
| 2 | the same with its collector on sel_p | -28.18 dBc | 70.7 ps |
| 3 | QSGE, Nx=2, collector vcc, base clr_p (a new pin): lifts sg_e while the gates clear | -27.22 dBc | 86.1 ps |

Each removed the long period: folded over the last seven laps in lock, the period five after the injection is
-0.5, -0.5 and -0.7 ps from the mean instead of +9.3 ps. The bench's count picked pump code 83 in all three
and 89 on the current cells. Attempts 1 and 2 load e_n, whose fall opens the window, and lose 10 and 16 ps of
window lead at tt. Attempt 3 keeps every select_window row met at tt and ss, each figure within 1.8 ps of the
current cells' but the open's lead over the ring's rise at 3 GHz and tt (126.7 against 129.8 ps). All three
raise the spur by 1.2 to 2.1 dB, so all three are left out.

## Why removing the runt raises the spur
The loop holds the natural edge where the PFD's lock point puts it: 5.0 to 5.2 ps early of the reference at
the mux inputs in all four runs. The long period of the runt sat five periods after the injection, and the
loop took it up by running the other periods faster, so part of the lap's sawtooth cancelled at the reference
frequency. Without the runt the lap is one sawtooth: a step of +5.9 to +6.6 ps at the injection, +1.7 ps in
the period after it, -1.8 ps where the reference falls at the mux (its edge couples into the mux's output),
and about -0.5 ps in each other period. Recomputed from attempt 1's folded lap with its terms changed (a
calculation on the run's edges, not a run), the spur is -31.1 dBc without the two 1.7 ps terms and -30.1 dBc
with them and a step of 4 ps. So with the runt gone the spur meets the row only once the injection offset
(natural less reference edge at the mux inputs) comes down by about 2.4 ps, or the mux's two terms go; neither
is in the select.

## Next
Take the runt out (attempt 3's circuit keeps the select's timing) together with the injection offset, whose
rows (offset at the mux inputs, 1 ps systematic budget) are open in signoff/pending.
