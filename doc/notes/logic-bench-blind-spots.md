# Logic bench blind to a stopped output and an undriven capacitor

## What failed

The design review (finding 32) listed logic faults that the logic bench passed: the line left open in forced holdover or in the sequencer's holdover state, pre_en dropped from every holdover path, PARK dropped from the states that open the line, and MODE 3 accepted. We built each of these on a copy of the logic and ran the bench with the new checks below (typical parameters, the bench as committed). Every one of them now fails it.

| fault on a copy | failures | failing cases |
|---|---|---|
| line open in the host's holdover | 5 | stuck_low, stuck_high, modes_without_reference |
| line open in the sequencer's holdover state | 2 | modes |
| pre_en low on every holdover path | 17 | missing_edge, stuck_low, stuck_high, modes, modes_without_reference, loss_of_lock, false_lock_all_skipped |
| PARK not opening the line | 1 | start_without_reference |
| MODE 3 accepted | 1 | mode_3_refused |

## Cause

The output check measured the gap between rising edges only when the next edge arrived. An output that stopped and stayed stopped never produced that edge, so the gap was never counted. Holdover was checked through the holdover flag alone, never through pre_en or vctrl, and in the model a capacitor on hold does not droop, so a floating capacitor looked the same. There was no case of start-up without a reference and none for MODE 3.

## Fix

The check now adds the time since the last edge at the moment of the check. A monitor counts every moment in which holdover is high with pre_en low (after 1 ns, to let the outputs of one time step settle), and each case fails on it. In holdover the bench checks that the line is closed, that pre_en is high and that vctrl is within 1 mV of the preset code's voltage. New cases cover start-up without a reference, MODE 3 and the runt assertion, which a reference edge 20% of a ring period early fires once. Two of the faults are kept as deliberate test bugs in tests/faults (the sequencer's holdover opening the line, and the preset switch without the missed-window hold), and the logic fault already there now gives 32 failures.
