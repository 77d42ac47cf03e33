Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan and worked concrete cases through it. A second reading of the
plan and the specification added six cases (R1 to R6 below). Every finding changed the
plan or the circuits, and each one is tied to the bench or run that covers it. Where that
bench is not built yet, the key of its entry in ``signoff/pending`` is given instead.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A resistor-loaded CML stage barely tunes with its tail current: 16.5% more current
       moves the delay by under 1%, so the loop gain is far too low.
     - serious
     - The stage loads are PMOS devices in triode whose gate a replica loop in ``v2i``
       sets to hold the swing at 300 mV, so the delay follows the tail current.
     - ``tuning`` bench at every corner (rows range_low, range_high, band_overlap),
       which also prints df/dvctrl of each band; ``stage_delay`` bench
   * - 2
     - One full-rate flop gives a select window a whole period wide. Its fall lands with the
       ring low and the reference high, so every sixteenth cycle is cut short.
     - serious
     - Two flops on opposite clock phases form a half-period window (Q1 and not Q2).
     - ``select_window`` bench (window width and clock-to-window delay); the window's margin
       to each data edge at every corner comes with the modes bench (pending ``modes``)
   * - 3
     - Gating data with the window gives pulses of 31 to 94 ps at ss, narrower than the
       CML-to-CMOS converter passes, so one runt gives a full-width pump pulse.
     - serious
     - Each edge gate is a CML latch set by its data edge and cleared half a reference
       period later, so the converters carry pulses of about 2 ns.
     - ``cml2cmos_pulse`` bench at ss; ``loop`` bench at ss
   * - 4
     - 5% pump mismatch with a 150 ps reset gives 7.5 ps of systematic offset and a spur
       near -29 dBc.
     - serious
     - Up and down match within 1% over vctrl 0.3 to 0.9 V at ss, and the reset lasts
       100 ps at most.
     - ``pump_match`` bench; ``pfd_charge`` rows for the charge at zero offset (entries 26, 27
       and 35); the ``mux_mismatch`` bench over the row's 30 samples in sign-off
   * - 5
     - Linear band steps leave adjacent bands overlapping by under 5%, and a binary DAC
       under 1% at the bottom.
     - serious
     - Bands span at least 18% and step geometrically by about 8.5% through a decoded DAC.
     - ``tuning`` bench, row band_overlap at every corner
   * - 6
     - The TSPC's CMOS output can't steer a CML pair whose emitters sit near 1.6 V.
     - moderate
     - ``cmos2cml`` cells carry the terminal count and the logic's select controls.
     - ``select_window`` bench at ss with ``cmos2cml`` in its path
   * - 7
     - A tail node at 1.55 to 1.75 V exceeds an lv MOS's rating and an undegenerated HBT's.
     - moderate
     - Tails are HBTs with at least 0.2 V across the emitter resistor.
     - ``stage_delay`` bench prints the tail device's voltages at every corner
   * - 8
     - After a missing reference edge the pump moves the ring 73 ps late, so the next
       injection cuts the low time to 25%.
     - serious
     - A window that closes without the reference gate set masks the next injections and
       holds the pump. Re-phasing stretches and never cuts, bounded by a timer.
     - modes bench cases and the min_pulse row (pending ``modes``)
   * - 9
     - Jitter-transfer peaking exceeds 0.5 dB at the planned K, and the spread of Icp,
       K_dl and C puts K far outside 0.126 to 0.145.
     - serious
     - K is calibrated at start-up through the pump's current code (now four bits).
     - model rows bandwidth_low, bandwidth_high and peaking (pending ``model``); logic
       bench case where K can't be reached (pending ``logic``)
   * - 10
     - The control clock stops with the reference, so lock stays set and mode writes are
       lost.
     - serious
     - Mode machine and status on cfg_clk, asynchronous clear of lock on loss of reference.
     - logic bench cases and reset test (pending ``logic``)
   * - 11
     - A ring exactly on frequency with the reference high at every window counts right and
       declares lock without a single injection.
     - serious
     - Calibration by counting with injection off, and lock only with every injection taken.
     - model cases 4% and 6% from a band centre, logic false-lock case (pending ``model``,
       ``logic``)
   * - 12
     - The binary band search never counts band 0.
     - serious
     - Each search counts its own result, and cal_fail follows from the end counts.
     - logic bench cases below band 0 and above band 7 (pending ``logic``)
   * - 13
     - Holdover entered through a stuck-low reference is up to 2% off frequency.
     - moderate
     - The pump is held from the first window without a reference edge.
     - model figure of the held error (pending ``model``)
   * - 14
     - The power budget missed two blocks.
     - moderate
     - Re-budgeted at 50 mW with every block.
     - ``loop`` bench, row power at tt and 4 GHz

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Locked in mode 1, the reference stops low. The missed window re-phases with the line
       open, so the ring and the f/16 clock stop and the output is dead until the cfg_clk
       timer expires. min_pulse passes on a stopped clock.
     - serious
     - After a miss, mask injection but keep the line closed and the ring running. Re-phase
       only when reference edges are seen again. The modes bench fails a stopped output.
     - pending ``modes`` and ``logic``
   * - R2
     - In holdover the floating 2 pF capacitor droops. After 8 us at 10 nA the ring is 1.1%
       slow, so the return injects a runt low time of 0.32 T.
     - serious
     - Drive the capacitor from the preset DAC during holdover and repeat the preset search
       before re-phasing on return.
     - pending ``modes``, ``logic`` and ``preset_dac``; the pump's held leakage is printed
       by ``pump_match``
   * - R3
     - One count of f/16 over 68 cycles is 9% of K, and a 3-bit pump code steps about
       +-5%, so K lands near 0.15 or 0.12.
     - serious
     - Count f/4 over 128 control cycles before and after pumping, and give the pump a
       4-bit current code.
     - the pump has its fourth code bit (``pump_match`` prints the step); the counting is
       pending ``logic``
   * - R4
     - With no reference after reset, the timer closes the line in holdover with no band,
       preset or K, and the return never calibrates.
     - serious
     - The timer closes the line only after a completed calibration; otherwise the line
       stays open, ref_lost is reported and calibration starts when the reference arrives.
     - pending ``logic``
   * - R5
     - With a 4-bit preset DAC over an 18% band, one DAC step plus one count reaches 1.9%,
       beyond the 1.56% pull-in range.
     - serious
     - A 5-bit preset DAC, and a band span capped so one step plus one count stays below
       1.4% at every corner.
     - pending ``preset_dac`` and ``logic``
   * - R6
     - A band frozen at start-up has about 4% left for drift over temperature and supply,
       and a band picked at the edge has none.
     - serious
     - Budget the drift at a fixed band code, widen bands to hold it, pick the most central
       band, and add a tuning case that keeps the code found at the other temperature
       extreme.
     - pending ``band_drift``; the loop bench already picks the most central band

Findings on the first transistor loop
-------------------------------------

The first closed loop was reviewed at its landing. The loop was rerun at tt at both reference
ends with the window, select, gate, pump and converter nodes saved, the block testbenches were
run at tt, ss and ff, and the changed plan was read again. Entries 15 to 24 are those cases. The
figures in their fixes come from the schematic, from the block benches named beside them as run with
``signoff sim`` while the fixes were made, and from the sign-off run of this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - After the loop deck's 80 ns transient operating point the v2i replica still slews: at
       tt the free period shortens by about 1.7 ps a reference cycle, and at ss vrep sits at
       0.23 V against 2.12 V, so the ring runs near 0.36 GHz.
     - serious
     - The bias cell's start-up stays on until its core carries its current, and the v2i's
       replica amplifier is faster (80 uA tail, 0.15 pF on vld, lighter vtn path). Every run of
       the loop bench settles for 120 ns and fails unless the replica is within 5 mV of its
       reference up to the restart. The sequencer holds the line open for 50 control cycles
       (400 ns at 125 MHz) before its first count.
     - ``v2i_settle`` rows at every corner (the step row misses at ss, see
       ``signoff/pending``); ``loop`` bench's settle check; ``logic`` bench start-up cases
   * - 16
     - At tt and 250 MHz the pump adds net up charge while dn is the wider pulse, because
       its down-current replica starts unsettled and the dummy node climbs to 1.13 V.
     - serious
     - The down-current replica amplifier has a 20 uA tail and no filter capacitor on
       sink_bias, and the dummy buffer is a two-stage amplifier with a code-scaled feed and an
       NMOS output sink, so the dummy node follows vctrl from 0.3 to 0.9 V and through hold.
       Equal pulses shaped as the PFD makes them still leave up to 21% of one pulse's charge,
       and the dummy node recovers slowly after 2 ns one-sided pulses.
     - ``pump_match`` rows pump_pulses, pump_wide_dn, pump_dummy_after_up,
       pump_dummy_after_dn and pump_code_settle (pending, with figures); row lock_typical
   * - 17
     - Loop gain near lock is 3 to 7 times the target: code 6 and a PFD gain of about 2.5
       near zero offset, and even code 0 is too high at ff.
     - serious
     - The pump has a 7-bit code (two octave bits over a 5-bit mantissa) from about 39 to
       521 uA at tt in steps of at most 3.5%, and the loop bench picks the code for a loop
       gain of 0.135. The PFD drives the pump from output nodes with stacks of their own beside its loop
       nodes, so up and dn reach 0.9 of vdd at zero offset within a reset of at most 96 ps.
     - ``pump_match`` rows on the code range and step; ``pfd_reset`` rows pfd_gain, pfd_swing
       and pfd_reset at every corner; the ``model`` bench's bandwidth and peaking rows, which
       met at tt, with peaking at ss and the lowest bandwidth at ff open (entry 21)
   * - 18
     - In lock at tt and 187.5 MHz the natural edge leads the reference by 5.2 ps at the mux
       inputs, because only the ring gate is windowed.
     - serious
     - Both gates are armed by the select's window, from its rise until it falls before the
       clear. The two gates' latencies on that signal differ by 0.18 ps at tt, 0.78 ps at ss
       and 0.04 ps at ff, once the set stage's keep-alive current was doubled for 125 C
       (doc/notes/edge_gate-input-history.md). The ``mux_mismatch`` bench finds the rest of the systematic offset in the PFD and
       pump's tail of charge after each comparison (+17.4 ps without mismatch at 0.3 V, tt).
     - ``gate_latency`` row gate_difference and its fault; ``loop`` bench figure
       ``mux_offset_ps``; ``mux_mismatch`` bench over the row's 30 samples in sign-off, pending
       with its figures
   * - 19
     - The window opens 23 ps ahead of the natural edge at ss and 4 GHz, against one delay.
     - serious
     - The window's flop is clocked by t2 rising, five delays ahead of the natural edge, which
       leaves 54 ps at ss and 4 GHz.
     - ``select_window`` rows window_lead and window_after_ring_fall at 3 and 4 GHz, every
       corner
   * - 20
     - A windowed reference gate cannot see a reference 50 ps late, so a start that late
       masks and re-phases for ever.
     - serious
     - The select falls through the reference gate's output about one delay after it sets, and
       a backstop flop closes it 160 to 310 ps after the natural edge. Only a backstop with the
       reference gate not set raises ``missed``.
     - ``select_window`` rows late_ref_injected, select_after_late_ref, backstop and
       no_ref_missed; row lock_start at every corner
   * - 21
     - A count cannot see the PFD's small-offset gain, and tt and ss differ by more than the
       loop-gain window allows.
     - serious
     - The PFD's voltage gain is 0.96 to 0.98 from 5 to 50 ps of offset, but the charge that the
       pump delivers is not. Near lock the PFD and pump give about 2.1 (tt), 2.4 (ss) and 1.8
       (ff) times Icp times the offset, falling to about 1.65 at 50 ps, because the dummy-side
       switches never turn fully off for pulses under about 120 ps. Not fixed: ten driver and
       PFD variants are recorded in doc/notes/charge_pump-near-lock-gain.md. The count
       calibrates Icp K_dl / C alone, so the logic takes the charge gain as 2.06, its value at
       tt, and aims the count at 0.142. K at lock is then 0.133 to 0.138 at tt, 0.153 to 0.167
       at ss and 0.110 to 0.116 at ff.
     - ``pfd_reset`` rows; row pfd_charge_gain of the ``model`` bench (pending); the
       ``pfd_charge`` bench outside CI (``make charge``)
   * - 22
     - Locked in mode 1 with the reference stopping, the re-phase waits for an edge that never
       comes and the output stops.
     - serious
     - A missed window sets a flop in the logic at once, which masks injection, holds the pump
       and drives the capacitor from the preset DAC; re-phase waits until the ring domain sees
       reference edges again. The select raises ``missed``. The 5-bit preset DAC is a cell of
       its own; it is not wired into the core yet. The ``modes`` bench runs the whole core
       through these cases on transistors and finds the output shortened to 19% of a period
       after a re-phase at tt (doc/notes/modes-rephase-first-lap.md).
     - ``logic`` bench cases (missing edge, stuck low and high, returning); ``preset_dac`` rows;
       ``modes`` bench and its row min_pulse (pending); pending ``preset_dac``
   * - 23
     - Power is 63.9 mW at tt and 4 GHz.
     - serious
     - The stage load caps are 107 fF (were 180 fF) at lower tail current, with the bands
       re-centred, and the gate clear, mask and open go through a slow static converter. The
       edge gates' data followers run at one unit and their master and clear tails one unit
       lower, at the same latency. The power bench gives 58.2 mW at tt and 4 GHz, and the loop
       bench 58.5 mW at 250 MHz. The select (10.6 mW) and the edge gates (8.0 mW) are still
       over their budgets.
     - ``power`` bench rows power_blocks and power_ring; row power of the loop bench
   * - 24
     - The mux tail has 0.13 to 0.19 V across its emitter resistor at ss and -40 C, under
       the 0.2 V rule.
     - moderate
     - The mux tail's base comes from a local diode fed by a quarter-current copy of the v2i's
       reference, over an emitter resistor 2.4 times a stage's. The select pair's bases sit on a
       divider about 0.3 Vbe above the follower emitters, which gives the tail its headroom. In
       band 2 and in every band that can lock 3.0 to 4.0 GHz the tail keeps at least 0.214 V at
       ss and -40 C, and its current follows a stage's within 8%
       (doc/notes/inj_mux-degeneration-bands.md).
     - ``mux_delay`` rows mux_degeneration, mux_degeneration_cold, mux_tail_headroom (also
       cold) and mux_tail_tracking_low and _high

Findings on the logic, model and corners
----------------------------------------

The landing of the logic, the model and the corners was reviewed against its own runs: a clean-clone CI
run, the PFD and pump's charge bench with a longer reset, the logic bench on the parameter files that the
model bench measures, mutants of the logic, and a read of the select, the gates, the mux, the line and the
modes bench. Entries 25 to 39 are those cases, entry 40 was found at a crossing of the corners, and entry 41 by comparing the logic's outputs with the core's ports. The figures in the fixes come from the schematic, from
``signoff sim`` runs of the benches named beside them and from the sign-off run of this release. Entries
whose fix is not built yet name their key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - The phase-step row holds the transistor response against (1 - K)^n, the response to a step of
       the feedback path's time error, not to a reference step.
     - serious
     - ``sulma/model_analysis.py`` holds one time-step model of the loop with the injection's carry c,
       e(n+1) = (1 + c - K) e(n) - c e(n-1). The step responses, the jitter transfer (its z-transform),
       the bandwidth and the peaking all come from it, and the tests hold the transfer against a direct
       run of the same model. The loop bench now takes a 20 ps step of the reference's period, which
       returns as (1 - K)^n with no carry (doc/notes/model-step-and-fitted-gain.md).
     - ``loop`` row model_agreement at 250 MHz (pending); tests/test_model_analysis.py
   * - 26
     - A reset of 51 to 96 ps gives pulses that peak near 1.1 V, so the dummy switches stay partly on
       and the PFD and pump deliver 1.75 to 2.40 times Icp times the offset near lock.
     - serious
     - The reset loop has a delay of two inverters (326 ps at tt, 449 ps at ss, 238 ps at ff). A
       183 ps and a 207 ps reset gave 1.07 to 1.29 and 1.04 to 1.17 at tt and code 73, so the reset
       is the shortest tried that meets the gain there. The model bench's PFD and pump deck gives
       1.046, 1.030 and 1.050 near lock, and the logic's count takes the gain as 1.03
       (doc/notes/pfd-reset-for-pump.md, doc/notes/loop-pfd-pump-pair.md). At the lowest code the
       calibration picks (32) a late and an early ring still give different gains, from the dummy
       buffer's slow recovery.
     - ``pfd_charge`` rows pfd_charge_low and pfd_charge_high at codes 32 and 84 (pending); row
       pfd_charge_gain of the ``model`` bench (pending at ff, 1.0504); ``model`` rows
       bandwidth_low and peaking, met at every corner
   * - 27
     - The up switch turns off about 100 ps after the down switch and leaves 2.5 fC a comparison;
       up is 5.3 to 5.7 ps wider than dn from unequal PFD halves.
     - serious
     - Both PFD halves are identical. Each switch pair of the pump is driven from one PFD output
       through an inverter and a pass gate of equal delay, so the up and down switches turn off
       within about 16 ps of each other at tt. The mean injection offset over ten samples at tt moved
       from +11.2 to -2.8 ps, with the bench also moved to the band and code that the count now
       picks (doc/notes/charge_pump-one-edge-drivers.md,
       doc/notes/mux_mismatch-spread-by-block.md). The net charge at zero offset still follows vctrl
       through the switches' source nodes.
     - ``pfd_charge`` row pfd_zero_charge (pending); ``pfd_reset`` rows pfd_gain, pfd_swing and
       pfd_clear; ``mux_mismatch``
   * - 28 to 30
     - Restarting a still line cuts the next injection; the select returns to a ring node that is
       still low and open is not retimed; the injection carries part of each lap's error.
     - serious
     - The line stops only at power-down; a re-phase aligns the counter on the running ring and parks one
       injection (entries 36 to 38). The select falls once both gates have set, 46.5 to 58.1 ps after the
       later edge at 4 GHz over the corners, and open passes a master and slave latch clocked from t2, so
       sel rises while the ring input is low; QSO2's reference no longer moves with open
       (doc/notes/select-close-on-both-gates.md). The preset DAC is wired into the core, and the benches
       drive its code. The carry is not designed out: with the line's select at 60 ps it is -0.515 (tt),
       -0.378 (ss) and -0.641 (ff), and the first lap after a park slips up to 74.5 ps. Stages with a
       cross-coupled pair on a fixed 600 uA took the carry within 0.1 and the slips under 25 ps at every
       corner, but the resistors that let their operating point converge made vld settle in 9 to 20 ns,
       so they were taken out again before sign-off (doc/notes/line-hysteresis-stage.md).
     - ``line_lap`` rows injection_carry, injection_carry_points and park_slip_* (pending);
       ``select_window`` rows sel_after_later_gate, sel_within_ref and open_* (pending at ff,
       select_window_ff); ``modes`` row min_pulse (pending)
   * - 31
     - The logic bench runs on typed parameters, and with the measured ones it fails 6, 12 and 15
       checks at tt, ss and ff.
     - serious
     - ``make params`` writes model/params/tt.params, ss.params and ff.params from the model bench's
       block measurement, now with the preset DAC's levels and settling, the v2i's step settling and the
       line's carry. The logic bench runs every case on all three files, with the cal-fail stimuli taken
       from the loaded ring table. On the measured files the band search now checks at preset 4, and a
       preset wait precedes the re-phase. One case, the loop gain at ff and 187.5 MHz (0.1281), is a
       listed miss (doc/notes/logic-measured-parameters.md).
     - ``logic`` bench (54 cases); ``model`` row model_params_match; pending ``logic_gain_at_ff``
   * - 32
     - The logic bench cannot see a stopped output or an undriven capacitor, and has no case of
       start-up without a reference or of MODE 3 refused.
     - serious
     - An output gap counts up to the moment of the check. In holdover the bench checks that the
       line is closed, pre_en is high and vctrl is within 1 mV of the preset code's voltage, and a
       monitor fails any case with holdover high and pre_en low. Cases for start-up without a
       reference, MODE 3 refused and the runt assertion were added (18 cases, each run on the three
       corners' files). The gain after a calibration restarted by a lost reference, a listed miss on
       the typed file, meets its window on the measured files
       (doc/notes/logic-bench-blind-spots.md, doc/notes/logic-gain-after-lost-calibration.md).
     - ``logic`` bench; faults ``logic_open_in_holdover`` and ``logic_holdover_without_preset``
   * - 33
     - rephase_go is a decode of the state register used as an asynchronous clear; ring_lost's
       clear of the lock detector is released unsynchronised; holdover ORs three domains into one
       synchroniser.
     - moderate
     - rephase_go comes from a flop. ring_lost clears the lock detector through a reset synchroniser
       on the control clock. The sequencer's holdover and the missed-window hold cross to the host
       on synchronisers of their own, the host ends its holdover only on seeing the sequencer's, and
       MODE 0 clears it (doc/notes/logic-crossings.md).
     - ``logic`` bench; reset test
   * - 34
     - The offset bench took about 7 CPU-hours for its samples and ran outside CI; CI took 96 minutes
       on 8 cores.
     - serious
     - The ``mux_mismatch`` bench runs a rough pass at 0.6 V and one fine pair for each control
       voltage, in 47 s of CPU a sample at tt, and agrees with the slower bench within 0.6 ps
       (doc/notes/mux_mismatch-in-ci.md). It runs in sign-off over the row's 30 samples at tt. The
       loop bench's transistor run has ten comparisons and its settling run 36, and ``.ci/run``
       prints its wall time and the CPU time of its simulations. The block benches save only what
       they read and use KLU where it held their figures, and the band-bits fault runs a short bench.
       CI's clean-clone run of a307c1a took 31.1 minutes and 217.6 CPU-minutes, still over the aim of
       180 (doc/notes/ci-run-time.md, README, Run time of CI).
     - row injection_offset over 30 samples (pending); ``.ci/run``'s time lines; pending
       ``ci_time``
   * - 35
     - A longer reset multiplies the pump's share of the offset: 1% of match over a 250 ps reset is
       2.5 ps, and a skew between the switches' turn-off adds to it.
     - serious
     - The budget is the pump's net charge at zero offset within 0.5 ps of Icp at vctrl 0.3, 0.6 and
       0.9 V, in place of the 100 ps bound on the reset. It is not met: -19.7 ps (tt), -26.0 ps (ss)
       and -11.5 ps (ff) worst over codes 32 and 84. The pump's on-time grows from 1.7% to 8.2% of
       the reference period at tt and 250 MHz, which the noise budget must carry.
     - ``pfd_charge`` row pfd_zero_charge (pending)
   * - 36 to 38
     - The parked injection can cut when the reference lands in the window's lead, pumps its own park
       into vctrl, and stops the ring when the reference is lost during the park.
     - serious
     - While align is high, the counter samples the reference on the falling edge of its f/4 clock, through
       an RC delay, and restarts its count on the first sample that sees it high, so the next reference
       lands after the natural edge of the window's lap by the sampling boundary's lead (estimated 23 to
       83 ps over the corners and both ends) up to four periods more (doc/notes/tspc_div4-align.md). The
       logic then parks one window (park): sel stays high from the window until the reference gate has
       set, and a ramp in the select, which needs no ring clock, closes sel and raises missed 1.6 to
       2.2 ns after the window if no reference comes. Hold, the preset switch and the PFD's reset stay on
       through the parked lap and three laps after it, and windows missed from the alignment to the
       release are counted in STATUS, not acted on (rtl/README.md). The modes bench re-phases four times
       in each of its runs, at both reference ends, with the reference's phase moved between them, and
       once with the reference stopping after the alignment.
     - ``align`` rows align_lead and align_lead_latest (pending: the deck lost its core ports at the
       merge); ``select_window`` park_* rows;
       ``logic`` cases alignment_boundary_*, park_backstop, park_reference_high, rephase_miss_counted;
       ``modes`` row min_pulse; pending ``parked_backstop``
   * - 39
     - A reference phase step cannot see K.
     - serious
     - The loop bench's step is a 20 ps step of the reference's period. A least-squares fit of K, the
       carry and the lock point over the comparisons in lock and after the step gives the loop gain of
       the transistor run, which the row holds within 5% of the model's K at the same codes
       (doc/notes/model-step-and-fitted-gain.md).
     - ``loop`` row loop_gain_fit at 250 MHz (pending at ff, where the bench gives no figure)
   * - 40
     - Bands overlapped 1.2 to 2.1% with fast devices at 125 C: width-scaled band devices change ratio
       with temperature.
     - serious
     - Band devices and mirror input from one unit, weights as counts (doc/notes/v2i-band-steps-hot.md).
     - ``tuning`` rows band_overlap_hot_low and band_overlap_hot_high
   * - 41
     - The logic's pd reached no pin of the core: in MODE 0 the bias and every tail ran on, 58 mW at tt.
     - serious
     - pd turns the bias core off, clamps vbn and vtn, lowers the converters' cascode bases and opens
       the CML-to-CMOS inputs (doc/notes/power-down-tails.md).
     - ``power_down`` rows power_down_power, power_down_return, power_down_lv_level and
       power_down_measures
   * - 42
     - pd raised on a running core left the bias on at ss (33.9 mW); slow diode nodes kept mirrors on.
     - serious
     - Stronger pull-down on Q2's base, wider clamps, diodes and converter nodes driven off
       (doc/notes/power-down-tails.md).
     - ``power_down`` rows power_down_power and power_down_entry
   * - 43
     - Band 7 at preset 31 ran 4.014 GHz at ss, under the band-top count's 4.031 GHz; the model's table ran 1.2% fast.
     - serious
     - v2i M59 4.85 um; table with the core's tap blocks and band settling (doc/notes/v2i-band-7-top-at-ss.md).
     - ``band_top`` row band_top_dac; logic case calibration_250
   * - 44
     - The gates' clear pulls sel_n through sg_e's 100 fF: one period 9.3 ps long, spur -29.35 dBc at tt.
     - moderate
     - Three mends raised the spur; the runt offsets the injection step (doc/notes/spur-select-clear-runt.md).
     - ``loop`` row spur_250_tt (pending)
