# charge_pump: dummy node stuck below vctrl at 0.9 V, and pulse charge that follows vctrl

## What failed

With vctrl held at 0.9 V and the pump idle at code 64 (tt), the operating point put the dummy node at 0.738 V. Every pulse then moved source_up and source_down between two different voltages, and four equal 100 ps pulses left a net down charge of 184% of one pulse's charge. The first round had checked the dummy node at 0.6 V only.

## Cause

The NMOS input pair of the dummy buffer drove buffer_out directly from MB1's drain, so buffer_out could not fall below the pair's tail (about vctrl minus 0.5 V, 0.40 V at vctrl 0.9 V). At that gate voltage MBO still sinks more than the Icp + 30 uA it must carry when the pump idles, so the dummy node was pulled below vctrl.

## Fix

MB1 now feeds a PMOS diode (MB10), whose current is mirrored by MB11 into an NMOS diode (MB12) and by MB13 out of buffer_out. The NMOS half is a symmetric OTA, so buffer_out can swing to within a saturation voltage of either rail whatever vctrl is. The operating point puts the dummy node at 0.305, 0.604 and 0.903 V for vctrl 0.3, 0.6 and 0.9 V.

The extra mirror first used 4/1 um PMOS and 2/1 um NMOS devices like the other buffer mirrors. Its pole sat near 60 MHz, and at code 0 (where MBO carries least current) the dummy loop rang at about 130 MHz with ±50 mV on the dummy node, so the settling after a code change to 0 never met 20 mV. The mirror now uses 4/0.5 um (two) and 1/0.5 um (four) devices, and CC grew from 11.5 to 16 um a side. In the bench's first 250 ns at tt the dummy node then stays within -6.6 to +5.2 mV of vctrl from 20 ns after the step to code 0.

## Equal pulses, still open

A hand deck with three pumps at code 64 (tt, vctrl on 20 pF, four pulses 4 ns apart after 10 ns idle) gives the net charge as a share of one pulse's charge.

| case | 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| 100 ps, before the fix | +17.0% | -6.8% | -184% |
| 500 ps, before the fix | +5.2% | +0.1% | -37.3% |
| 100 ps, symmetric buffer | +24.5% | +0.3% | -16.5% |
| 500 ps, symmetric buffer | +6.7% | +2.0% | -2.6% |
| 100 ps, switches twice as wide | +12.0% | -9.7% | -36.9% |
| 500 ps, switches twice as wide | +8.8% | +4.9% | -5.1% |

The error now changes sign across the range, an up excess at 0.3 V and a down excess at 0.9 V, of about 3 fC a pulse. At 0.3 V the PMOS switches have only about 0.35 V of gate drive, so source_up sits near 0.65 V and the switch works as a cascode, and at 0.9 V the NMOS switches do the same with source_down near 0.56 V. While both switches of a pair conduct in the make-before-break overlap, each carries half the current and the common node moves, and the charge it gives up is shared between vctrl and the dummy node. Doubling the switch widths made 0.6 and 0.9 V worse, so it was not kept. The driver overlap has not been retuned yet. Lower-threshold switches are not available (lv MOS only), so the next candidates are a shorter overlap for the switch that runs as a cascode, or a cascode bias on the arrays that holds source_up and source_down at a fixed voltage.

Two further runs narrow the cause. With the dummy buffer's output replaced by an ideal copy of vctrl (a test netlist only), every 100 ps pulse still leaves +2.5, -0.2 and -3.6 fC at 0.3, 0.6 and 0.9 V, the same each cycle, so the buffer is not the source. The charge falls by about 10 fC per volt of vctrl and crosses zero near 0.58 V. Doubling only the PMOS switches moved the 100 ps figures to -20.8%, -42.1% and -67.8%, and doubling only the NMOS switches to +50.8%, +31.7% and +16.6%, while the 500 ps figures moved by a few points at most. The switch widths therefore shift the narrow-pulse charge through the drivers' edges, but the slope against vctrl stays near -10 fC/V in every variant. With the real buffer at 0.9 V the four pulses give +0.3, -4.7, -4.4 and -0.9 fC, so the buffer also rings there.

The drivers are the main source. With the four switch gates driven directly by ideal copies of up, upb, dn and dnb (25 ps edges, crossing at mid-supply, test netlist only) and the ideal dummy, the 500 ps pulses match within 0.05% and the 100 ps pulses leave -1.0, -0.6 and +0.2 fC. Slow gate edges open a gap in which neither switch of a pair conducts, and that gap depends on vctrl, because the PMOS switches need their gate below about source_up - 0.4 V (0.25 V at vctrl 0.3 V) and the NMOS switches above about source_down + 0.4 V (0.96 V at vctrl 0.9 V). The charge built up on source_up or source_down during the trailing gap goes to the dummy node, so each pulse loses the current of that gap.

Three driver variants were tried in the hand deck (tt, code 64) and none was kept.

| drivers | 100 ps at 0.3, 0.6, 0.9 V | 500 ps at 0.3, 0.6, 0.9 V | dn 100 ps wider, error at 0.3, 0.6, 0.9 V |
|---|---|---|---|
| skewed single stage (kept) | +23.7, +0.3, -15.9% | +6.5, +1.9, -2.5% | 5.2, 24.0, 40.2% |
| balanced single stage, same input load or less | -43.0, -10.0, +32.7% | -0.5, -0.6, -0.1% | 39.8, 32.9, 28.7% |
| NAND or NOR then inverter, down side at half size | -1.1, +16.3, +38.6% | +2.7, +2.6, +2.0% | 43.6, 31.7, 22.4% |
| NAND or NOR then inverter, both sides full size | -13.2, -5.3, +14.1% | +1.7, +2.6, +1.7% | 41.9, 39.3, 31.6% |

The balanced single stage fixes the long pulses, but its edges are too slow for 100 ps. The two-stage drivers are faster, but they shorten the 50 ps up pulse that the PFD sends with every dn pulse, so the dn-wider error grows. A two-stage driver whose first stage is sized for the 50 ps pulse, with the two pairs' crossings aligned, is the next step.

The dn-wider cases show the same vctrl dependence (100 ps wider: 8.9%, 28.4% and 45.2% over the expected charge at 0.3, 0.6 and 0.9 V with the symmetric buffer).

## Bench figures

pump_match now measures the static currents at 25 codes (each octave's base, the base plus each single mantissa bit, and code 127) at 0.3, 0.6 and 0.9 V. It builds Icp at 0.6 V for every code from the octave base plus the increments of the set bits. The sum misses the measured code 127 by 0.41% (tt), 0.57% (ss) and 0.36% (ff). The whole bench takes 8.1, 9.1 and 7.6 minutes of CPU time at tt, ss and ff.

| figure | tt | ss | ff | aim |
|---|---|---|---|---|
| mismatch_pct_max | 0.68 | 0.98 | 0.46 | 1 |
| Icp at codes 0 and 127 (uA) | 39.0, 521.3 | 31.3, 413.7 | 51.8, 692.4 | at most 60, at least 300 |
| step_max_pct, step_min_pct | 3.44, 1.53 | 3.10, 1.20 | 3.37, 1.53 | 5, above 0 |
| settle_supply_ns | 86.8 | 95 (whole window) | 63.9 | 150 |
| settle_code_ns | 19.7 | 31.3 | 19.3 | 20 |
| wide_dn_error_pct | 19.1 | 37.7 | 5.7 | 10 |
| dummy 1 ns after 2 ns of up, of dn (mV) | 72.3, 36.4 | 98.6, 65.4 | 36.0, 2.0 | 20 |
| mismatch right after them (%) | 9.8, 4.5 | 7.4, 4.1 | 11.6, 3.1 | 1 |
| equal 100 ps at 0.3, 0.6, 0.9 V (%) | +21.6, +2.3, -21.0 | +25.4, -1.0, -17.7 | +18.5, +8.0, -9.7 | 1 |
| equal 500 ps at 0.3, 0.6, 0.9 V (%) | +6.2, +2.3, -2.9 | +7.3, +1.8, -3.0 | +4.9, +2.7, -1.5 | 1 |
| power at code 64 (mW) | 0.79 | 0.60 | 1.09 | 1.5 |
| leak_na | 0.03 | 2.28 | 0.06 | |

The larger CC made the buffer slower after the 2 ns one-sided pulses (72 and 36 mV at tt, against 48 and 11 mV with the 11.5 um capacitor and the ringing at code 0). The window for settle_supply_ns closes at 100 ns, when the code steps start, so the ss figure only shows that the pump is not settled by then.
