# v2i: band 7's top at ss sat on the band-top count's last step

## What failed

The band DAC of equal units left band 7's top at ss (1.14 V, 2.375 V, 125 C, wcs passives and HBT) 0.3% above 4.0 GHz at the preset DAC's top code. The calibration counts band 7 at preset 31 over BAND_WINDOW (32 control cycles), which holds 128 counts at exactly 16 fref, and only a count above 128 reads fast. At 250 MHz the ring must therefore run above 4.031 GHz at code 31, or the sequencer raises cal_fail and never locks.

The new bench `band_top` (the whole core on transistors, line closed, reference gated off, mask set, pump held on the preset DAC at code 31, band 7, the serializer's input stage on the outputs) read 4.0136 GHz at ss on the band DAC of equal units, against the row band_top_dac's 4.0313 GHz (`signoff sim ... band_top --corner ss`, schematic). vctrl sat at 0.8814 V, the preset DAC's level (preset_dac: 0.881 V).

The model's ring table passed the same point. At ss it read 4.084 GHz in band 7 at 0.9 V, and 4.062 GHz at 0.8813 V between its 0.8 and 0.9 V points, 1.2% above the whole core, so the logic bench calibrated at 250 MHz and locked in band 7 at preset 29.

## Cause

The circuit: the equal-unit band weights no longer grow with temperature, so band 7 lost its margin at ss. Every band's tail current comes from the band sum through M59 (band_sum's diode) and M60 (the vtn reference, three times M59's width); the top of the range rests on that ratio alone.

The model: its table came from `benches/loop_band.sp`, the line with a standard tap load on each tap, walked band by band in 6 ns segments. Two errors added up, both measured at ss against the tuning bench's operating points (line alone, 2.5 ps steps):

- The first point after a band change read fast: +0.68% for band 7 at 0.9 V, and +1.2 to +1.6% for bands 2, 4 and 6 at 0.3 V. The v2i's replica follows a band change with a tail that outlasts the one segment run ahead of that point. With five segments ahead band 7 at 0.9 V read +0.18% and band 4 at 0.3 V +0.39% (a hand run of the same segments).
- The standard tap load is lighter than the blocks on the taps. With the tuning bench's deck at ss, band 7 at 0.9 V, replacing one tap load at a time by the block itself slowed the ring by 0.19% (the select on t2), 0.08% (the ring's edge gate on t3), 0.07% (the output buffer into the serializer's input stage on t1) and 0.04% (the two dividers on t0).

## Fix

- v2i M59 (band_sum's diode) 5 um to 4.85 um, so M60's ratio rises from 3 to 3.09 and every band's tail current by about 3%. band_top at ss: 4.0935 GHz at vctrl 0.8814 V (`signoff sim ... band_top --corner ss` on the final cells).
- The model's table comes from `benches/model_ring.sp`: the line with the core's own blocks on its taps and its reference input (the select, both edge gates, both dividers, the output buffer and the serializer's input stage), and six segments run ahead of the first point of each band. Its operating point stopped at the first time point in the bias cell with the default solver at tt and with KLU at ff on the final cells, so a run whose operating point fails is made once more with KLU. At the preset DAC's top code the new table reads band 7 at 4.109 GHz at ss and 5.693 GHz at tt, 0.38% and 0.10% above `band_top` (4.093 and 5.687 GHz); the rest of the difference is not separated (`ring_table_whole_core` in `signoff/pending`). The deck takes about 17 to 24 minutes of ngspice CPU a corner against 2.6 for the line with tap loads (make params on a loaded machine), so the model bench's limits are 100 minutes for the table and 150 for the bench.
- The logic bench has the case calibration_250: band 7 at the top preset must run above 4.0313 GHz in the loaded table, and the calibration at 250 MHz must end without cal_fail within 10 us. On the parameters measured with the new deck from the cells before the fix, the table gave 4.0274 GHz at ss and the case failed; the calibration itself ended in band 7 at preset 30, its band-top count reading fast at 4.0274 GHz, within one count of the boundary, where the window's phase decides.

## Attempts

1. M60 5 um to 5.15 um (ratio 3.09 from the other side): band 7 at preset 31 on the whole core at ss 4.1124 GHz (hand deck from `benches/loop.sp`, vctrl 0.890 V after a 600 ns operating point), but the tuning bench's operating point failed at some crossings with KLU, the solver it used then. Not kept.
2. M59 5 um to 4.85 um: kept (figures above and below).

A whole-core table (the model's segments on `spice/mdll_core.sp` with vctrl forced) ran 25.7 minutes at ss and over ngspice's 30-minute limit at tt and ff (hand runs on a loaded machine), and the whole core's operating point also failed at most of the 125 C crossings; the table deck keeps only the blocks that load the line.

## What the bench showed on the way

- The whole core's operating point (600 ns of transient operating point) leaves the preset DAC 8 mV above its level at ss (0.8897 V against 0.8814 V after 1.5 us), which read the ring 10 MHz fast; `band_top` runs 1.5 us and takes the ring only when vctrl moves less than 0.1 mV over its window.
- With the reference gated on and the mask set, the reference's edges slowed the masked ring by 1.2% at ss (3.977 against 4.024 GHz). The calibration gates the reference off (reference_enable is low in every counting state), and so do `band_top` and the table deck.
