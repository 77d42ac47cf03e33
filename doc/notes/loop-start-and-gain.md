# Loop bench: the pump code of the count, and where the transistor run starts

## What failed

With the calibration's charge gain taken as 2.06 (doc/notes/model-block-parameters.md), the loop bench
still picked its pump code from the code law at tt and a 2 pF capacitor. At ss and 187.5 MHz that gave
code 22 and an expected K of 0.134, but the pump's unit is 0.89 uA there against 1.11 uA and the
capacitor 2.20 pF, so the loop ran at about half that. The settling run came down from -65.3 ps to
-9.1 ps over its 36 cycles and missed lock_settling (11.5 ps). The same run also missed lock_correction.
The transistor run started 5 ps early of the fit's lock point, its first error was -4.44 ps, and the
loop's own lock point lay at about -3.8 ps, so vctrl moved +0.135 mV, the wrong way for the error at the
PFD.

With K at 0.135 the transistor run at tt and 250 MHz had not settled within ten cycles of the restart.
Started 5 ps late, its errors went -3.47, +10.05, +2.48, +4.68, +2.61, +2.54, +1.72, +1.31, +0.83 and
+0.45 ps, and vctrl drifted 4.49 mV over the last eight (lock_hold, 2 mV).

## Cause

The logic's count calibrates Icp K_dl / C at the corner, so a chip runs at the code that the count
picks there, not at the code of the typical law. The closed loop locks a few picoseconds early of the
held runs' zero, where the pump's static offset puts it, so a start 5 ps early of that zero lands on the
lock point and shows no correction. The swing after the restart (the injection's carry, 
doc/notes/loop-restart-laps.md) lasts four to five cycles, and at the lower loop gain the approach to
lock after it takes longer than the last eight of ten cycles allow.

## Fix

- The loop bench runs the model bench's pump and capacitor decks at the corner beside its band runs and
  picks the code for K = 0.135 with that law, that capacitor and a charge gain of 2.06, as the count does.
- The transistor run starts 5 ps late of the fit's lock point, 7 to 10 ps from the loop's own.
- The transistor run compares sixteen cycles and the rows judge the last eight. The settling run has
  48 cycles.

Runs of `signoff sim signoff/sulma.toml loop` on the schematic, before the mux's new tail, each bench
setting changed in a copy of the tree:

| corner, fref | start | cycles | settled error | vctrl drift | spur | correction | settling run |
|---|---|---|---|---|---|---|---|
| ss, 187.5 MHz | 5 ps early | 10 | 3.82 ps | 1.67 mV | -31.8 dBc | wrong sign | 11.5 ps (typical law) |
| ss, 187.5 MHz | 5 ps late | 16 | 2.43 ps | 1.91 mV | -33.9 dBc | right | 3.10 ps |
| tt, 250 MHz | 5 ps late | 10 | 4.68 ps | 4.49 mV | -39.3 dBc | right | 1.81 ps |
| tt, 250 MHz | 5 ps early | 16 | 2.28 ps | 0.11 mV | -28.9 dBc | right | 1.81 ps |

At tt and 250 MHz the run started early settles at -2.1 ps, with the natural edge 3.7 ps early at the
mux inputs, and the spur there is -28.9 dBc. The run started late had not reached that point after ten
cycles, so its -39.3 dBc is not the lock's figure. The spur row follows the systematic offset of the
lock point (doc/notes/mux_mismatch-offset.md).

## ff at 250 MHz and the late start

In CI's run of faa7620 the transistor run at ff and 250 MHz, started 5 ps late, lost the ring's cycle
after the restart: the reference gate fired only now and then from 9 ns on, the PFD pumped down on the
lone ring gates, and the ring slowed to 2.9 GHz before the bench stopped. The same bench started 5 ps
early (a copy of the tree, `signoff sim signoff/sulma.toml loop --corner ff --at fref=250e6`) locks:
settled error 2.03 ps, vctrl drift 1.08 mV, spur -29.3 dBc, first error -13.7 ps, and the correction's
slope +0.102 mV/ps. That run also showed that the bench printed correction_sign_ok = 0 at 250 MHz
whatever the slope, because the phase step's model reused the variable; this is mended. At ff the
first laps after the restart come late (+67 ps in the held run at 0.668 V), and a late start adds to it.
Now that the correction's sign comes from the slope, the early start is the better one. The same copy
of the tree, with the mended verdict, at tt and ss (`signoff sim signoff/sulma.toml loop`, schematic):

| corner, fref | settled error | vctrl drift | spur | mux offset | correction |
|---|---|---|---|---|---|
| tt, 187.5 MHz | 1.93 ps | 0.34 mV | -31.0 dBc | -4.47 ps | right |
| tt, 250 MHz | 2.16 ps | 0.09 mV | -30.7 dBc | -3.58 ps | right |
| ss, 187.5 MHz | 3.26 ps | 0.62 mV | -38.7 dBc | -4.70 ps | right |
| ss, 250 MHz | 4.39 ps | 0.36 mV | -21.9 dBc | -8.16 ps | right |
| ff, 250 MHz | 2.03 ps | 1.08 mV | -29.3 dBc | | right |

With the early start the lock rows other than the spur hold at tt and ss at both reference ends and at ff
at 250 MHz (ff at 187.5 MHz was not run this way). The spur is left open at ss and ff at 250 MHz and close to its limit at tt, because the loop settles on its own lock point, a few
picoseconds early at the mux inputs. The late start of the present bench had not reached that point at
tt, which is why its spur read 4 dB better there. The bench keeps the late start until the early one
has been through a whole CI run.

## ff at 187.5 MHz

At ff and 187.5 MHz the bench keeps band 0, the only band that reaches 3.0 GHz, at about 0.48 V. The
transistor run loses a cycle before the PFD's release: its first compared error is -1296 ps (started
late) or -1318 ps (started early), and the bench stops. The held search runs' first laps swing by
+194 and -188 ps there. This is the first injection after a restart lost at ff, as in the modes bench
(doc/notes/modes-ff-first-injection-lost.md). The settling run at the same point also stops moving at
-27.4 ps, with vctrl falling by under 0.1 mV a cycle where the fit asks for about 2 mV, which we have not
explained yet. Both are open.
