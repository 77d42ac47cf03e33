# Preset DAC: reference, output stage and settling

## Design

The preset DAC turns the code p[4:0] into 0.3 V (code 0) to 0.9 V (code 31) on the pump's preset input. In holdover the pump's pre_en gate is on, so the DAC holds the 2 pF integrating capacitor for as long as holdover lasts.

The DAC carries its own reference. The bias cell's unit current is Vbe over a mix of rhigh and rppd, and that current times any one resistor type moves by about -7% and +10% at the resistor corners, because rhigh (±25%) and rppd (±10%) do not track. The reference here is a copy of the bias core (Q1, Q2, M1, M2) with an npn of eight times the area (Q3) beside Q1. R1 carries Vbe and R2 the PTAT difference between Q1 and Q3, both currents meet in the diode M1, and R2 was trimmed for a flat output over temperature at tt. Every resistor of the DAC is rhigh, so the output is a ratio of resistors times a bandgap-like voltage and does not follow the sheet resistance.

Units of M1's current (about 0.085 uA at tt) feed vin. M5 always delivers 31 units through the replica M7, and each bit steers 2 to 32 units onto vin or into vss through a pair of hv PMOS switches. R4 turns 31 to 93 units into 0.3 to 0.9 V. The follower M8 is sixteen times M7, and its sink M11 carries about sixteen times M7's current, so out follows vin without an amplifier. M11 and R4 were set to centre both end points over the corners.

| port | direction | use |
|---|---|---|
| p0 to p4 | in | code, CMOS in the vdd domain, p4 the MSB |
| out | out | to the charge pump's preset input |
| vcc, vdd, vss | | 2.5 V, 1.2 V, ground |

## Results

benches/preset_dac.sp drives the pump with hold and pre_en on and the 2 pF capacitor on vctrl. It measures vctrl at every code, and the settling of vctrl to half a step after 0 to 31, 31 to 0, 0 to 15, 15 to 16 and 16 to 15. These runs were made by hand with the kit's corner sections, supplies and temperatures, because the bench is not yet listed in the sign-off configuration.

| figure | tt | ss | ff | aim |
|---|---|---|---|---|
| vctrl at code 0 (V) | 0.3123 | 0.3096 | 0.3127 | 0.28 to 0.32 |
| vctrl at code 31 (V) | 0.8982 | 0.8881 | 0.8998 | 0.88 to 0.92 |
| smallest step (mV) | 18.72 | 18.05 | 18.81 | at least 10 |
| largest step (mV) | 18.98 | 18.80 | 18.99 | at most 30 |
| power, worst code (uW) | 74.7 | 70.7 | 90.7 | under 100 |
| settling to half a step (ns) | 65.1 | 75.7 | 51.3 | under 50 |

At the slow and cold crossing (ss, vdd 1.14 V, vcc 2.375 V, -40 C) the bench gives 0.3100 V and 0.8950 V at the ends, steps of 18.69 to 18.95 mV, 49.3 uW and 90.6 ns of settling. The unit current follows 1/R of rhigh, which is highest when cold, so everything slows down there.

At tt the five code changes settle in 50.6 ns (0 to 31), 65.2 ns (31 to 0), 46.0 ns (0 to 15), 7.2 ns (15 to 16) and 7.4 ns (16 to 15). These come from the same bench with the waveform written out, after the bias cell's collector resistors went in.

## What failed and what was changed

The first output stage was a symmetrical OTA in the vdd domain (PMOS input pair, mirror ratio 6, gain of two through a resistive divider). Its output devices see 0.3 to 0.9 V against diodes near 0.45 V, and the lv devices' DIBL gave an input offset of +9 to +17 mV at code 0 and -9 to -10 mV at code 31 at tt, an effective open-loop gain near 30. Cascodes do not fit between 0.9 V and a 1.14 V supply, so the amplifier was replaced by the replica follower.

The first follower version settled in 277 ns at tt (279 ns at ss, both in an earlier form of the bench). vin jumped most of the way and then crept for some hundreds of nanoseconds, because the steered drains kicked the shared gate line of the weak-inversion unit sources through their gate-drain capacitance. Cascodes on every unit (M16, M22 and so on, and M6 for M5) now hold the unit drains still, and the gate line no longer moves.

The cascodes alone did not cure the creep. vg is charged only by the 2.6 uA of M5, and the follower's gate, then 16 devices of 8 by 2 um, held it back. With the follower cut to 16 devices of 2 by 1 um the settling was 48 ns for 0 to 31 and 68 ns for 31 to 0 at tt, and vg still carried about 0.24 pF, mostly gate to bulk in weak inversion. A replica and follower of 0.5 by 1 um, which run in strong inversion, gave 49 ns and 60 ns.

The last change trimmed the power to stay under 0.1 mW at ff (the follower's sink from 63 to 53 units and R3 doubled), and the settling went to the 65.1 ns above.

## Open

The fall from code 31 to 0 sets the settling figure. The follower pulls up hard but pulls down only with its 40 uA sink, which slews the 2 pF capacitor at about 17 V/us at tt, and R4 with vin and vg adds its own time constant of about 10 ns. A pull-down that turns on only while out lies above its target would meet 50 ns within the power. The sense for it has to fit between 0.9 V and a 1.14 V supply, which rules out a diode-loaded sense device on out, and we have not built it yet.
