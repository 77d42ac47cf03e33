# Backstop ahead of a late reference at ff

## What failed

The backstop is q2 (taken on the fall of t2, one delay ahead of the natural edge) through two 100 uA buffers loaded with cap_cmim. With 3.2 um caps it closed sel 106 ps after the natural edge at ff and 4 GHz. That is more than the 81 ps the window rules ask for, but a reference 50 ps late sets its gate about 72 ps after the natural edge at ff, and the missed flop, which takes the gate's level on the backstop's rise, saw it too late. select_window at ff flagged that window as missed although the reference was injected.

## Cause

The rule of 50 ps plus one delay only says when sel may close. The missed flop needs the reference gate's level to have reached it before the backstop rises, which adds the gate's latency, the gset buffer and the flop's setup.

## Fix

The caps are now 4.5 um square. At ff and 4 GHz the backstop closes sel 162 ps after the natural edge and the late reference is not flagged, and at ss it closes 310 ps after it. A longer backstop only stretches the cycle of a missed window, because the ring node stays high while sel holds the line on a reference that is low.

We looked first at a backstop flop clocked by a later tap edge. That cannot work, because with sel high and the reference missing the mux output stays low, the ring stops, and no tap edge comes after the natural edge.
