# Phase step: the transistor loop against the discrete-time model

## What failed

The loop bench steps the reference's phase by 20 ps at 250 MHz and compares the next ten errors, as a
share of the step, with the model's (1 - K)^n. The row model_agreement allows 20% at the largest
difference. At tt it has stayed between 120% and 130% through every change of the loop:

| loop | K of the model | measured response, first four cycles | agreement |
|---|---|---|---|
| PFD released 1.5 periods after the restart, K about 0.35 | 0.346 | 1, -0.64, ... | 126% |
| PFD released 3.5 periods after the restart | 0.346 | | 129% |
| K set for 0.135 with the charge gain taken as 2.06, sixteen cycles, start 5 ps early | 0.165 | 1.031, -0.461, 0.078, -0.124 | 129.6% |

The last line is the tt run at 250 MHz in doc/notes/loop-start-and-gain.md (the 5 ps early, sixteen
cycle column). The model's response for that run is 1, 0.835, 0.698, 0.583.

## A carry in the model

The injection carries part of each lap's error into the next lap with the opposite sign
(doc/notes/loop-restart-laps.md). With a carry c, the error obeys
e(n+1) = (1 - K - c) e(n) + c e(n-1). A least-squares fit of that form to the measured cycles from the
second on gives 1 - K - c = 0.569 and c = 0.336, poles at 0.930 and -0.361, so K = 0.095. The held search
runs of the same bench show a similar carry with the pump idle: after the restart at tt their laps come
back towards their own level by -0.36, -0.20 and -0.38 of the previous lap's distance.

The first cycle after the step does not fit that form. It needs 1 - K - c = -0.46, so c is about 1.3 for
a 20 ps error, against 0.34 for the few picoseconds of the later cycles. A linear carry of 0.34 gives
0.495 on the first cycle against the measured -0.461, which alone is a difference of 96%. The carry grows
with the error's size near lock, and the model's linear blocks can't follow it, so we have not put a
carry into the model.

## Status

Open. The row needs either an injection whose carry stays small and linear (the mux and the first stage
starting a lap the same way whatever the error), or a model of the carry's dependence on the error
measured from the line's own bench.

The linear carry fits after all once the step model is the right one. In the sign of the design review
(e(n+1) = (1 + c - K) e(n) - c e(n-1)) the fit above is c = -0.336 and K = 0.095, and a reference
step's second comparison is c - K, -0.43 against the -0.46 measured, not the 1 - K that the old model
compared it with. The bench now uses a step of the reference's period, and the model and the fit are
in doc/notes/model-step-and-fitted-gain.md.
