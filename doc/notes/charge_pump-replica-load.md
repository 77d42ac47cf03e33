# charge_pump: down current followed the dummy node

The first replica loop tied the replica node to the dummy node through a 2.5 kOhm rppd, which lowered the replica node impedance and made the loop stable with a grounded capacitor on sink_bias. At tt the pump matched within 0.7% with up and dn both on, but the down current measured alone was 345 uA against 200 uA up.

With up steered into the dummy and dn into vctrl, the dummy buffer has to sink the whole up current. Its 20 uA tails cannot, so the dummy node rose toward vdd, pulled the replica node up through the resistor, and the replica amplifier raised sink_bias to match. A long up or dn pulse (the K calibration pumps for many ring periods) would see the same error.

We removed the resistor, so the replica branch no longer sees the dummy node, and compensated the loop with a 0.5 pF Miller capacitor from the replica node to sink_bias. The replica sinks act as the second stage of a two-stage amplifier, and the capacitor splits the poles. The static mismatch is now under 0.02% at tt, ss and ff over vctrl 0.3 to 0.9 V.
