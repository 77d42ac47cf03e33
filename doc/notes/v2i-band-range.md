# v2i: band range too narrow for the corners

With bands stepping 12.5% in current, the first line tuned 2.57 to 5.33 GHz at tt with 12.6% overlap. At ss the top band only reached 3.96 GHz, and at ff the bottom band started at 3.57 GHz, so both range rows failed at a corner.

The ring frequency moves from 0.74 (ss) to 1.39 (ff) of its tt value. The swing reference is 20 uA from the bias cell through an rppd resistor and the tail current is a multiple of the same 20 uA, so the bias current cancels and the delay follows R times C. Resistor and MIM corners each give about 10%, and the rest comes from HBT speed at 125 C and -40 C. On top of that the frequency grows only about as I^0.75 with tail current, and less at the top of the range.

We widened the range instead of trying to null the spread. The band weights now step by 1.21 in device width (14 to 17% in current), the base weight was cut to 3.7u to lower band 0, and the degeneration resistor was shortened to 64 um for a fractional gain near 0.5 per volt. The tuning testbench then gives these ranges:

| corner | band 0 at 0.3 V | band 7 at 0.9 V | smallest overlap |
|---|---|---|---|
| tt | 2.01 GHz | 5.85 GHz | 11.8% |
| ss | 1.42 GHz | 4.36 GHz | 12.4% |
| ff | 2.81 GHz | 7.53 GHz | 10.0% |

The price is current. Band 7 at 0.9 V draws 2.3 mA a stage at tt, and 4 GHz sits near 1.5 mA a stage, so the line takes about 16 mW at 4 GHz against a 12 mW budget. The margins left are thin at two ends (4.36 GHz against 4.0 at ss, 2.81 GHz against 3.0 at ff).
