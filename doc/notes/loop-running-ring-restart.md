# Loop: the restart through a parked injection

## Design of the restart

The loop bench now restarts the core as the logic does. The line closes 1 ns into the run and the ring runs free, masked, on the preset DAC. On the falling reference edge before the alignment's sample align rises, on the next park rises and the line is unmasked, and on the one after the parked injection park falls. Three laps after the parked injection the preset switch opens, a charge of the capacitor's 2 pF times the trim moves vctrl from the DAC's level to 5 ps early of the fit's lock point (the DAC steps about 19 mV, which is about 30 ps of error), and the pump and the PFD are released. The DAC's level at the run's code comes from the two held runs, which sit on codes two apart. The bias check now reads the v2i replica before the line closes, because the running ring puts 2 to 12 mV of ripple on it.

## Failures

In CI's clean-clone run of 4214c8c the transistor runs at tt lock at both reference ends (2.70 and 3.17 ps over the last eight comparisons), with the spur at 187.5 MHz at -22.4 dBc against -30 dBc. At ss every whole-core run stops in its transient operating point with a time step too small, in the select's QR0MD2 at 250 MHz and in the bias cell's Q3 in the modes bench. At ff the held runs find no ring edge within a quarter period of the reference: the first lap after the parked injection runs 74 ps slow at ff (park_slip_mid), the next injection cuts a low time, and the ring loses its cycle, as the modes bench shows at 187.5 MHz.

## Fixes still to make

The ff failure needs the line's park slip under 0.1 T (injection_carry and park_slip rows). The ss operating point needs the same kind of work as select_window at ff: the new select and the counter's dynamic nodes put the first transient point of the whole core on the edge of convergence, and neither a 20 or 100 ps operating-point step nor a slower supply ramp helped in the power deck at tt with the hysteresis stage. No attempt on the ss deck itself was made.
