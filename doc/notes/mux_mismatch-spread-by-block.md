# mux_mismatch: which block spreads the injection offset

## Result

The two cml2cmos converters set almost all of the spread. With their devices kept out of the mismatch, the
offset's sigma at each control voltage falls from 12 to 14 ps to 4 to 5 ps over ten samples at tt. Keeping
the mux, the edge gates, the PFD or the pump out leaves it where it is, within what ten samples can tell (the mux's 17.6 to 20.8 ps is such a swing, since its own delay difference
spreads by only 1.1 to 1.6 ps over the 30 samples).

| kept out of the mismatch | samples | worst (ps) | mean (ps) | sigma (ps) | sigma 0.3 V (ps) | sigma 0.6 V (ps) | sigma 0.9 V (ps) |
|---|---|---|---|---|---|---|---|
| none | 10 | +36.10 | +11.24 | 20.35 | 13.53 | 12.87 | 12.05 |
| inj_mux | 10 | +49.93 | +12.80 | 25.49 | 20.76 | 17.78 | 17.62 |
| edge_gate | 10 | +42.16 | +11.92 | 21.85 | 16.08 | 15.82 | 15.22 |
| cml2cmos | 10 | +27.73 | +17.82 | 4.87 | 4.87 | 3.77 | 4.44 |
| pfd | 10 | +34.22 | +12.91 | 17.43 | 12.04 | 11.67 | 11.94 |
| charge_pump | 10 | +31.97 | +10.10 | 18.81 | 11.76 | 12.24 | 11.93 |

The worst and the sigma are those of the row's figure (worst over 0.3, 0.6 and 0.9 V, with its sign). That
figure jumps between the voltages from one sample to the next, so its sigma is larger than at any one
voltage, and the last three columns are the better guide. With ten samples a sigma is known to about 25%.

## How it was run

`make offset-split` runs the mux_mismatch testbench over signoff's samples 1 to 10 at tt, once with the
whole circuit in the kit's mismatch (none) and once with each block's devices in turn kept at their nominal
values, and prints the table above (sulma/offset_split.py reads the runs' values and logs). The table
here came from the target's own runs; its last step was run by hand, because the first cut of the target
stopped on signoff's exit code for the missed row before it. The
testbench takes the blocks as `-D nominal=NAME` (a subcircuit name, or several with commas). It gives every
device line of those subcircuits `mm_ok=0` in its own copy of the netlist. That is the kit's own switch: its
mismatch models draw each device's deviation with a sigma scaled by `mm_ok`, so the device keeps its
nominal values. The cells and the netlists of sign-off are not changed, and sign-off runs with `none`.

Two things follow from the kit's models. A device with `mm_ok=0` draws no random number, so the blocks left
in the mismatch draw other values than in the same sample with every block in. The settings are
independent sets of ten samples, to be compared by their spread and not sample by sample. The resistors'
mismatch models with `mm_ok=0` are about 1% off the typical models (a 9.3 um rppd at tt), the same for
every resistor. An npn13G2 with `mm_ok=0` comes back exactly to its typical value. The MOS models take their
deviations from the same kind of term, which `mm_ok=0` sets to the nominal value; they were not compared
with the typical models one by one.

## Why the converters

Each converter shifts the CML input down through a follower and a 6.5 kOhm rppd, then compares the two
sides in a minimum-length NMOS pair (M4 and M5, 4 um by 0.13 um) with a minimum-length PMOS mirror, and
drives the PFD through two inverters. From the mux input through the edge gate and the converter to the
PFD takes about 220 ps at tt and 330 ps at ss. The reference and ring converters are two cells, so their
offsets and the mirror's slewing differ by sample. In tt sample 1 the path through the reference gate and
converter was 8 to 9 ps faster than through the ring's, which is most of that sample's lock skew at 0.6 V
(12.3 ps). Larger input and mirror devices, or a shorter path through the converter, would cut the spread.
The PFD and pump redesign does not change the converters.

With the converters out, the mean moves from +11 to +18 ps. The systematic part, set by the pump's tail of
up charge after each comparison, remains the larger problem once the spread is down.

## With the reset delay and the one-edge pump drivers

`make offset-split JOBS=5` was run again on the PFD with identical halves and the reset delay, the pump
drivers that take both gates of a pair from one edge, and the testbench in band 4 at pump code 67 (the band
and code that the logic's count picks at tt and 250 MHz with the count's new aim). Same ten samples at tt,
same settings:

| kept out of the mismatch | samples | worst (ps) | mean (ps) | sigma (ps) | sigma 0.3 V (ps) | sigma 0.6 V (ps) | sigma 0.9 V (ps) |
|---|---|---|---|---|---|---|---|
| none | 10 | -33.16 | -2.77 | 19.08 | 12.05 | 11.47 | 13.62 |
| inj_mux | 10 | -38.52 | +5.84 | 26.19 | 18.89 | 18.43 | 18.51 |
| edge_gate | 10 | -43.00 | +1.59 | 25.05 | 17.97 | 17.90 | 18.19 |
| cml2cmos | 10 | +34.73 | -0.99 | 18.41 | 10.83 | 9.64 | 10.47 |
| pfd | 10 | -24.43 | -1.26 | 18.39 | 11.70 | 9.18 | 11.10 |
| charge_pump | 10 | -24.98 | +0.19 | 19.24 | 12.29 | 11.81 | 12.73 |

The mean has moved from +11.2 to -2.8 ps, because the pump's tail of up charge is gone. The spread has
not. With the new pair no single block carries it: keeping the converters or the PFD out lowers the sigma
at each voltage by 1 to 3 ps, which is inside what ten samples can tell, and keeping the mux or the edge
gates out raises it by about as much as the draws of the other blocks change (see above). Why the converters'
share fell with the new pair has not been traced. Sets of 30 samples per block would be needed to rank the
blocks now; they were not run.
