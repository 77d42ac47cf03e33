# charge_pump: equal pulses from the PFD leave a net charge that follows vctrl

## What failed

The PFD makes upb and dnb from up and dn with one inverter each, so they arrive 25 to 49 ps after up and dn. The bench used to switch all four inputs together. With upb and dnb 35 ps late, four equal pulses at code 64 (tt) leave the following net charge, as a share of one pulse's charge.

| pulse | 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| 70 ps | +20.0% | -18.1% | -9.0% |
| 100 ps | +15.4% | -17.0% | -9.7% |
| 500 ps | +6.3% | -0.8% | +0.3% |

The same drivers gave +21.6%, +2.3% and -21.0% for 100 ps with the inputs switched together, so the result depends on the lag as much as on vctrl. The dn-wider cases move as well (up 50 ps, dn 100 ps wider: -8.2%, +35.2% and +41.6% error at 0.3, 0.6 and 0.9 V). A net charge of 1% of a 100 ps pulse moves the lock point by about 1 ps, which is the whole injection offset budget.

## Cause

Each pair of switches is driven from two inputs. In the up pair the vctrl switch follows up through the NAND and the dummy switch follows upb through the NOR. In the down pair the dummy switch follows dn and the vctrl switch follows dnb. The lag of upb and dnb therefore opens an overlap at one edge of each pulse and a gap at the other, and the two pairs see them at opposite edges. The charge held on source_up or source_down during a gap goes to whichever switch turns on next, so the gaps cancel only when the leading and trailing transitions of a pair are mirror images. The skewed single-stage drivers were trimmed with the four inputs switched together, and the PMOS and NMOS thresholds move with vctrl in opposite directions, so that cancellation fails.

## Attempts

We tried drivers that take each pair's two gate signals from one input only, so the lag of upb and dnb no longer matters. A NAND with hold_in_b (its input device no wider than today's load on up and dn) feeds an inverter and a pass gate, whose outputs drive one final inverter per switch. The true and complement paths then have the same stage count, and the up and down drivers are identical. The down switches were widened to 16 um in most variants so both final inverters see the same load. The hand deck used three pumps at 0.3, 0.6 and 0.9 V on 20 pF, code 64 at tt, upb and dnb 35 ps late, four pulses 4 ns apart and, for the dn-wider cases, three cycles with up at 50 ps.

| drivers | equal 70 ps | equal 100 ps | equal 500 ps | dn 100 ps wider, error | dn 300 ps wider, error |
|---|---|---|---|---|---|
| present single stage | +20.0, -18.1, -9.0% | +15.4, -17.0, -9.7% | +6.3, -0.8, +0.3% | -8.2, 35.2, 41.6% | -10.5, 9.5, 10.0% |
| A: NAND 1/2 um, inverter and pass gate 2/1 um, latch 0.5/0.3 um, final 6/3 um | +0.0, -0.0, -0.0% | -0.1, -0.1, -0.1% | -1.3, +4.1, +6.2% | 131, 105, 80% | 58, 50, 38% |
| B: as A, down switches 8 um, their final inverters 3/1.5 um | -0.2, -0.2, -0.1% | -146, -124, -111% | +5.6, +9.0, +9.2% | 144, 128, 112% | 47, 42, 33% |
| C: NAND 2/3 um, inverter and pass gate 3/1.5 um, no latch, final 8/4 um | -0.2, -0.2, -0.2% | -68.2, -4.3, +51.3% | -0.3, +6.4, +6.3% | 93, 57, 36% | 33, 22, 11% |
| D: as C with a 0.3/0.15 um latch | -0.2, -0.3, -0.2% | -67.3, -0.7, +43.3% | -0.1, +5.2, +5.5% | 101, 72, 50% | 36, 27, 16% |
| E: as C with inverter and pass gate 6/3 um, final 16/8 um | -0.0, -0.1, -0.1% | -0.1, -0.2, -0.2% | +2.2, +11.1, +10.4% | 35, -6.8, -33.6% | 42, 26, 14% |

None was kept. The small equal-pulse figures of the new drivers are not a match: the saved gate waveforms show that 70 ps pulses (and in A and E also 100 ps pulses) never reach the switch gates, so neither side pumps at all. The 50 ps up pulse of the dn-wider cases is lost the same way, which is why those errors are so large. The cause is the first stage. With no more than 5 um of gate on up and dn, the NAND drives a fanout near seven, and in E the gates cross about 140 ps after the rising input edge and 200 ps after the falling one, which also widens every pulse by some 60 ps, by different amounts for the two pairs.

We did not pursue a pump whose source always feeds vctrl while two equal sinks are steered by up and dn with NMOS switches only. It makes the two pairs identical, so the switching charge cancels by construction, but the idle current is then the difference between the source and one sink, and a 0.5% mismatch between them integrates over the whole 4 ns reference period into an offset of about 20 ps.

## Next steps

The aligned drivers need a tapered chain that passes a 50 ps pulse, which either loads up and dn more than the PFD allows or adds some 60 ps of delay. The cleaner place for the complementary signals is the PFD itself, which can form the true and complement of up and dn from one internal node with equal stage counts. Aligned inputs alone will not be enough, though. The balanced single stage of the previous round, driven with the four inputs switched together, still gave -43.0%, -10.0% and +32.7% for 100 ps pulses. With the gate at 0 V the up switch needs source_up at 0.65 V to carry Icp at vctrl 0.3 V, and the down switch needs source_down at 0.56 V at vctrl 0.9 V. For the current to pass from one switch of a pair to the other without taking the source or sink array out of saturation, we estimate that the PMOS gates must cross below about 0.4 V and the NMOS gates above about 0.8 V, and both pairs must cross at the same time after their input edge.

## Bench figures

pump_match now drives upb and dnb 35 ps after up and dn in every pulse and adds four equal pulses of 70 ps at each voltage. The cell itself is unchanged, so the static figures are those of the previous round. The whole bench took 9.8, 11.1 and 9.3 minutes of wall time at tt, ss and ff, with other simulations sharing the machine.

| figure | tt | ss | ff | aim |
|---|---|---|---|---|
| pulse_mismatch_pct_max | 21.0 | 20.6 | 18.2 | 1 |
| equal 70 ps at 0.3, 0.6, 0.9 V (%) | +17.3, -21.0, -15.1 | +20.3, -13.6, -0.8 | +9.4, -18.2, -6.4 | 1 |
| equal 100 ps at 0.3, 0.6, 0.9 V (%) | +13.7, -16.3, -9.4 | +16.1, -20.6, -16.2 | +10.5, -10.4, +1.3 | 1 |
| equal 500 ps at 0.3, 0.6, 0.9 V (%) | +5.6, -0.5, +0.6 | +6.0, -1.5, -0.8 | +3.9, -0.5, +0.9 | 1 |
| wide_dn_error_pct | 31.5 | 49.3 | 18.4 | 10 |
| mismatch_pct_max | 0.68 | 0.98 | 0.46 | 1 |
| dummy 1 ns after 2 ns of up, of dn (mV) | 73.4, 34.5 | 99.1, 65.1 | 37.8, 2.4 | 20 |
| mismatch right after them (%) | 9.8, 4.6 | 7.3, 4.0 | 11.5, 3.5 | 1 |
