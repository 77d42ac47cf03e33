# Loop: a period step against the time-step model, and the loop gain fitted to it

## The time-step model

`sulma/model_analysis.py` now holds one time-step model of the loop, and every response comes from it:
the step responses, the jitter transfer, the bandwidth and the peaking. Lap n starts on the injected
edge, which is the reference edge plus c times the last lap's error e (natural edge less reference
edge), and lasts the ring's sixteen periods. After each comparison the pump takes K e off those periods.
With a still reference the error then obeys

    e(n+1) = (1 + c - K) e(n) - c e(n-1),

and with c = 0 it is the model we used before. The jitter transfer is the z-transform of the same
model over all output edges, and the tests hold it against a direct run with a sinusoidal reference.
The bandwidth is the -3 dB frequency of L = K z / (z^2 - (1 + c - K) z + c), which is how the ring's
period follows a step of the reference's period. With c = 0 it is the exact corner of
K / (1 - (1 - K) z^-1), about 0.15% above the -ln(1 - K) fref / 2 pi that we used before at K = 0.126.

| K, c | peaking | at |
|---|---|---|
| 0.135, 0 | 0.46 dB | 16 MHz |
| 0.135, -0.2 | 1.30 dB | 94 MHz |
| 0.135, -0.3 | 2.84 dB | 109 MHz |

These agree with the design review's figures (0.46, 1.3 and 2.8 dB near 110 MHz). A negative carry also
slows the loop, because the slow pole moves to about 1 - K / (1 - c).

A reference edge that comes late by s returns as 1, then c - K and so on, as a share of s. That is why a
phase step can't tell one K from another (design review, finding 39). A step of the reference's period
by s returns as 1, 1 + c - K and so on, which is (1 - K)^n with no carry, so the bench now uses that.

## The period step in the loop bench

At 250 MHz the transistor run goes on after its ten cycles in lock with the reference's period 20 ps
longer. The reference source is still the bench's PWL source with 50 ps edges through 100 Ohm. The
first reference edge after the step comes 20 ps late of the natural edge, well inside the select's
window, and then the loop takes the step up.

The loop is still settling a little when the step comes (at tt the errors before it go -1.14, -0.97,
-0.76, -0.61, -0.47 ps). Against the mean of the lock errors that drift reads as a faster decay. So the
bench fits the model's own settling (a lock point and two starting states) to the eight comparisons in
lock, with the model's K and c, and takes the response against the errors it expects without the step.
loop.agreement_pct is the largest difference of that response from the model's.

The fit for loop.gain_fit_error_pct takes the comparisons in lock and after the step together. At each
K and c on a grid that narrows around its best point, the lock point and the two starting states are
solved by linear least squares, and the K and c with the smallest residual are kept. With 0.2 ps rms of
noise on 18 comparisons, about the residual at tt, the fit returns K within 0.006 rms (4%), and with 1 ps
rms within 0.015 (11%). A first response that is not three times the run's settled error fails.

The model's K comes from the corner's measured pump law, capacitor and charge gain at the run's codes
and the free ring's slope, as before. The model's c is the line's carry, which the bench reads
from the corner's committed parameter file (`model/params/`). The model bench measures it with the
`line_lap` decks and fails when the committed file differs from its own measurement, and a file without
the key stops the loop bench.

## Figures

The runs are `signoff sim signoff/sulma.toml loop --corner CORNER --at fref=250e6`, each in the
folder of build/signoff/ that the table names: before_tt250 with the phase step before this change,
step_tt250 and step_ss250 with the period step and the first form of the fit, and final_tt250 and
final_ss250 with this change as committed.

| corner, run | step | model K, c | response, first four comparisons | agreement | fitted K, c | fit error |
|---|---|---|---|---|---|---|
| tt, before_tt250 | 20 ps of phase | 0.175, none | 0.993, -0.523, 0.025, -0.193 | 134.7% | | |
| ss, CI's clean-clone run of ddb6816 | 20 ps of phase | | | 91.9% | | |
| tt, step_tt250 | 20 ps of period | 0.175, 0 | 0.993, 0.542, 0.536, 0.433 | 28.2% | 0.207, -0.251 | 18.1% |
| tt, final_tt250 | 20 ps of period | 0.175, 0 | 1.039, 0.593, 0.591, 0.491 | 23.1% | 0.1767, -0.247 | 0.78% |
| ss, step_ss250 | 20 ps of period | 0.157, 0 | 1.127, 1.042, 0.897, 0.752 | 19.9% | 0.1343, +0.166 | 14.6% |
| ss, final_ss250 | 20 ps of period | 0.157, 0 | 1.126, 1.041, 0.896, 0.751 | 19.8% | 0.1522, +0.149 | 3.19% |

step_tt250 and step_ss250 took the response against the mean of the lock errors and fitted it alone,
and the fit read the loop's own settling as a faster decay. The same tables taken the new way give
K = 0.1762 and c = -0.249 at tt (0.66%) and K = 0.1526 and c = +0.152 at ss (2.8%) over ten
comparisons, and over the first eight 0.1767 and 0.1522, so the bench now stops eight comparisons
after the step. At tt the fit leaves 0.15 ps rms over the 18 comparisons.

At ff the bench gives no figure, because the second held search run stops at its operating point with a
time step too small in the bias cell's Q3 (build/signoff/final_ff250), as before this change (pending,
lock_corners).

The loop gain fitted from the transistor response lies within 0.8% of the model's at tt and 3.2% at ss.
So the model's K, built from the measured pump law, capacitor, charge gain and free-ring slope, is
the transistor loop's. The agreement row still misses at tt (23.1%) and meets at ss by 0.2%, and at
tt only because the model has no carry yet. The carry the fit finds is -0.25 at tt and +0.15 at ss, so
it changes sign between the corners. With c = -0.25 in the model the tt response above lies within 3.6%
of the model's, and with c = +0.15 the ss response within 12.1%, where the first comparison after the
step reads 1.126 of the step against the model's 1 for any K and c. These two were worked from the
runs' tables with the bench's own code and are not bench figures. Once the line's own bench measures c
at each corner, the bench reads it from the corner's parameters and the agreement row is held against
it.

The model bench's bandwidth and peaking now take the carry from the parameter file as well. With the
carry of 0 that the model bench writes until it is measured, the peaking is the same as before and the
bandwidth is the exact corner. At K = 0.135 the fit's carries would give 2.0 dB of peaking (-0.25, tt)
and 0.65 dB (+0.15, ss), against the specification's 0.5 dB.

## The real-number model

`model/sulma_line.sv` puts the carry on the first period after an injected edge: that period is longer
by `carry` times the last lap's error (natural edge less reference edge). Putting it on the injected edge
itself would need that edge to move back in time for a late natural edge. `model/sulma_parameters.sv`
requires the key, so a parameter file without it stops the run, and the model bench writes 0 until the
carry is measured. With 0 the logic bench still gives 0 failures over its 18 cases and one listed miss,
and tb_lock with the typical file prints the same lock time, vctrl and K as the model before this
change at 187.5 and 250 MHz. With -0.3 it locks at 250 MHz in the same time. The model bench at tt
(`signoff sim signoff/sulma.toml model --corner tt`, build/signoff/model_tt) wrote `carry 0` and gave a
lock time of 9.27 us, bandwidths of 4.275 and 6.045 MHz and 0.482 dB of peaking, against 4.27, 6.03 and
0.48 in the README, the bandwidths now being the exact corners.

## With the line's measured carry

The bench `line_lap` now measures the carry on the delay line (-0.337 at tt, -0.063 at ss and -0.545 at
ff), the model bench puts it into the parameter files, and the loop bench holds the period step against
it. CI's clean-clone run of a307c1a gave:

| corner | model K, c | agreement | fitted K, c | fit error |
|---|---|---|---|---|
| tt | 0.175, -0.337 | 10.4% | 0.1767, -0.247 | 0.78% |
| ss | 0.157, -0.063 | 25.6% | 0.1522, +0.149 | 3.19% |
| ff | no figure | | | |

The agreement row is now met at tt and misses at ss, where the closed loop's fitted carry (+0.149) and
the line's (-0.063) have opposite signs. The line's bench runs the line alone at 4 GHz with an ideal
select that falls 80 ps after the later edge, while the closed loop runs in band 6 at ss with the real
select, which falls about 109 ps after the later edge there (note 'Delay line: the injection carries
part of the last lap's error', section 'Cause'). We have not traced the difference further. The model
bench's bandwidth and peaking with the measured carry miss at tt and ff (3.11 and 2.51 MHz, 3.56 and
8.21 dB), so the carry must be designed out of the line.
