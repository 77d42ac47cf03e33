# SULMA logic

The logic calibrates the multiplying DLL and then watches it. After reset or power-down it holds the line open for the bias to settle, closes it with injection masked and counts the free ring against the reference: first the band, then the preset code of the DAC that drives vctrl, then the pump code from two counts around a pumped step. It then re-phases the running ring onto the reference (the TSPC's count aligned, then one parked injection), releases the pump and raises lock once the loop has been clean for 64 control cycles. A missed window, a lost reference or forced holdover leaves the ring running free on the preset DAC, and the return repeats the preset search before the next re-phase. The line is opened only for power-down and the bias settle that follows it.

The top module is `sulma_logic` (one module a file). It is synthesisable SystemVerilog with no real numbers.

## Ports

The reference input is called `reference` because `ref` is a SystemVerilog keyword.

| port | dir | width | meaning |
|---|---|---|---|
| `rst_n` | in | 1 | asynchronous reset, released synchronously in each domain |
| `reference` | in | 1 | reference clock, 187.5 to 250 MHz, CMOS |
| `clk16` | in | 1 | f/16 from tspc_div4 |
| `early`, `late` | in | 1 | PFD flags, ring edge more than 18 ps early or late |
| `missed` | in | 1 | missed or skipped window from the select block, taken on its rising edge |
| `cfg_clk` | in | 1 | host clock, up to 50 MHz |
| `addr` | in | 2 | register address |
| `wdata` | in | 8 | write data |
| `we` | in | 1 | write strobe, sampled on the rising edge of cfg_clk |
| `rdata` | out | 8 | read data of `addr`, combinational |
| `open` | out | 1 | line open: the mux passes the gated reference (power-down and the bias settle after it) |
| `align` | out | 1 | the TSPC samples the reference on its f/4 clock and restarts its count on the first sample that sees it high after a low one |
| `park` | out | 1 | the select holds sel high from the window until the reference gate has set, with the parked backstop |
| `ref_en` | out | 1 | reference gate enable of cmos2cml (low holds the reference low) |
| `mask` | out | 1 | injection masked (no select); the window still arms both edge gates |
| `hold` | out | 1 | pump on hold |
| `pre_en` | out | 1 | preset DAC drives the capacitor |
| `preset` | out | 5 | preset DAC code |
| `band` | out | 3 | band code of the v2i |
| `code` | out | 7 | pump current code, octave in bits 6:5 over a 5-bit mantissa |
| `pfd_rst` | out | 1 | PFD held clear |
| `pd` | out | 1 | power-down: mdll_core's pd, which turns the bias, every tail and the converters off |
| `lock`, `cal_fail`, `ref_lost`, `holdover` | out | 1 | status, as in STATUS |

## Registers

Writes are taken from the third rising edge of cfg_clk after reset is released, once the host domain has left reset.

| address | register | bits | meaning |
|---|---|---|---|
| 0 | MODE | 1:0 | 0 power-down, 1 injection with holdover on loss of reference (reset value), 2 forced holdover; 3 and a change from 0 to 2 are refused |
| 1 | BAND | 2:0, 3 | band; bit 3 set forces the written band, otherwise bits 2:0 read the search result |
| 2 | STATUS | 0 lock, 1 cal_fail, 2 ref_lost, 3 holdover, 7:4 misses in the last re-phase (up to 15) | read only |

## Clock domains

| domain | clock | contents |
|---|---|---|
| control | reference / 2, made here (at most 125 MHz) | sequencer, band, preset and pump code searches, lock detector, missed-window hold |
| release | falling edge of the reference | the re-phase steps: align, park, the line unmasked, and the pump, preset switch and PFD released three laps after the parked one |
| ring | clk16, both edges | frequency counters, loss-of-reference detector, calibration pump window |
| host | cfg_clk | registers, mode, power-down, no-reference timer, status |

The loss detector samples reference / 4 on clk16, so it sees the reference change every second sample when the ring runs near 16 fref.

## Crossings

Every crossing is a two-flop synchroniser for one bit, a toggle handshake for a word, a Gray-coded count or a reset synchroniser. Asynchronous controls come from flops, never from a decode, because a decode of a state register can glitch when several bits change.

| signal | from | to | crossing |
|---|---|---|---|
| rise and fall counts | ring | control | Gray code, two flops a bit |
| pump request, pump acknowledge | control, ring | ring, control | toggle, two flops |
| reference present, early, late | ring, core | control | two flops |
| run, restart request, power cycle, forced holdover, host holdover | host | control | two flops |
| band override | host | control | toggle handshake (4 bits) |
| band result | control | host | toggle handshake (3 bits) |
| lock, cal_fail, calibrated, heartbeat, restart acknowledge | control | host | two flops |
| sequencer holdover, missed-window hold | control | host | two flops each, kept apart |
| ring_lost | ring | host | two flops |
| host saw loss | host | ring | two flops |
| ring_lost as a clear of the lock detector | ring | control | reset synchroniser, asserted at once and released on the second control edge |
| rephase_go as a clear of the release flops | control | release | flop, high exactly while the sequencer is in TRACK; it changes on a rising reference edge, half a period from the release flops' edge |
| loop released | release | control | two flops |
| missed | core | control | rising edge clocks the hold flop, which the sequencer clears, and outside the hold a 6-bit Gray count of the re-phase's misses, two flops a bit |
| ring_lost as the loss hold | ring | control | rising edge clocks the loss hold in a re-phase, which the sequencer clears |
| loss hold | control | host | two flops, apart from the other holdovers |
| re-phase misses | control | host | toggle handshake (4 bits) |

The host's STATUS holdover bit is the OR of the sequencer's holdover, the missed-window hold, the loss hold and the host's own holdover, each synchronised on its own. The holdover output pin is the same OR, taken before the synchronisers.

The hold flops are clocked by missed and ring_lost with an enable that is steady at their edges. The re-phase level (rephase_go and not released) changes at a control edge while the line is masked, or on a falling reference edge, half a reference period from every window of the aligned ring.

## Calibration

The frequency counter runs in the ring domain. Two 12-bit counters count the rising and the falling edges of clk16, and the control domain reads both through Gray-coded synchronisers and adds them, so a count resolves f/8. A window of W control cycles at exactly 16 fref holds 4W counts, and the ring counts as fast when it holds more.

| step | window | decision |
|---|---|---|
| bias settle | 50 control cycles (400 ns at 125 MHz) | line open, reference gated low |
| band | 32 cycles each, preset 4 | successive approximation for the highest band that is slow at preset 4 |
| band check | 64 cycles, preset 16 | the band counted at mid preset, the first preset trial |
| band end | 32 cycles, preset 0 or 31 | band 0 counted at preset 0 when it was fast at 16, band 7 at preset 31 when it was slow: cal_fail if band 0 is still fast or band 7 still slow |
| preset | 64 cycles each, 128 for the result | successive approximation for the highest slow preset in the half that the band check left, then the one above it, counted again |
| pump code | 128 cycles after the step | see below |
| preset wait | 10 cycles | the ring runs on, masked, while the preset DAC settles back from the step |
| lock | 64 control cycles | every injection taken, count exact (4 a cycle), early and late quiet |

Each window starts 4 control cycles after its band or preset change, which covers the synchroniser latency and the settling of the ring. The band search runs at preset 4 because the measured bands overlap by at least 9.2 preset codes at the corners (band 5 into band 6 at ff, in the parameter files of `model/params/`), and by about 8.9 codes with ff devices at 125 C and 1.26 V, the smallest of the tuning bench's crossings (band 2 into band 3, a straight line between its 0.3 and 0.9 V figures, with the ff file's preset levels). The band above the one it keeps is fast at preset 4 and therefore reaches below the kept band's top, so the target always lies inside the kept band. A search at mid preset left the target between one band's top and the next band's middle (at tt, 246.8 to 250.6 MHz between bands 3 and 4), where the preset search ran a second time one band up and the lock took 10.8 us at 250 MHz. That fallback is still there for a target above the band's top. After a check at an end of the range the preset search starts one step in, because band 0 was fast or band 7 slow at preset 16. cal_fail is raised, and lock never, when band 7 is slow at preset 31 or band 0 is fast at preset 0, or when a forced band is still slow at preset 31. The band end counts run over BAND_WINDOW, 32 control cycles, whose 128 counts at 16 fref resolve 0.8% of the ring: at 250 MHz band 7 at preset 31 reads fast only above 4.031 GHz, which the sign-off row band_top_dac holds on the whole core at ss.

The target can now lie as low as preset 4 (0.38 V), so the calibration step, which is pumped downwards, can end below the tuning table's 0.3 V. The model extends the table linearly there.

The pump code comes from a step of the control voltage that is pumped with injection masked and the reference gated low. The ring's edge gate is still armed each window, so the PFD pumps down from the natural edge to the gate clear half a reference period later. The ring domain releases the hold for exactly 4 clk16 cycles, opening on the rising edge of clk16 (between the gate clear and the next natural edge), so exactly 4 such pulses pass at pump code 0. Each pulse lasts half a clk16 period, so the loop gain at code 0 is 2 (before - after) / (4 before) from the counts before and after the step, and the gain at another code scales with the pump current law (octave gains 1, 1.94, 3.75 and 7.29). A successive approximation over the 7 code bits takes the lowest code whose gain reaches 556 / 4096 (0.1357), half a code step under 0.142 / 1.03. The aim of 0.142 sits above the middle of the loop gain's window (0.135), because the count runs at the preset's control voltage and K at the lock point comes out up to 7% lower at tt. The count calibrates Icp K_dl / C only, so the PFD's gain must hold as a property of the design. The PFD's reset is long enough for the pump's switches to reach their rails, so the PFD and pump deliver 1.046 (tt), 1.030 (ss) and 1.050 (ff) times Icp times the offset near lock (model bench), and the count takes that charge gain as 1.03.

Note that this needs two things of the analog core that the first loop does not do yet: the window arms both edge gates while injection is masked, and the PFD clears on the gate clear.

## Re-phase, holdover and power-down

The ring is never stopped for a re-phase, because a line restarted from rest runs its first laps slow and the next injection then cuts a low time. Before a re-phase the ring runs on, masked, for 10 control cycles on the preset DAC, which brings vctrl back from the calibration step (the DAC settles in 51 to 76 ns over the corners). The sequencer then enters TRACK and raises rephase_go, and the release steps take over on the reference's falling edges:

| falling edge after rephase_go | step |
|---|---|
| 1 | `align` high; the TSPC sees the reference low and restarts its count on the next rising edge, so the window's lap ends three f/4 steps after that sample |
| 2 | `align` low, `park` high, mask low and the reference gate enabled; the aligned window's injection waits for the reference |
| 3 | `park` low |
| 6 | hold, pre_en and pfd_rst low |

The reference lands between the natural edge and about four periods after it, so the parked injection only stretches a low time. Hold, pre_en and pfd_rst stay on through the parked lap and the three laps after it, since the park's error (up to four periods) would otherwise be pumped into vctrl and the first lap after a park runs slow. The first lap compared by the PFD is the fourth after the parked injection. As an example at 250 MHz, rephase_go rises at 0 ns, align at 2 ns, the TSPC samples the reference high within one f/4 step after 4 ns, park rises at 6 ns, the parked injection takes the reference edge at 8 ns, park falls at 10 ns and the loop is released at 22 ns.

Windows missed from rephase_go until the release are counted, not acted on. The count (STATUS bits 7:4) starts at zero with each re-phase and saturates at 15. A sample that resolves late at the alignment's boundary can put the reference beyond the parked backstop, and a missed window or two then follow before the ring's own edge comes back in front of the reference (doc/notes/logic-parked-backstop-before-reference.md).

A reference lost during the re-phase leaves the select parked on every lap until its parked backstop and stops the control clock. The loss detector's flag then sets the loss hold asynchronously, which raises mask, hold, pre_en, pfd_rst and holdover and drops park and align, as the missed-window hold does outside a re-phase. The sequencer goes to holdover as soon as its clock runs again.

A missed window after the release sets a flop asynchronously, which raises mask, hold, pre_en and holdover and clears lock at once, whether or not the control clock runs. In holdover the preset DAC holds the capacitor at the code of the last preset search, the one the loop locked from. The sequencer waits in holdover until the ring domain sees the reference again, repeats the preset search and re-phases as above. Loss of the reference is flagged in the ring domain after 8 clk16 cycles without a change of reference / 4. The flag clears lock asynchronously and stays set until the host has seen it and the reference is back.

The host sees the control domain through a heartbeat (bit 4 of a free counter on the control clock). After 128 cfg_clk cycles without a change (2.56 us at 50 MHz), ref_lost is reported. If a calibration has completed, the host keeps the line closed in holdover on its own until the control domain takes the holdover over, which the host sees as the sequencer's own holdover state once the heartbeat runs again. Otherwise it restarts the calibration, which begins when the reference arrives, on the ring that is still running (from the band search, without the bias settle). The heartbeat toggles every 16 control cycles, so cfg_clk must run at 10 MHz or faster.

Power-down is carried out by the host alone, so it works without a reference. MODE 0 raises open with the reference gated low at once. The select retimes open on the ring, so the output stops low after a whole high time, and pd follows 4 cfg_clk cycles later. On mdll_core, pd turns the bias cell's core and references off, holds vbn and vtn at vss, takes the CMOS-to-CML converters' cascode bases low and opens the CML-to-CMOS converters' inputs, so every tail is off. Entered from the running core, power-down draws 254.4 uW at tt (211.8 and 338.1 uW at ss and ff), with the preset DAC left on to hold vctrl; after pd falls the bias and tails are back within 120.0, 167.6 and 84.0 ns at tt, ss and ff, inside the settle step's 400 ns at 250 MHz (bench `power_down`, schematic, README Power-down). Leaving power-down drops pd, keeps the line open and restarts the sequencer through a handshake, so the calibration starts from the settle step even if the reference was absent meanwhile. The host marks such a restart (power_cycle, two flops into the control domain), because a restart after a loss of the reference during calibration keeps the line closed. A power-down also ends the host's holdover, because the sequencer restarts uncalibrated and would never enter holdover to take it over.

## Testbenches

`tests/logic/run_logic.sh` runs the logic around the real-number model (`model/`) three times, once on each corner's generated parameter file (`model/params/`), and `tests/logic/run_reset.sh` runs the reset test. The bench's figures are the sums over the three runs, and each run's failures and listed misses are printed as `failures_tt` and so on, with its log kept apart. Every case of the logic bench starts from reset. Besides its own checks, each case fails on a runt assertion and on any moment in which holdover is high while pre_en is low. The output is checked for gaps up to the moment of the check, so an output that has stopped fails wherever it stopped. A gap may last two ring periods, or five periods plus 50 ps where it ends in a park. Every parked injection must take its reference at or after the natural edge, and the cases that go through holdover check that the line was never opened. In holdover the bench also checks that vctrl reaches the preset code's voltage within 1 mV, allowing the preset DAC twice its settling time, unless holdover ends first. The cases that must fail calibration take their stimuli from the loaded ring table: a reference 2% above band 7's fastest entry over 16, one 2% below band 0's slowest, and a ring slowed until band 7 at the top preset runs 10% under 4 GHz.

A case that still fails for a known cause is listed in the bench as a listed miss, by its name or as name@corner for one parameter set. Its checks still run, and its failures are printed and counted in `listed_misses` rather than `failures`.

| case | what it shows |
|---|---|
| start_187p5, start_250 | lock within 10 us of reset at both ends of the reference range, loop gain within 5% of 0.142 |
| band_override | the forced band is kept |
| cal_fail_slow_ring, reference_above_band_7, reference_below_band_0 | cal_fail and never lock |
| missing_edge, stuck_low, stuck_high | holdover on the preset DAC (at the locked code after a missing edge) with the output running and the line closed, then relock |
| loss_of_lock | a skipped injection drops lock and re-phases |
| false_lock_all_skipped | no lock with every injection skipped |
| modes | every mode change, MODE 0 to 2 refused |
| modes_without_reference | mode writes with the reference stopped, after the host's own holdover, and the loop gain of the calibration that follows |
| lost_during_calibration | the ring runs on with the line closed after a loss before calibration has completed, and calibrates again when the reference returns |
| gain_after_lost_calibration | the loop gain of the calibration that follows such a loss |
| start_without_reference | the line stays open from reset, ref_lost is reported, calibration runs when the reference arrives |
| mode_3_refused | MODE 3 is refused and lock holds |
| alignment_boundary_after_250, _before_250, _after_187p5, _before_187p5 | the reference placed 2 ps after or before the TSPC's sample at the start-up re-phase: after it, the parked injection takes the reference within a period of the natural edge; before it, about four periods late or after the parked backstop; no holdover, the re-phase's misses in STATUS equal to the windows missed, lock |
| park_backstop | the reference stops low after the alignment: the output runs on through parked backstops, holdover on the loss, the misses counted, relock after the reference returns |
| park_reference_high | the reference stops high after the alignment: holdover, relock |
| rephase_miss_counted | a window skipped after the park is counted in STATUS and not acted on, then lock |
| park_slip_within_row | the first lap after the park 0.09 of a period slow, no runt |
| power_down_phases | MODE 0 written at four phases of the ring (cfg_clk stretched by a quarter period each time): the output stops low after a whole high time before pd rises, then relock |
| holdover_return | MODE 2 holds the locked preset code; with the ring 1% slower the return's preset search picks a higher code, aligns and takes one parked injection, with the line closed throughout |
| runt_assertion | a reference edge 20% of a ring period early fires the runt assertion, which this case expects |

The bench takes `+park_slip=S` for the first lap's slip after a park (seconds, zero unless given).

The results on the three generated files:

| bench | figure | result |
|---|---|---|
| run_logic.sh | failures | 0 (0 at tt, ss and ff) |
| run_logic.sh | cases | 84 (28 a file) |
| run_logic.sh | listed_misses | 1 (start_187p5 at ff, loop gain 0.1280) |
| run_reset.sh | reset_unknowns | 0 |

Yosys (read_slang, proc, check -assert) reads the logic with no error, warning or problem. It has not been through a gate-level or timing simulation.

At ff and 187.5 MHz the target lies at preset 9 of band 0, and the calibration step takes vctrl from 0.46 V down to about 0.15 V. The count then reads a steeper ring than at the lock point and picks code 32, for a loop gain of 0.1280 in the bench (doc/notes/logic-measured-parameters.md). The calibration after a lost reference, now run on the ring that kept running, gives 0.1385, 0.1438 and 0.1377 at tt, ss and ff. Its count still reads the step to about one count in 27, so it can come out 4% off either way.

The faults below are applied to a copy, and each must fail the logic bench. The failures are those of the bench on the three generated files (tt, ss, ff).

| patch | slip | logic bench failures |
|---|---|---|
| `logic_lock_counts_skip.patch` | the lock detector counts a masked window as taken | 108 (38, 37, 33) |
| `logic_open_in_holdover.patch` | the sequencer's holdover state opens the line | 39 (13 at each corner, in modes, holdover_return, missing_edge, stuck_low, stuck_high, loss_of_lock, park_backstop and park_reference_high: the line opens and the output stops in holdover) |
| `logic_holdover_without_preset.patch` | the preset switch leaves out the missed-window and loss holds | 27 (9 at each corner, in missing_edge, stuck_low, stuck_high, loss_of_lock, false_lock_all_skipped, modes_without_reference, park_backstop and park_reference_high) |
