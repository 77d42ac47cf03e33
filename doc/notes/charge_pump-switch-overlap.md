# charge_pump: net charge grew with pulse width

With equal up and dn pulses the first schematic left a net step on vctrl that changed sign between 100 ps and 500 ps pulses (+1.0 mV and -1.1 mV per pulse on 2 pF at ss), although the static currents matched within 0.02%.

The switch drivers had symmetric edges, so each complementary gate pair crossed near vdd/2. There the PMOS pair (sources near vctrl + 0.15 V) and the NMOS pair (sources near vctrl - 0.15 V) are both off for a few tens of picoseconds. The source_up node charged up and source_down discharged during that gap, and both recovered from vctrl over the next few hundred picoseconds, with different time constants for up and down. Adding a 2 pF bypass on sink_bias and on ipump changed nothing, which ruled out coupling into the bias lines (the bypasses stay, because they also filter the reference).

The drivers are now skewed for make-before-break. The PMOS switch gates fall fast and rise slowly, the NMOS switch gates rise fast and fall slowly, so each pair crosses where both switches conduct and source_up and source_down no longer collapse during the transition. The pull-down of the down_gate NOR (0.8 um) then trims the two pulse widths to the same effective length. The 100 ps figure is now within 0.2 mV at tt, ss and ff. The 500 ps figure still reaches +1.0 mV at ff, which is an up excess of about 1.5% while both switches conduct, and this has not been chased yet.
