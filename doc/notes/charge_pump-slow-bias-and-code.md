# charge_pump: unsettled down current, a dummy node that drifts, and a code too coarse

## What failed

In the closed loop at tt and 250 MHz the pump delivered net up charge while dn was the wider pulse (dn 122 to 284 ps, up 50 ps, vctrl rising from 0.524 to 0.604 V over 17 cycles). With the pump's nodes saved, sink_bias started at 0.16 V and crept to 0.32 V over 140 ns, so the down current was a fraction of the up current, and the dummy node climbed from 0.66 V to 1.13 V with vctrl near 0.55 V, so every up switching dumped the charge of source_up into vctrl.

The 4-bit code also missed the K calibration's needs. It ran from about 135 to 334 uA at tt in steps of about 10% at the bottom, and code 0 was already 171 uA at ff.

## Cause

The replica amplifier had a 5 uA tail and drove a 2 pF filter capacitor on sink_bias plus about 2 pF of sink gates, so it slewed at about 2.5 mV/ns. The dummy buffer's two 20 uA tails were its only output current, while a dn pulse alone leaves the whole up current on the dummy node (and an up pulse alone takes the whole down current from it).

A linear code cannot meet the range. Icp spreads by 1.56 from ss to ff at one code (109.6 uA at ss, 170.7 uA at ff in the first cut), so covering 60 to 300 uA at every corner needs a ratio of about 7.8 between the top and bottom codes. Steps of at most 5% need the base to be at least 20 LSBs, which caps a 7-bit linear code at a ratio of 147/20 = 7.35.

## Fix

The code is now a 2-bit octave and a 5-bit mantissa, Icp = 2^(2 c6 + c5) (35 + m) units, which is monotonic with a largest in-octave step of 1/35 = 2.9%. The unit current comes from a diode (source_bias) fed from nref. c5 doubles the diode current and c6 switches twelve of its sixteen units off through their gates, so no switch carries the mirrored current. The ratios come out low (1.944 for c5 and 3.75 for c6 at tt with 34 base units, because the diode's drain voltage rises with its current density while the arrays' falls), so the base was raised to 35 units to keep the steps at the octave boundaries positive.

The replica amplifier now has a 20 uA tail and 30 uA folding sources, and the 2 pF capacitor on sink_bias is gone. The sink and source arrays use shorter units (1/0.5 um NMOS, 2/0.5 um PMOS) to cut the gate capacitance on sink_bias and source_bias, and the Miller capacitor of 0.5 pF sets the loop's bandwidth.

The dummy buffer is a two-stage amplifier. Its complementary input pairs both drive one node, which drives an NMOS output sink (MBO). A copy of the source array plus 30 uA from ipump feeds the dummy node, so the sink carries 30 uA with up alone, Icp + 30 uA idle and 2 Icp + 30 uA with dn alone, which scales the buffer's drive with the code.

## Results and open items

The bench pump_match now sweeps all 128 codes at 0.3, 0.6 and 0.9 V, and has transient cases for settling, for dn 100 to 300 ps wider than up after a hold release, and for 2 ns one-sided pulses. One transient check at tt (the same deck with the static sweep replaced by four operating points) gave the following.

| figure | tt | aim |
|---|---|---|
| Icp at codes 0, 64 and 127 | 39.0, 146.4 and 519.2 uA | at most 60, at least 300 |
| settling after the supply ramp | 86.8 ns | 50 ns |
| settling after a code change | 19.6 ns (127 to 0) | 20 ns |
| dummy node through hold and release | 8.5 and 8.8 mV | 20 mV |
| net charge for dn 100, 200 and 300 ps wider, 0.6 V | -17.9, -32.3 and -46.5 fC against -14.6, -29.3 and -43.9 fC | within 10% |
| wide_dn_error_pct | 22.6% | 10% |
| dummy node 1 ns after 2 ns of up alone, of dn alone | 36.9 and 53.8 mV (201 and 96 mV during) | 20 mV |
| mismatch with both on, right after them | 9.7% and 3.6% | 1% |
| equal pulses, 100 and 500 ps | 6.0% and 3.1% up excess | 1% |

The sign of the net charge is now right, but the dn cases carry a nearly constant -3 fC a cycle beyond -Icp times the extra width, and equal pulses leave an up excess. The make-before-break trims of the switch drivers were set for the old switch currents and have not been redone. The dummy buffer is too slow for the 2 ns one-sided pulses, and the swing it leaves disturbs source_bias and sink_bias, so the match right after them is poor. The next steps are a faster buffer (larger tails, a smaller Miller capacitor, a larger dummy capacitor), a faster replica amplifier for the start-up, and new driver trims.
