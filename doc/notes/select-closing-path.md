# Select closed too slowly by the reference gate

## What failed

In the first cut of the new select, the reference gate and the backstop were combined in a two-input OR of their own, whose output then went into the sel OR as a fourth input. At tt and 4 GHz sel fell 94 ps after the reference edge, three delays instead of about one. The ring node falls four delays (125 ps) after the injected edge, so that left 31 ps at tt and nothing at ss, where the same path is about 40% slower. A sel that falls after the ring node has fallen cuts the high time of the injected cycle.

## Cause

The closing path ran through the reference gate's follower, the extra OR and the sel OR, each with its own 1 to 1.5 kOhm node.

## Fix

The reference gate's follower (grf) and the backstop's follower (bsf) now drive level 2 devices in the tail of the sel OR itself, beside the open device, against a level 2 copy of the OR threshold (vref2). Either one steers the whole tail to sel_p, so sel falls one gate after the follower. The sel OR is back to three level 1 inputs (window, skip, mask), which also eases the leakage at 125 C described in the OR threshold note. At 4 GHz sel now falls 62 ps (ff), 81 ps (tt) and 109 ps (ss) after the reference edge, on time or 50 ps late, which leaves 16 ps at ss before the ring node falls.

The ring gate has a follower of the same size in the select that drives nothing, so that both gates see the same load.
