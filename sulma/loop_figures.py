"""Figures of the closed-loop runs: phase error at the PFD, offset at the mux, control drift, spur, power,
edge count, and the response to a reference phase step against the model's.

Reads the tables that the loop decks write with wrdata (single time scale).
"""

import numpy as np

from .edges import MeasureError, crossings, phase_errors, spread, spur_dbc, worst

COLUMNS = ("time", "ref_pfd", "ring_pfd", "vctrl", "out_diff", "i_vcc", "i_vdd", "ref_mux", "ring_mux")
SETTLE_COLUMNS = ("time", "ref_pfd", "ring_pfd", "vctrl", "ref_mux", "ring_mux")
SETTLED_CYCLES = 8
EDGES_PER_REFERENCE = 16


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


def step_response(errors, lock_point, step):
    """Errors after a reference phase step, as a share of the step: 1 on the first comparison after a step
    of the reference by STEP seconds, decaying to 0 as the loop takes it up. A late reference step makes the
    ring edge early, so the share is (error - lock point) / -step."""
    if step == 0:
        raise MeasureError("a phase step of zero has no response")
    return (np.asarray(errors, dtype=float) - lock_point) / -step


def model_step_response(gain, cycles):
    """The discrete-time MDLL model's response to a phase step: the error decays by (1 - K) a reference cycle."""
    if not 0 < gain < 2:
        raise MeasureError(f"loop gain {gain:.3g} is outside the model's stable range")
    return (1 - gain) ** np.arange(cycles)


def agreement_pct(measured, gain):
    """Largest difference of a measured step response from the model's, as a share of the step, in percent."""
    measured = np.asarray(measured, dtype=float)
    if len(measured) < 4:
        raise MeasureError(f"{len(measured)} comparisons after the step, need 4")
    return float(np.max(np.abs(measured - model_step_response(gain, len(measured))))) * 100
