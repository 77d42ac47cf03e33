# Spur at tt and 250 MHz: a select runt at the edge gates' clear

Status: open. The row spur_250_tt misses (-29.35 dBc against -30 dBc) and stands in signoff/pending.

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

## Tried, not finished
Three variants ran on a 34 ns deck from the same start (CSG at half area; 150 fF and 400 fF on clr_p and
clr_n to slow the clear). That deck ends about 10 ns after the pump's release, before the loop settles, so
their period figures are not comparable and are not recorded as attempts.

## Next
Keep sg_e's recharge off sel_n: slow the gates' clear edge, or recharge sg_e from vcc while the enable is
low, and check the select's close time (select_window) and the gate benches at every corner.
