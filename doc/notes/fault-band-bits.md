# Planted fault: band bits exchanged at the v2i

The fault `tests/faults/circuit_band_bits.patch` exchanges the labels of the v2i's b0 and b1 pins. The
core and every testbench connect the band bus by position, so the band DAC sees each code with its two low
bits swapped.

| band code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| band the DAC selects | 0 | 2 | 1 | 3 | 4 | 6 | 5 | 7 |

The logic's band search and the model's ring table take the bands to rise with their code. The fault is
caught on the v2i_gain bench, a DC sweep of a stage's tail current over the bands, by the project's row
band_order: the smallest rise of the tail current at vctrl 0.6 V from one band code to the next must be at
least 5%. With the fault the tail current falls from code 1 to code 2 and from code 5 to code 6.

## Bench figures

`signoff sim signoff/sulma.toml v2i_gain --corner tt,ss,ff -j 1`, on the band DAC of equal units and on a
copy of it with the patch applied and the netlists rebuilt (`make netlists`).

| corner | band_order without the fault | with the fault | tail current at codes 0 to 7 with the fault (mA) |
|---|---|---|---|
| tt | 14.05% | -14.95% | 0.477, 0.635, 0.557, 0.750, 0.863, 1.187, 1.009, 1.392 |
| ss | 13.83% | -14.80% | 0.353, 0.467, 0.410, 0.550, 0.632, 0.866, 0.738, 1.014 |
| ff | 14.05% | -14.94% | 0.653, 0.869, 0.762, 1.027, 1.181, 1.623, 1.381, 1.903 |

## With the model bench

The fault used to be aimed at the model's lock_time row, which reruns the whole model bench at every
corner (about 11 CPU-minutes in CI). With the logic's band search then at mid preset, the search kept at
one reference end at each corner a band whose preset range ends short of the target, and the preset
search ran a second time one band up. That cost about 470 control cycles (5.1 us at 187.5 MHz and 3.8 us
at 250 MHz). `signoff sim signoff/sulma.toml model` on a copy of the tree with the patch applied gave:

| corner | lock time, worst | reference end that misses | band code, preset code there | without the fault |
|---|---|---|---|---|
| tt | 14.36 us | 187.5 MHz | 3, 0 | 9.27 us |
| ss | 10.77 us | 250 MHz | 7, 3 | 9.26 us |
| ff | 10.78 us | 250 MHz | 3, 4 | 9.67 us |

The lowest bandwidth stayed close to its value without the fault (9.70, 11.05 and 7.09 MHz at tt, ss and
ff), because the pump's code was still calibrated for the band that the search kept. These runs were made
before the band search moved to preset 4 and were not repeated with it.

## Slips in the pump's decoder

A slip in the pump's code decoder was tried first. The logic measures the loop gain at code 0 and scales
it by a fixed law, 35 + mantissa units times an octave gain of 1, 1.94, 3.75 or 7.29, so a decoder slip
moves the loop gain by the ratio of the drawn current to the law at the code it picks. In the model the
lock time hardly depends on the loop gain, because the searches take a fixed number of cycles, so only
bandwidth_low (at least 4 MHz) could fail. That needs the loop gain below 0.125 at 187.5 MHz or 0.096 at 250 MHz.

Each slip below was run in the model (tb_lock, the bench's cases) with this release's measured
parameters at each corner and the pump's law changed as the slip changes it. The lowest bandwidth, in MHz:

| slip | tt | ss | ff |
|---|---|---|---|
| none | 9.32 | 10.95 | 7.32 |
| c5 and c6 exchanged | 6.28 | 5.19 | 16.18 |
| c5 inverted | 2.86 | 2.50 | 9.47 |
| c6 inverted | 11.55 | 9.74 | 13.66 |
| c5 without effect (ME1 off) | 4.44 | 10.95 | 3.55 |
| c6 without effect (MD1 always in the diode) | 3.11 | 2.57 | 7.32 |
| c6's switch on c5 | 3.11 | 2.57 | 47.49 |
| c5's switch on c6 | 4.44 | 25.78 | 3.55 |

None fails at every corner. The calibrated codes lie in octave 1 at ff (33 to 54) and in octave 2 at ss
(65 to 82), so a slip must lower both octaves against octave 0 by more than 2.5 times, and a single bit of
the octave decoder moves only one of them. The lock time stayed within 0.03 us of its value in every case.
A slip inside the mantissa moves the current by less than the mantissa's own range (35 to 66 units), and
the bench's fit hardly sees it, as the next section shows.

## Check of the pump's law

The bench fits the law to the pump's current at the ends of each octave (codes 0, 31, 32, 63, 64, 95, 96
and 127) and used to print the fit's residual without acting on it. A swap of two mantissa bits leaves
those codes unchanged, and a swap of a mantissa bit with an octave bit spoils the fit (about 200% with c1
and c6 exchanged), yet the model ran on the fitted law in both cases. With c1 and c6 exchanged at tt, for
example, the model gives a lowest bandwidth of 9.31 MHz, while the pump as drawn gives a loop gain of 0.083
at 250 MHz, about 3.4 MHz.

`model_measure.pump` now also measures the one-bit codes 1, 2, 4, 8 and 16, and it stops the bench with an
error when the fitted law misses the octave ends or the one-bit codes by more than 5%. We ran it by hand on
this release's netlists with the model bench's corner models.

| pump | tt | ss | ff |
|---|---|---|---|
| as drawn, octave ends | 1.11% | 1.36% | 1.01% |
| as drawn, one-bit codes | 0.28% | 0.26% | 0.30% |
| c3 and c4 pins exchanged, one-bit codes | 18.4%, stops | | |
| c1 and c6 pins exchanged, one-bit codes | 204%, stops | | |
| c0 and c1 pins exchanged, one-bit codes | 3.0%, goes on | | |

The fitted parameters of the pump as drawn are the same as before. An exchange of c0 and c1 moves the
current by under 3% at any code, so it may pass.

The whole model bench with the check in place, on this release without the fault, gives the same figures
as before.

| corner | one-bit codes | lock time | lowest bandwidth |
|---|---|---|---|
| tt | 0.28% | 9.27 us | 9.32 MHz |
| ss | 0.26% | 9.26 us | 10.95 MHz |
| ff | 0.30% | 9.67 us | 7.32 MHz |
