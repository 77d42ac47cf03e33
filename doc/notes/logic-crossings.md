# Unsafe crossings in the logic

## What failed

The design review (finding 33) showed three crossings that a synchroniser does not cover. The logic bench and the reset test passed with all three, because Icarus has no metastability and no glitches on a decode.

- rephase_go was a decode of the sequencer's state register and cleared the release flops asynchronously. On a change of several state bits (FAILED to SETTLE, for example) the decode can pulse and clear the release flops in the middle of a re-phase.
- ring_lost cleared the lock detector asynchronously and was released on clk16, at any moment of the control clock, so the detector's flops could leave reset on a control edge.
- The host's synchroniser took the OR of the sequencer's holdover, the missed-window hold and the host's own holdover. The host ends its own holdover once it sees holdover from the control domain, so the check was always true and the host let go before the sequencer had taken over.

## Fix

rephase_go is now a flop in the sequencer, set on the edge that enters TRACK and cleared on the edge that leaves it, so it changes on a rising reference edge, half a period from the release flops' falling edge. ring_lost now clears the lock detector through a reset synchroniser on the control clock (asserted at once, released on the second control edge), and rst_n enters the same synchroniser. The sequencer's holdover and the missed-window hold cross into the host domain on their own synchronisers, and the host ends its holdover only when it sees the sequencer in its holdover state. STATUS still reads the OR of all three.

Splitting the holdovers showed a second fault. The host's holdover stayed set through a power-down, because the sequencer restarts uncalibrated and never enters holdover to take it over. The calibration after leaving power-down then ran with the preset DAC forced on, so the pumped step was wiped out and the code search ran to 127. The logic bench did not see this at first, because its power-down case wrote MODE 0 before the host's timer had run out. The case now waits past the timer and checks the loop gain of the calibration that follows. With the power-down clear taken out, that run locked 10.8 us after the reference returned, at code 127 and a loop gain of 0.400, and failed the bench. A power-down now ends the host's holdover.

## Results

Logic bench with the model's typical parameters, after the fix: 0 failures in 18 cases, one listed miss (the loop gain after a calibration restarted by a lost reference, note 'Loop gain after a lost calibration'). Reset test: 0 unknown outputs in 82 checks. The same bench run on the logic before these changes also gives 0 failures apart from that listed case, so the changes leave every other result as it was. Yosys reads and elaborates the changed logic (read_slang, proc, check -assert) with no error or warning. Nothing here was run in a gate-level or timing simulation, and the logic has not been through the OpenROAD flow since.
