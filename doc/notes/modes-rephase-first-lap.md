# Low time cut at the first injection after a re-phase

## What failed

The modes bench runs the whole core at 250 MHz with the pump held and vctrl on the preset near lock, and drives the controls as the logic does through start-up, loss of reference, a stuck and returning reference and every mode change. The restart edge of a re-phase only stretches, as intended, but the next reference edge, the first one injected into a running line, cuts the low time before it.

| corner | re-phase after | low time before the first injected edge | share of the period |
|---|---|---|---|
| tt | start-up | 52.3 ps | 20.8% |
| tt | loss of reference, the reference returning | 61.6 ps | 24.5% |
| tt | forced holdover | 60.9 ps | 24.2% |
| ss | start-up | 105.1 ps | 42.0% |
| ss | loss of reference, the reference returning | 111.8 ps | 44.7% |
| ss | forced holdover | 111.2 ps | 44.5% |

The limit is 40% (100 ps at 4 GHz). vctrl stays within 1.2 mV of the preset over the whole run, so the pump and preset play no part.

## Cause

The line starts the lap after a restart from a still state, and its periods reach 250 ps only after about six of them. After the restart from forced holdover at tt they are 267.2, 254.8, 252.9 and 251.2 ps, then within 0.3 ps of 250 ps. The natural edge of that lap so comes about 64 ps late at tt and about 14 ps late at ss, and the reference edge is injected that much early while the mux's ring input is still low. The loop bench saw the same slow first lap (doc/notes/loop-two-run.md). The re-phase keeps the restart edge whole, but the rule that every injected edge lands within 0.1 T early (25 ps at 4 GHz) does not hold for the first injection after it. Masking that injection would not help, because the slip stays in the ring's phase until an injection takes it out.

The restart after power-down at tt behaved differently. The first period after the restart edge was 335.7 ps, and the next reference edge was not injected at all, so that case shows no cut. We have not found why that first window was lost (compare doc/notes/select-first-window-3ghz.md).

## With vctrl one preset step higher

The bench holds vctrl 5 mV above the free ring's lock point, which is the lower end of where the preset search can leave it. A hand copy of the tt deck with vctrl one DAC step (19.4 mV) higher, at 0.6473 V, ran the free ring at 248.1 ps instead of 250.1 ps, and the first lap's slip was then taken up before the first injection:

| case at tt | vctrl 0.6280 V (bench) | vctrl 0.6473 V |
|---|---|---|
| start-up | 20.6% | 40.8% |
| loss of reference, the reference returning | 24.3% | 43.3% |
| forced holdover | 24.0% | 43.1% |
| power-down from injection | 41.6% | 33.3% |

The power-down case moves because the select's rise now lands at another phase of the ring (doc/notes/modes-open-cuts-high-time.md). At ff the same step does not save the first injection (doc/notes/modes-ff-first-injection-lost.md). A preset that runs the first lap fast by the slip would serve tt, but the slip differs from corner to corner and the loop must then remove the extra error.

## Status

Open. The slip comes from the delay line and its bias (cml_stage, inj_mux and the v2i's replica loop) starting from a still line, and the re-phase scheme injects on the first reference edge after the restart. The line must start its first lap within about 25 ps of a running lap, or the re-phase must bring the ring within that before it injects again.

A fixed raise of the preset through the re-phase was tried, with its figures, in doc/notes/modes-rephase-raised-preset.md.
