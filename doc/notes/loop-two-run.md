# Closed loop in two runs

## What failed

The whole transistor loop took 28 to 42 minutes a run to settle over 36 reference cycles, and about 65 minutes of CI on 8 cores for six runs. That is over the 30 minutes a corner that the specification allows for one run.

## Fix

The loop bench now uses the specification's two-run form. The settling run keeps the edge gates, converters, PFD, pump and capacitor as transistors and replaces the ring and the dividers by a behavioural ring. Its natural edge follows a straight line of error against vctrl, fitted to two short runs of the whole core with the pump held. The transistor run then starts the whole core 5 ps early of that fit's lock point and runs ten comparisons, with the reference's phase stepped by 20 ps after them at 250 MHz.

## What the first runs showed

These figures come from `signoff sim signoff/sulma.toml loop --corner tt --at fref=250e6`, run on the schematic while other simulations shared the machine.

- The settling run started 60.9 ps early and settled at -1.72 ps (36 cycles).
- The free ring of the band search (standard tap loads) predicts a slope of about 1.5 ns/V for the natural edge against vctrl at 250 MHz. The whole core gives 2.4 ns/V at its first comparison, and the ring in the core runs slower than the free ring at the same vctrl.
- The first lap after the restart runs about 35 ps (0.9%) slower than the laps after it. A transistor run that started with -7.3 ps at its first comparison showed -42.2 ps at the second. The line starts that lap from a still state, so its currents and levels are not yet those of the running ring. The search runs now hold the pump and average the laps after the first, and the PFD is released a period and a half after the restart, in the bench and in the logic alike. The swing over the laps after it turned out to come from the injection rather than from the line's currents, and the PFD is now released three and a half periods after the restart (doc/notes/loop-restart-laps.md).
- The pump moved vctrl by 0.13 to 0.16 mV for each picosecond of error at the first comparison, with 112 uA and 2 pF. The pump current and capacitor alone give 0.056 mV/ps, so the PFD and pump together deliver about 2.4 times the charge that the current predicts near lock. The model bench measures 2.06 at tt from its own PFD and pump deck (doc/notes/model-block-parameters.md). This is the loop gain that the K calibration can't see, and it is open as the row pfd_charge_gain.
