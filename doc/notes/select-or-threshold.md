# OR-gate leakage in the select outputs at ss

## What failed

At ss (125 C, vcc 2.375 V) sel held only 212 mV of its 272 mV differential swing after open was released, and a window skipped for an early reference still lifted sel by 70 mV.

## Cause

The output gates are single-level ORs whose inputs sit against a threshold vref. With four inputs on sel and the threshold at mid-swing, each low input is only 126 mV under vref at ss, and at 125 C the four of them together steal about 11% of the tail. The skip latch K ran at 100 uA and had not finished switching when the clock closed it, so its output reached the OR late.

## Fix

vref now sits at 45% of the swing (1.35 kOhm tap), which evens out the leakage of four low inputs against that of one high input. It is taken from the load of the open buffer, which carries a steady 100 uA while open is low, so it costs no extra current. K now runs at 200 uA. At ss the held level is 232 mV and the skipped window stays at -230 mV.
