# Counter: aligning the count to the reference on a running line

## Design

A re-phase no longer stops the line. While align is high, tspc_div4 samples the reference and restarts its count so that the next window's lap ends just before the next reference edge. The reference (the core's CMOS `ref`) passes an inverter, an RC of about 9.4 kOhm and 25 fF (R1, C1) and two more inverters, and a TSPC flop samples it on the falling edge of the counter's clock ck (f/4). A second flop keeps the previous sample, and it is cleared while align is low. When a sample sees the reference high after a low one, restartb falls and forces the first stages of both counter flops high, so the next rising ck loads state 11, and tc rises on the rising ck after that. rst still wins over the load, and with align low the count runs as before.

The next reference edge then reaches the mux's data inputs X after the natural edge of the window's lap. X depends on the reference's phase against the f/4 clock and spans four ring periods, from the sampling boundary's lead d (a reference edge that just misses a sample) to d plus four periods (one that just makes it). The parked injection only stretches a low time as long as d is at least 0. A reference on the boundary may resolve either way, and both outcomes land after the natural edge.

## Why the falling edge and the load of 11

The natural edge comes a fixed number of ring periods after the ring edge that clocks the sample, and the counter's clock and the reference's converter into the mux add fixed delays. With the sample on the falling ck and tc on the second rising ck after it, the ring periods cancel and

d = A - D,

where A is the latency of ck against the ring plus the reference's cmos2cml delay (with the falling ck's high time over two periods), and D the delay from the `ref` pin to the sampling boundary. Sampling on the rising ck, or letting tc come one step earlier or later, leaves two or more ring periods in d, which move it by 167 ps or more between 3 and 4 GHz. A was taken from hand decks of the whole core with the mask set, from the falling ck edge that sampled to the natural edge of the window it opened, with the reference's converter delay added:

| corner | A at 4 GHz | A at 3 GHz |
|---|---|---|
| tt | 445 ps | 451 ps |
| ss | 561 to 566 ps | |
| ff | 365 ps | 376 ps |

So A follows the CML dividers and converters, about 1.26 and 0.82 times its tt value at ss and ff. At tt and 3 GHz the align runs below put d at 75 ps or more with the 17 um resistor, so A there is nearer 455 to 460 ps than the 451 ps of the hand deck, whose ring was still settling.

## The delay

D was measured on the counter alone (ck at 1 GHz through 200 Ohm, the reference sliding by 10 ps a period, 5 ps for the last row, align high) as the shortest time from the reference's rise to the falling ck at which a sample still saw it:

| delay | tt | ss | ff | d from A (4 GHz: tt, ss, ff) |
|---|---|---|---|---|
| 13 minimum inverters (first attempt) | 353 ps | 508 ps | 248 ps | 92, 53 to 58, 117 ps |
| inverter, R1 (w 0.5 um, l 20 um), C1 (4.2 um square), two inverters | 428 ps | 568 ps | 318 ps | 17, -7 to -2, 47 ps |
| the same with l 17 um | 388 ps | 528 ps | 288 ps | 57, 33 to 38, 77 ps |
| the same with l 18.1 um (kept) | 393 to 398 ps | 533 to 538 ps | 293 to 298 ps | 47 to 52, 23 to 33, 67 to 72 ps |

The inverter chain slows by 1.44 times at ss and speeds up to 0.70 at ff, far more than A, so d spread over 64 ps and passed 100 ps at ff. An RC of the kit's rppd and MIM capacitor alone moved by 1.26 and 0.82 times, close to A, but the inverters around it and the sampling flop still bring the whole delay to about 1.36 and 0.74 times, so d spreads over about 45 ps. The first two attempts were left at the prediction.

## Figures of the align bench

The bench `align` runs the whole core with the line closed and running free near 16 fref, the mask set, the pump held and vctrl on the preset, and raises align once for each of eight reference edges whose phase steps by half a ring period. It takes the next reference edge as a reference at 16 of the lap's ring periods would place it, so the bench's phase steps and the ring's small frequency error stay out of X. Each figure below is from `signoff sim signoff/sulma.toml align --corner C --at fref=F`, one corner and reference end at a time.

| figure | tt 187.5 / 250 MHz | ss 187.5 / 250 MHz | ff 187.5 / 250 MHz |
|---|---|---|---|
| ring | 3.005 / 4.003 GHz | 3.003 / 4.020 GHz | 3.007 / 4.004 GHz |
| smallest lead (`lead_min_ps`, at least 0) | 75.6 / 79.1 ps | 149.1 / 65.9 ps | 215.4 / 83.2 ps |
| largest lead (`lead_max_ps`) | 1229.3 / 953.5 ps | 1307.4 / 913.9 ps | 1373.5 / 954.9 ps |
| largest lead less four ring periods (`lead_max_less_step_ps`, at most 100 ps) | -101.3 / -46.5 ps | -24.4 / -81.0 ps | 41.9 / -44.5 ps |
| largest gap between phases, modulo four periods | 191 / 130 ps | 175 / 151 ps | 182 / 135 ps |

With the 17 um resistor the same runs gave the same leads except at tt and 187.5 MHz, where the phase that now lands 75.6 ps after its natural edge was still caught one step earlier, at 1407.7 ps (75.2 ps less four periods), so the smallest lead there was 244.8 ps. That phase sat between the two boundaries, which puts d at tt and 3 GHz at 75.2 ps or more with the 17 um resistor and at 75.6 ps or less with 18.1 um. Every lead comes from which sample saw the reference, so a delay change moves only the phases that sit between the old and the new boundary.

With eight phases half a period apart, the smallest lead lies up to a step (about 125 ps at 4 GHz, 167 ps at 3 GHz) above d, and the largest less four periods up to a step below it, so the bench brackets d between those two figures but cannot pin it within 100 ps. The rows hold both ends: the smallest lead at least 0, and the largest less four periods at most 100 ps. Both are met whenever d lies between 0 and 100 ps, and neither shows that it does.

The 17 um resistor met both rows at every corner and reference end. With the core's own A and the counter's D, its d came to 33 to 48 ps at ss and 4 GHz and 88 to 98 ps at ff and 3 GHz, the second within a few picoseconds of 100 ps, so R1 was lengthened to 18.1 um, which moved the counter's boundary by about 10 ps at every corner in the counter-alone deck.

## Bench runs that failed

Three versions of the bench failed before the one above, each in `signoff sim signoff/sulma.toml align` at one corner and reference end. With time steps of 10 ps (tt, 4 GHz) and 9.3 ps (tt, 3 GHz) ngspice stopped with a time step too small in the serializer's input stage, and 10 ps had moved the ring's period by 0.7% against 5 ps, so the bench keeps the 5 ps of the modes and loop benches. An operating point from the transient fallback at 100 ps steps without gmin and source stepping failed at ff, so it keeps the modes bench's settings over 40 ns. At ss and 4 GHz one phase gave no restart, because align fell 0.45 of a period after the reference edge, before the load, and lowering align ends the restart. Align now stays high until 0.6 of a period after the edge.

## Power

In tspc_count at tt and 1 GHz the counter drew 55.8 uA before the change and 96.7 uA after it, with align low and a reference at a quarter of the clock, so it adds 49 uW. With align high, in the counter-alone deck above, it drew 107.4 uA, 62 uW more than before. Most of it is the sampling clock and the sample flop, which run whether or not align is high. The 13-inverter delay drew 102.9 uA in tspc_count. In the bench `power` at tt (`signoff sim signoff/sulma.toml power --corner tt`, align low) the counter drew 0.117 mW and the PFD 0.242 mW, 0.359 mW for the two against 0.31 mW in the README's power table, and the whole core 58.24 mW against 58.18 mW.

## For the logic

Align must stay high from before a reference edge until after the load, which comes up to four ring periods, D and half a clock period after the edge (about 2.5 ns at ss and 3 GHz). Lowering it clears the previous sample at once and ends a restart that has not loaded yet. Each reference edge while align is high restarts the count again, on the same f/4 step unless the edge sits on the sampling boundary, where successive edges may take either step. Align must therefore be low before the window of the parked lap opens.
