"""Figures of the closed-loop runs: phase error at the PFD, offset at the mux, control drift, spur, power,
edge count, and the response to a step of the reference's period against the model's.

Reads the tables that the loop decks write with wrdata (single time scale).
"""

import math

import numpy as np

from . import model_analysis
from .edges import MeasureError, crossings, phase_errors, spread, spur_dbc, worst

COLUMNS = ("time", "ref_pfd", "ring_pfd", "vctrl", "out_diff", "i_vcc", "i_vdd", "ref_mux", "ring_mux")
SETTLE_COLUMNS = ("time", "ref_pfd", "ring_pfd", "vctrl", "ref_mux", "ring_mux")
SETTLED_CYCLES = 8
EDGES_PER_REFERENCE = 16

# Step fit: at least this many comparisons after the step and in lock before it, a first response this many
# times the settled error, a gain above MINIMUM_GAIN, and a grid of FIT_POINTS a side narrowed by five
# FIT_ROUNDS times
MINIMUM_STEP_CYCLES = 6
MINIMUM_LOCK_CYCLES = 4
MINIMUM_GAIN = 0.01
STEP_MARGIN = 3
FIT_POINTS = 15
FIT_ROUNDS = 5


def comparisons(table, fref, vdd, start, stop=None):
    """Reference edges at the PFD after START (and before STOP) and the ring edge error of each.

    The last reference edge is left out when it lies within a quarter period of the table's end, where its
    ring partner may be cut off.
    """
    period = 1 / fref
    time = table["time"]
    end = time[-1] - period / 4 if stop is None else min(stop, time[-1] - period / 4)
    reference = crossings(time, table["ref_pfd"], vdd / 2)
    reference = reference[(reference > start) & (reference < end)]
    if not len(reference):
        raise MeasureError(f"no whole comparison between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return reference, phase_errors(reference, crossings(time, table["ring_pfd"], vdd / 2), period / 4)


def first_error(table, fref, vdd, start):
    """Phase error of the first comparison after START."""
    return comparisons(table, fref, vdd, start)[1][0]


def settled(errors):
    """The last SETTLED_CYCLES errors, which the lock rows judge."""
    if len(errors) < SETTLED_CYCLES + 1:
        raise MeasureError(f"{len(errors)} comparisons, need {SETTLED_CYCLES + 1}")
    return errors[-SETTLED_CYCLES:]


def settling(table, fref, vdd, start):
    """Figures of a run that starts from a preset with a phase error: its first error, its largest error over the
    last cycles, its lock point (their mean) and the control voltage there."""
    reference, errors = comparisons(table, fref, vdd, start)
    last = settled(errors)
    return {
        "initial_error_ps": abs(errors[0]) * 1e12,
        "settled_error_ps": abs(worst(last)) * 1e12,
        "lock_point_ps": float(np.mean(last)) * 1e12,
        "vctrl": float(np.mean(np.interp(reference[-SETTLED_CYCLES:], table["time"], table["vctrl"]))),
    }, errors


def count_errors(reference, output):
    """Reference periods that do not hold exactly EDGES_PER_REFERENCE output edges."""
    found = np.histogram(output, bins=reference)[0]
    return int(np.sum(found != EDGES_PER_REFERENCE))


def figures(table, fref, vdd, vcc, start, stop=None):
    """Figures of a run in lock over its last SETTLED_CYCLES comparisons before STOP."""
    period = 1 / fref
    time = table["time"]
    reference, errors = comparisons(table, fref, vdd, start, stop)
    settled(errors)
    control = np.interp(reference[-SETTLED_CYCLES - 1:], time, table["vctrl"])

    window = (time >= reference[-SETTLED_CYCLES - 1]) & (time <= reference[-1])
    output = crossings(time[window], table["out_diff"][window], 0.0)

    # Injection offset where the edges meet: the natural edge at the mux's ring input less the reference edge at
    # its reference input, each ring edge within half a ring period of its reference edge
    injected = crossings(time[window], table["ref_mux"][window], 0.0)
    natural = crossings(time, table["ring_mux"], 0.0)
    offsets = phase_errors(injected, natural, period / 32)
    power = -(vcc * table["i_vcc"][window] + vdd * table["i_vdd"][window])
    watts = np.trapezoid(power, time[window]) / (time[window][-1] - time[window][0])

    return {
        "settled_error_ps": abs(worst(errors[-SETTLED_CYCLES:])) * 1e12,
        "mux_offset_ps": float(np.mean(offsets)) * 1e12,
        "vctrl_drift_mv": spread(control) * 1e3,
        "spur_dbc": spur_dbc(output, EDGES_PER_REFERENCE),
        "power_mw": watts * 1e3,
        "count_errors": count_errors(injected, output),
    }, errors


def settling_basis(gain, carry, count):
    """Columns that span the errors of a loop left to itself over COUNT comparisons: a lock point, and the
    time-step model's own settling from two starting states (span and last error)."""
    return np.column_stack([np.ones(count)] + [model_analysis.time_step(gain, np.zeros(count + 1), carry, start=span,
                                                                          last=last)[1]
                                               for span, last in ((1.0, 0.0), (0.0, 1.0))])


def without_step(lock, gain, carry, cycles):
    """The errors that the loop would have made over CYCLES comparisons after LOCK, with no step: a lock point and
    the model's own settling fitted to the comparisons in LOCK, carried on."""
    lock = np.asarray(lock, dtype=float)
    basis = settling_basis(gain, carry, len(lock) + cycles)
    coefficients, *_ = np.linalg.lstsq(basis[:len(lock)], lock, rcond=None)
    return basis[len(lock):] @ coefficients


def step_response(errors, baseline, step):
    """Errors after a step of the reference's period, as a share of the step: 1 on the first comparison after
    the period grows by STEP seconds, decaying to 0 as the loop takes it up. A late reference edge makes the
    ring edge early, so the share is (error - baseline) / -step, where the baseline is the lock point or the
    errors that the loop would have made without the step."""
    if step == 0:
        raise MeasureError("a step of zero has no response")
    return (np.asarray(errors, dtype=float) - baseline) / -step


def model_step_response(gain, cycles, carry=0.0):
    """The time-step model's response to a step of the reference's period, (1 - K)^n with no carry."""
    return model_analysis.frequency_step_response(gain, cycles, carry)


def agreement_pct(measured, gain, carry=0.0):
    """Largest difference of a measured step response from the model's, as a share of the step, in percent."""
    measured = np.asarray(measured, dtype=float)
    if len(measured) < MINIMUM_STEP_CYCLES:
        raise MeasureError(f"{len(measured)} comparisons after the step, need {MINIMUM_STEP_CYCLES}")
    return float(np.max(np.abs(measured - model_step_response(gain, len(measured), carry)))) * 100


def check_step(lock, after, step, settled):
    lock, after = np.asarray(lock, dtype=float), np.asarray(after, dtype=float)
    if len(after) < MINIMUM_STEP_CYCLES or len(lock) < MINIMUM_LOCK_CYCLES:
        raise MeasureError(f"{len(lock)} comparisons in lock and {len(after)} after the step, need "
                           f"{MINIMUM_LOCK_CYCLES} and {MINIMUM_STEP_CYCLES}")
    if not (np.all(np.isfinite(lock)) and np.all(np.isfinite(after)) and math.isfinite(settled)):
        raise MeasureError("a comparison or the settled error is not a number")
    departure = (after[0] - np.mean(lock)) / -step
    if departure < STEP_MARGIN * abs(settled / step):
        raise MeasureError(f"the step's first response, {departure:.3f} of the step, does not stand {STEP_MARGIN} "
                           f"times above the settled error ({abs(settled / step):.3f} of the step)")
    return lock, after


def fit_gain(lock, after, step, settled):
    """K, the carry c and the lock point that explain the comparisons in LOCK and AFTER a step of the reference's
    period by STEP in least squares: the lock point and the loop's own settling (linear, solved at each K and c)
    plus the model's response to the step. K and c come from a grid that narrows around its best point. SETTLED
    is the run's own settled error: the step's first response must stand STEP_MARGIN times above it."""
    lock, after = check_step(lock, after, step, settled)
    errors = np.concatenate([lock, after])

    def misfit(gain, carry):
        try:
            target = errors + np.concatenate([np.zeros(len(lock)), step * model_step_response(gain, len(after), carry)])
            basis = settling_basis(gain, carry, len(errors))
        except MeasureError:
            return math.inf, 0.0
        coefficients, *_ = np.linalg.lstsq(basis, target, rcond=None)
        return float(np.sum((basis @ coefficients - target) ** 2)), float(coefficients[0])

    gain, carry = 0.3, 0.0
    gain_span, carry_span = 0.3, 0.7
    for _ in range(FIT_ROUNDS):
        grid = [(misfit(k, c), k, c) for k in np.linspace(gain - gain_span, gain + gain_span, FIT_POINTS)
                for c in np.linspace(carry - carry_span, carry + carry_span, FIT_POINTS) if k > 0]
        (best, lock_point), gain, carry = min(grid, key=lambda item: item[0][0])
        if not math.isfinite(best):
            raise MeasureError("no stable loop fits the step response")
        gain_span, carry_span = gain_span / 5, carry_span / 5
    if not MINIMUM_GAIN < gain < 0.6 - gain_span or abs(carry) > 0.7 - carry_span:
        raise MeasureError(f"the fit ends at the edge of its range (K {gain:.3f}, c {carry:.3f}), so the response "
                           f"does not decay as a loop's")
    return gain, carry, lock_point


def gain_fit_error_pct(fitted, model):
    """The fitted K against the model's, in percent of the model's."""
    if not model > 0:
        raise MeasureError(f"the model's loop gain {model!r} is not positive")
    return abs(fitted - model) / model * 100
