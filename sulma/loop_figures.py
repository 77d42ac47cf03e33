"""Figures of a closed-loop transient: phase error at the PFD, offset at the mux, control drift, spur and power.

Reads the table that the loop deck writes with wrdata (single time scale) and prints
"name = value" lines for signoff.
"""

import argparse
import math
import sys

import numpy as np

from .edges import MeasureError, crossings, phase_errors, read_table, spread, spur_dbc, worst

COLUMNS = ("time", "ref_pfd", "ring_pfd", "vctrl", "out_diff", "i_vcc", "i_vdd", "ref_mux", "ring_mux")
SETTLED_CYCLES = 8


def first_error(table, fref, vdd, start):
    """Phase error of the first comparison after START."""
    period = 1 / fref
    reference = crossings(table["time"], table["ref_pfd"], vdd / 2)
    reference = reference[(reference > start) & (reference < table["time"][-1] - period / 4)]
    if not len(reference):
        raise MeasureError(f"no whole comparison after {start * 1e9:.1f} ns")
    return phase_errors(reference[:1], crossings(table["time"], table["ring_pfd"], vdd / 2), period / 4)[0]


def figures(table, fref, vdd, vcc, start):
    period = 1 / fref
    level = vdd / 2
    time = table["time"]
    reference = crossings(time, table["ref_pfd"], level)
    ring = crossings(time, table["ring_pfd"], level)
    reference = reference[reference > start]
    if len(reference) < SETTLED_CYCLES + 2:
        raise MeasureError(f"{len(reference)} reference edges after {start * 1e9:.1f} ns, need {SETTLED_CYCLES + 2}")

    # Last whole cycles only: a cut-off final edge would leave its partner out
    reference = reference[reference < time[-1] - period / 4]
    errors = phase_errors(reference, ring, period / 4)
    settled = errors[-SETTLED_CYCLES:]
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
        "initial_error_ps": abs(errors[0]) * 1e12,
        "settled_error_ps": abs(worst(settled)) * 1e12,
        "mux_offset_ps": float(np.mean(offsets)) * 1e12,
        "vctrl_drift_mv": spread(control) * 1e3,
        "spur_dbc": spur_dbc(output, 16),
        "power_mw": watts * 1e3,
    }, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("--fref", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vcc", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="first reference edge to pair, seconds")
    parser.add_argument("--prefix", default="")
    arguments = parser.parse_args(argv)
    try:
        found, errors = figures(read_table(arguments.table, COLUMNS), arguments.fref, arguments.vdd, arguments.vcc, arguments.start)
    except MeasureError as error:
        print(f"loop figures: {error}", file=sys.stderr)
        return 1
    for cycle, error in enumerate(errors):
        print(f"cycle {cycle}: phase error {error * 1e12:+.2f} ps")
    for name, value in found.items():
        print(f"{arguments.prefix}{name} = {value:.6g}" if math.isfinite(value) else f"{arguments.prefix}{name} = nan")
    return 0


if __name__ == "__main__":
    sys.exit(main())
