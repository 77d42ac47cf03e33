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
and the free ring's slope, as before. The model's c is read from the corner's parameters under the key
`carry`. No bench measures it yet, so the bench takes 0 and says so.

## Figures

Runs of `signoff sim signoff/sulma.toml loop --corner CORNER --at fref=250e6`, in
build/signoff/before_tt250 (the phase step, before this change), build/signoff/step_tt250 (ten
comparisons after a period step, with the lock point taken as the lock errors' mean), and the runs named
below with this change.

