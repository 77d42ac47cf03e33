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

The benches are those of ``make crossings``. They were run once with ``make crossings`` on the netlists
of commit 309c3a9 (schematic, ngspice, one run at a time on a machine shared with other runs). The edge
gate changed after that run, so ``gate_latency`` was run again at each crossing on the netlists of this
release. The select's skip latch also changed after that run, and ``select_window`` was not run again at
the crossings. The closed loop, the model and the mismatch run were not run at the crossings.

Results
-------

Every row not listed below is met at every crossing. A dash means met.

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
   * - mux_degeneration (band 0, 0.3 V)
     - at least 0.2 V
     - 0.158 V
     - \-
     - 0.174 V
     - \-
   * - select_window rows
     - see ``signoff/sulma.toml``
     - \-
     - \-
     - \-
     - no figure, run stopped after 30 minutes
   * - pfd_swing
     - at least 0.9 of vdd
     - \-
     - 0.881
     - \-
     - \-
   * - pump_match
     - at most 1%
     - no figure, no operating point
     - \-
     - 1.08%
     - \-
   * - pump_pulses, pump_wide_dn, pump_dummy_after_up and _dn
     - as at the corners
     - no figure
     - missed, as at the corners
     - missed, as at the corners
     - missed, as at the corners
   * - pump_code_settle
     - at most 20 ns
     - no figure
     - 21.1 ns
     - 23.1 ns
     - \-

The edge gates differ by at most 0.63 ps (ss_cold) on the first run, and by 0.37, 0.10, 0.26 and
0.15 ps at ss_cold, ff_hot_low, ss_fast_passives and ff_slow_passives on this release's netlists. The ``v2i_gain`` bench, which has
no row, gives no operating point at ss_cold and ff_hot_low, the two crossings with 1.14 V and an extreme
temperature. The ``stage_delay`` bench shows 0.071 V (ss_cold) to 0.096 V (ff_slow_passives) across
a stage tail's emitter resistor in band 0 at 0.3 V, which is the ``stage_degeneration`` item at every
corner too.

What the crossings found
------------------------

The mux tail's degeneration in band 0 at 0.3 V is short at both slow crossings, as it is at ss. It is
the same item as the ss row in ``signoff/pending``.

At ss_cold neither ``pump_match`` nor ``v2i_gain`` reaches an operating point, and ``v2i_gain`` fails
the same way at ff_hot_low. In every one of these runs ngspice stops in the bias cell's Q1, the device
where the loop bench at ff stops too (doc/notes/bias-cold-time-step.md). The fix tried for it was
withdrawn, so these crossings stay open in ``signoff/pending`` under ``crossing_bias_q1``.

At ff_hot_low the PFD's outputs reach 0.881 of vdd, short of 0.9. We have not looked for the cause yet.
This is listed as ``crossing_pfd_swing``.

The pump misses more of its rows at the crossings than at the corners. Its up and down currents differ
by 1.08% at ss_fast_passives (0.98% at ss), and its code settles in 21 to 23 ns at the hot crossings.
These are listed as ``crossing_pump``.

The bias cell's largest collector-emitter voltage is 1.612 V at ff_slow_passives, against 1.6 V. With
the wcs resistors its unit current is 85 uA, against 126 uA at ff, so the series collector resistors
(doc/notes/bias-cold-floating-nodes.md) drop less at the high vcc. This is listed as
``crossing_bias_vce``.

``select_window`` at ff_slow_passives had not finished after 30 minutes, with six other runs on the
machine. It was not run again, and its rows stay open as ``crossing_select``.
