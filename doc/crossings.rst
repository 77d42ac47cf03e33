Corner crossings
================

The sign-off corners move process, supplies, temperature and passives together: ss is slow, hot and low,
ff is fast, cold and high. Some blocks are worst where these part ways, so each block's shortest bench
was also run at four crossings (``sweeps/crossings.toml``):

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - vdd, vcc
     - temperature
     - resistors, capacitors, HBT
   * - ss_cold
     - ss
     - 1.14 V, 2.375 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.14 V, 2.375 V
     - 125 C
     - bcs
   * - ss_fast_passives
     - ss
     - 1.14 V, 2.375 V
     - 125 C
     - bcs resistors and capacitors, wcs HBT
   * - ff_slow_passives
     - ff
     - 1.26 V, 2.625 V
     - -40 C
     - wcs resistors and capacitors, bcs HBT

The benches are those of ``make crossings``, run with ``signoff sim sweeps/crossings.toml`` on the
netlists of commit cb10586 (schematic, ngspice, six runs at a time on 8 cores). ``make crossings`` also
runs the tuning bench at tt, ss and ff crossed with both temperature ends (-40 and 125 C) and both supply
ends (1.14 V with 2.375 V, 1.26 V with 2.625 V), with ``signoff sim signoff/sulma.toml tuning --at``,
leaving out four of those twelve that are ss_cold, ff_hot_low and the ss and ff corners, and the band_top
bench at the same crossings but the two sign-off corners. For this release
the twelve were run with those commands, ss_cold and ff_hot_low among them, and the tuning bench ran at
ss_fast_passives and ff_slow_passives through ``sweeps/crossings.toml``. The v2i_settle bench,
the closed loop, the model and the mismatch run are not in the sweep and were not run at the crossings.

Results
-------

Every row not listed below was met at every crossing where the bench ran to its end. A dash means met.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - bias_vce
     - at most 1.6 V
     - \-
     - \-
     - \-
     - 1.612 V
   * - mux_degeneration_cold (its -40 C applied to the crossing)
     - at least 0.2 V
     - \-
     - \-
     - 0.184 V
     - \-
   * - select_window rows
     - see ``signoff/sulma.toml``
     - 13 rows missed
     - 3 rows missed
     - \-
     - no figure, ngspice stopped at the first time point
   * - pump_match
     - at most 1%
     - 1.40%
     - \-
     - 1.08%
     - \-
   * - pump_pulses, pump_wide_dn, pump_dummy_after_up and _dn
     - as at the corners
     - missed, as at the corners
     - missed, as at the corners
     - missed, as at the corners
     - missed, as at the corners
   * - pump_code_settle
     - at most 20 ns
     - 41.5 ns
     - 21.1 ns
     - 23.1 ns
     - \-
   * - band_order (v2i_gain)
     - at least 5%
     - no figure, no operating point
     - no figure, no operating point
     - \-
     - \-

The tuning bench's rows (range_low, range_high, band_overlap) were met in all fourteen runs:

.. list-table::
   :header-rows: 1

   * - devices, temperature, vdd and vcc
     - band 0 at 0.3 V
     - band 7 at 0.9 V
     - smallest overlap
   * - tt, -40 C, 1.14 V, 2.375 V
     - 1.958 GHz
     - 5.994 GHz
     - 10.67%
   * - tt, -40 C, 1.26 V, 2.625 V
     - 2.136 GHz
     - 6.271 GHz
     - 8.99%
   * - tt, 125 C, 1.14 V, 2.375 V
     - 1.718 GHz
     - 5.091 GHz
     - 8.78%
   * - tt, 125 C, 1.26 V, 2.625 V
     - 1.951 GHz
     - 5.360 GHz
     - 7.50%
   * - ss, -40 C, 1.14 V, 2.375 V (ss_cold)
     - 1.528 GHz
     - 4.883 GHz
     - 13.31%
   * - ss, -40 C, 1.26 V, 2.625 V
     - 1.684 GHz
     - 5.117 GHz
     - 11.12%
   * - ss, 125 C, 1.26 V, 2.625 V
     - 1.549 GHz
     - 4.362 GHz
     - 8.96%
   * - ff, -40 C, 1.14 V, 2.375 V
     - 2.552 GHz
     - 7.525 GHz
     - 8.01%
   * - ff, 125 C, 1.14 V, 2.375 V (ff_hot_low)
     - 2.216 GHz
     - 6.346 GHz
     - 6.77%
   * - ff, 125 C, 1.26 V, 2.625 V
     - 2.505 GHz
     - 6.688 GHz
     - 5.78%
   * - ss_fast_passives
     - 1.781 GHz
     - 5.275 GHz
     - 9.28%
   * - ff_slow_passives
     - 1.994 GHz
     - 6.061 GHz
     - 9.56%

The other two of the twelve are the ss and ff corners themselves (10.59% and 6.70%).

The tuning figures above, at ss_fast_passives and ff_slow_passives, and the band_top figures below come from
``signoff sim`` runs on the cells with v2i's M59 at 4.85 um (doc/notes/v2i-band-7-top-at-ss.md).

The bench ``band_top`` (the whole core, band 7, the preset DAC at code 31, vctrl on the DAC after a 1.5 us
operating point) must read the ring above 4.031 GHz, one count of the calibration's band-top window above
4.0 GHz. Where its operating point ran:

.. list-table::
   :header-rows: 1

   * - devices, temperature, vdd and vcc
     - ring
   * - ss, 125 C, 1.14 V, 2.375 V (the ss corner)
     - 4.094 GHz
   * - ss, -40 C, 1.14 V, 2.375 V (ss_cold)
     - 4.850 GHz
   * - ss, -40 C, 1.26 V, 2.625 V
     - 5.086 GHz
   * - tt, 25 C, 1.2 V, 2.5 V (the tt corner)
     - 5.687 GHz
   * - tt, -40 C, 1.14 V, 2.375 V
     - 5.951 GHz
   * - tt, -40 C, 1.26 V, 2.625 V
     - 6.224 GHz
   * - ff, -40 C, 1.14 V, 2.375 V
     - 7.463 GHz (the default solver; KLU's operating point failed)
   * - ff, -40 C, 1.26 V, 2.625 V (the ff corner)
     - 7.778 GHz

At tt and ff with 125 C at both supply ends, and at ss with 125 C and the high supplies, the whole core's
operating point stopped at its first time point in the bias cell with KLU and with the default solver, with
5, 10 and 20 ns supply ramps, and with gear integration (hand runs of the generated decks); these five have
no band_top figure. The tuning bench bounds them: band 7 at 0.3 V, below any preset code, runs at 4.103 and
4.404 GHz (tt) and 5.242 and 5.609 GHz (ff), and at ss with 125 C and the high supplies the straight line
between band 7's 0.3 and 0.9 V figures gives 4.346 GHz at the preset DAC's code 31 (0.889 V, preset_dac at
that crossing). The ring frequency rises with vctrl and lies above that chord, and the blocks on the taps
slow the line by about 0.4% against the tuning bench's standard tap loads, so each stays above 4.031 GHz.

The edge gates differ by 0.64, 0.15, 0.41 and 0.25 ps at ss_cold, ff_hot_low, ss_fast_passives and
ff_slow_passives. The ``stage_delay`` bench shows 0.065 V (ss_cold) to 0.094 V (ff_slow_passives) across
a stage tail's emitter resistor in band 0 at 0.3 V, which is the ``stage_degeneration`` item at every
corner too.

What the crossings found
------------------------

The bands overlapped by only 2.14% and 1.23% with ff devices at 125 C in the band DAC of eight widths,
whose ratios moved with temperature. With the DAC of equal units every crossing holds at least 5.76%
(doc/notes/v2i-band-steps-hot.md), and the sign-off holds the two hot ff cases as rows.

The mux tail's emitter drop, held at 0.2 V at ss and at ss with -40 C, is 0.184 V with ss devices, fast
passives and slow HBT at -40 C. It is listed as ``crossing_mux_degeneration``.

The select misses 13 of its rows at ss_cold: at 4 GHz sel falls 248 ps after the later gate's edge and
123 ps after the ring's fall, the parked select does not stretch and its backstop comes after 338 ps
instead of 1483 to 2500 ps, no missed window is raised in a park, and the late reference is not
injected. At ff_hot_low sel falls 36.9 ps after a late reference at 3 GHz, against at least 41.7 ps, and
the late reference is not injected. At ff_slow_passives ngspice stops at the first time point in the
bias cell's Q1. The causes have not been looked for. These are listed as ``crossing_select``.

``v2i_gain`` reaches no operating point at ss_cold and ff_hot_low, the two crossings with 1.14 V and an
extreme temperature, and ``select_window`` none at ff_slow_passives. Each of these runs stops in the bias
cell's Q1, the device where the loop bench at ff stopped too (doc/notes/bias-cold-time-step.md). The fix
tried for it was withdrawn, so these crossings stay open in ``signoff/pending`` under
``crossing_bias_q1``. ``pump_match``, which reached no operating point at ss_cold in an earlier run, now
runs there.

The pump misses more of its rows at the crossings than at the corners. Its up and down currents differ
by 1.40% at ss_cold and 1.08% at ss_fast_passives, and its code settles in 21 to 41 ns at ss_cold and
the hot crossings. These are listed as ``crossing_pump``.

The bias cell's largest collector-emitter voltage is 1.612 V at ff_slow_passives, against 1.6 V. With
the wcs resistors its unit current is 85 uA, against 126 uA at ff, so the series collector resistors
(doc/notes/bias-cold-floating-nodes.md) drop less at the high vcc. This is listed as
``crossing_bias_vce``.
