# Model lock time: one pump code step at tt and 250 MHz

## What failed

We tried to shorten the model bench's free-ring run, which takes about 170 of the bench's 260 CPU seconds
at tt. With 4 ns segments instead of 6 ns, and the first point after a band change run three times, the
ring table moved by up to 0.61% (band 7 at 0.8 V) and 0.19% rms. At 250 MHz the logic's count then
picked pump code 35 instead of 34, K at lock went from 0.138 to 0.142, and the model's lock time went
from 6.96 us to 11.34 us, over the 10 us of the lock_time row. With 4 ns segments and the band-change
point run twice, the count at 187.5 MHz moved from code 18 to 20 and bandwidth_min_mhz from 4.25 to
4.42 MHz, while the lock time stayed at 9.27 us.

| run (`signoff sim signoff/sulma.toml model --corner tt`) | codes (187.5 / 250 MHz) | lock time | bandwidth min / max | peaking |
|---|---|---|---|---|
| 6 ns segments, as kept | 18 / 34 | 9.27 us | 4.25 / 5.91 MHz | 0.474 dB |
| 4 ns, band-change point twice | 20 / 34 | 9.28 us | 4.42 / 5.91 MHz | 0.474 dB |
| 4 ns, band-change point three times | 19 / 35 | 11.34 us | 4.35 / 6.08 MHz | 0.485 dB |

## Cause

Not found yet. The band, the preset code and the lock point (0.61 V) are the same in all three runs, so one
pump code step alone adds 4.4 us, about 550 control cycles, before the lock detector's 64 quiet cycles
come. We have not looked at the model's error against the PFD's early and late flags over those runs.

## What was kept

The free ring keeps its 6 ns segments, and the shorter run is not used. The lock time at tt and 250 MHz
sits one pump code away from a figure over its limit, so a small change in any block parameter can move
the row. The model bench only drops the two 50 ps offsets of its PFD and pump deck, which no parameter
uses, and its figures at tt are unchanged.
