# cmos2cml level stage too weak at ss

## What failed

In an early cut the lv switch pair was 1 um wide and the level loads were 1.5 kOhm. At ss the output took about 47 ps from 20% to 80%, against 27 ps at tt.

## Cause

The switches run in triode, and their current is set by the tail resistor and whatever voltage is left below the cascode emitters (vdd minus one base-emitter drop, about 0.4 V). The 1 um switches took a large share of that, so the stage drew about 140 uA where 200 uA was planned (from the vcc current at tt) and the level nodes swung only about 210 mV. That does not switch the buffer pair cleanly at 125 C, and the output followed the slow level edge.

## Fix

The switches are now 2 um wide, which leaves about 0.1 V across them at tt. The level nodes swing about 300 mV at 140 uA into 2.3 kOhm. The buffer runs at five units into 600 Ohm, so its output holds a 28 ps edge at tt and 39 ps at ss with the 10 fF wire load in the testbench.

We also tried the cascode bases on a two-diode stack near 1.5 V instead of vdd. The switches then leave triode, the tail current follows vdd minus the NMOS threshold, and at ss the stage current fell to about 60 uA with a 55 ps output edge. The bases stay on vdd.
