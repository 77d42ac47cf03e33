# pfd: a reset long enough for the pump, and identical halves

## Design

The reset loop now has a delay in it. The ratioed NAND of the loop nodes drives its own node (rsta), and rsta reaches rstb through two inverters. The first inverter pulls up through a 0.3u/0.2u pmos into the second inverter's 4u of gate, and that edge sets the reset. Its 1u nmos releases the loop quickly once both loop nodes are low. The second inverter (2u/2u) drives the reset inverter and the u1 pull-ups. The clear input now pulls rsta low, so it still only has to outrun the NAND's 0.3u load. The reset inverter's pull-down (MN85) is 1u instead of 0.3u, so rst falls well before the next edge.

Both halves are identical. The up reset nmos (MN27) is 10u like dn's, and upb and dnb are both 1u/0.5u inverters. The pump no longer uses upb and dnb (charge_pump-one-edge-drivers.md), so up and dn see the same load, and the trim that used to balance the two areas is gone.

## Reset and on-time

pfd_reset, with the pump at code 55 as the load (build/signoff/reset_tt, reset_ss and reset_ff):

| figure | tt | ss | ff |
|---|---|---|---|
| reset_ps | 326 | 449 | 238 |
| swing_at_zero | 1.020 | 1.018 | 1.019 |
| gain_spread_pct | 0.24 | 0.06 | 0.57 |
| gain_mean | 0.996 | 0.995 | 0.993 |
| area_0_ps | +0.33 | +0.29 | +0.35 |
| power_uw | 247 | 213 | 290 |

The power bench at tt gives 58.2 mW in all, of which the PFD takes 0.24 mW and the pump 0.71 mW (build/signoff/power_tt).

The pump is on for the reset in every comparison. At 250 MHz that is 8.2% of the reference period at tt, 11.2% at ss and 5.9% at ff, and at 187.5 MHz 6.1%, 8.4% and 4.5%. The first cut's 67 ps reset was 1.7% at tt and 250 MHz, so the pump's share of the noise budget grows by about the ratio of the on-times.

The delay inverter's pmos follows the slow corner closely, so the reset spreads by 1.9 between ff and ss. A delay that tracks the pump's own switching would give less spread.

## Shortest reset

The delay pmos was stepped with the cell's drivers in a hand run at tt, code 73 and vctrl 0.6 V (offsets 0, ±5, ±20 and ±50 ps, the pfd_charge stimulus). The width is that of up at half supply at zero offset.

| delay pmos | pulse width (ps) | charge gain, lowest to highest |
|---|---|---|
| 0.6u/0.13u | 183 | 1.07 to 1.29 |
| 0.45u/0.13u | 207 | 1.04 to 1.17 |
| 0.3u/0.15u | 279 | 1.01 to 1.06 |
| 0.3u/0.2u (the cell) | 327 | 1.00 to 1.04 |

The cell's reset is the shortest of these that holds 0.95 to 1.05 there, at tt and code 73 only. With the cell's reset the gain misses at code 41 and at ss and ff, because of the pump's dummy buffer (charge_pump-one-edge-drivers.md), and a longer reset (0.3u/0.3u) at ss did not close that gap. Note that the pump's two driver stages take 74 to 110 ps from an edge of up or dn to the switch gates at tt, a large part of each pulse.

The release is unchanged in kind. After both loop nodes fall, rsta rises through the 0.3u load, which now carries only the first delay inverter, and rst stays high for about 0.52 ns at tt in the pfd_charge stimulus (a hand run, code 73). That leaves more than 3 ns of the 4 ns period for the next edges.
