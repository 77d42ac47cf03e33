# Opening the line cuts the high time in progress

## What failed

Power-down and the re-phase both open the line with the reference gated low, and the output is meant to stop low after a whole high time. In the modes bench the output's last high time is cut whenever the select's rise lands while the ring's edge is in flight.

| corner | case | select rise, after the output's last rising edge | last high time | share of the period |
|---|---|---|---|---|
| tt | power-down from injection | 32 ps | 105.9 ps | 42.1% |
| ss | power-down from injection | 21 ps | 100.0 ps | 40.0% |
| ss | re-phase on the reference's return, from holdover | 36 ps before it | 46.8 ps | 18.7% |

In the last case the ring's rising edge had already passed the mux when sel rose, so it reached the output, and the low reference followed it through the line 47 ps later.

## Cause

In the select, open forces sel high through the output OR at once, with no retiming on the ring. The open edge comes from cfg_clk (power-down) or the control clock (re-phase), and neither has a fixed phase against a ring that runs free in holdover or against the mux's output. From the source edge to the select's rise takes 0.46 to 0.57 ns at tt and 0.52 to 0.66 ns at ss through the 1 kOhm source, cmos2cml_static and the OR. Every phase occurs on the chip, so the shortest high time can approach a runt. The bench puts the power-down writes where the select rises about 30 ps after an output rising edge at tt, and the re-phase's open falls where the logic's clock puts it.

The model's line (doc/notes/model-stuck-high-on-open.md) completes the high time before it stops, which the transistor select does not do.

## Status

Open. The select must retime open on the ring, so that sel rises only while the mux's ring input is low (for example in the window's own low phase), or the logic must open the line only at a known ring phase. The select is not changed here.

The select now passes open through a master and a slave clocked by t2, so sel rises on the window's clock edge while the ring node is low ('Select: close on both gates, retimed open and the parked backstop'). The modes bench has not been run with it.
