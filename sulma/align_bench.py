"""The align bench: where the reference lands after the counter is aligned to it on a line that runs free.

The whole core runs with the mask set, so nothing is injected, the pump held and vctrl on the preset near
16 fref. Align is raised once for each reference edge, and the reference's phase moves by a share of four
ring periods between edges, so the edges fall at every phase of the counter's f/4 clock. For each
alignment the figure is the lead X of the next reference edge at the mux's data inputs over the natural
edge of the lap whose window the new count opened. The next edge is taken as a reference at exactly 16
ring periods of that lap would place it, so the stepped phase and the ring's small frequency error stay
out of the figure.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import model_measure, spice
from .edges import MeasureError, crossings, read_table
from .loop_bench import GRID, band_levels, central_band, preset_for

ROOT = Path(__file__).resolve().parent.parent
PHASES = 8
EDGES_PER_REFERENCE = 16
STEP_PERIODS = 4
REF_EDGE = 50e-12
CONTROL_EDGE = 100e-12
OPEN_RELEASE = 0.5e-9
SETTLE_TIME = 40e-9
# 5 ps, as in the modes and loop benches. At 9.3 and 10 ps steps ngspice stopped with a time step too small in
# the serializer's input stage, and 10 ps moved the ring's period by 0.7%.
MAX_STEP = 5e-12
COLUMNS = ("time", "ring", "reference", "window", "tc", "restart")

# The core's ring runs about 0.5% slower than the free ring of the parameter file at tt (3.976 GHz for 4 GHz
# with 5 mV), which would take an eighth of the phase step off every step
LOCK_OFFSET = 0.018
# The ring must run this close to 16 fref, or the parameter file no longer describes the line
FREQUENCY_TOLERANCE = 0.03

# Align is high from this share of a reference period before each reference edge to this share after it. It
# must stay high until the load, which comes up to four ring periods, the counter's reference delay and half a
# clock period after the edge (0.51 of a period at ss and 4 GHz), since lowering it ends the restart. It rises
# after the previous edge's delayed fall (0.38 of a period before the edge at ss and 4 GHz).
ALIGN_BEFORE = 0.3
ALIGN_AFTER = 0.6


def schedule(fref, phases=PHASES):
    """Reference edges (start of each rise), align intervals and the run's end, all in seconds.

    The first edge comes twelve ring periods after the line closes, so that the 16 ring periods measured
    before the first natural edge are past the slow first laps of a line started from rest. Each later edge
    comes a period and a step of four ring periods over PHASES later, and the run ends a lap and a ring period after the last."""
    if phases < 1:
        raise MeasureError("no reference phase to run")
    period = 1 / fref
    ring = period / EDGES_PER_REFERENCE
    step = STEP_PERIODS * ring / phases
    first = OPEN_RELEASE + 12 * ring
    edges = [first + index * (period + step) for index in range(phases)]
    aligns = [(edge - ALIGN_BEFORE * period, edge + ALIGN_AFTER * period) for edge in edges]
    return edges, aligns, edges[-1] + period + ring


def reference_wave(edges, fref, vdd):
    """PWL points of the reference: one pulse of half a period from each edge."""
    high = 0.5 / fref - REF_EDGE
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6g} 0", f"{edge + REF_EDGE:.6g} {vdd}", f"{edge + REF_EDGE + high:.6g} {vdd}",
                   f"{edge + 2 * REF_EDGE + high:.6g} 0"]
    return " ".join(points)


def level_wave(intervals, vdd):
    """PWL points of a control that is high over each (start, end) interval."""
    points = ["0 0"]
    last = 0.0
    for start, end in intervals:
        if start <= last or end <= start + CONTROL_EDGE:
            raise MeasureError(f"control intervals overlap at {start * 1e9:.3f} ns")
        points += [f"{start:.6g} 0", f"{start + CONTROL_EDGE:.6g} {vdd}", f"{end:.6g} {vdd}",
                   f"{end + CONTROL_EDGE:.6g} 0"]
        last = end + CONTROL_EDGE
    return " ".join(points)


def operating_point(parameters, fref):
    """Band and preset that put the ring near 16 fref, from the corner's free-ring table."""
    target = EDGES_PER_REFERENCE * fref
    tables = {band: [parameters["ring"][(band, volts)] for volts in GRID] for band in range(model_measure.BANDS)}
    band = central_band(tables, target)
    return band, min(preset_for(tables[band], target) + LOCK_OFFSET, GRID[-1])


def first_after(edges, moment, limit, what):
    """The first edge after MOMENT, which must come within LIMIT."""
    later = edges[edges > moment]
    if not len(later) or later[0] - moment > limit:
        raise MeasureError(f"no {what} within {limit * 1e12:.0f} ps after {moment * 1e9:.3f} ns")
    return float(later[0])


def leads(table, aligns, fref, vdd):
    """For each align interval, (reference edge, natural edge, lap period, lead) in seconds.

    The restart is the fall of restartb inside the interval, and exactly one must occur there. The sampled
    reference edge is the last one at the mux's data inputs before it. The new count's tc is the first rise
    after the restart (the load itself never raises tc), its window the first window rise after that, and the
    natural edge the first rise of the mux's ring input after the window. The lap period is the mean of the
    16 ring periods up to the natural edge, and the lead is the reference edge plus 16 of them less the
    natural edge."""
    time = table["time"]
    period = 1 / fref
    restarts = crossings(time, table["restart"], vdd / 2, rising=False)
    references = crossings(time, table["reference"], 0.0)
    tcs = crossings(time, table["tc"], vdd / 2)
    windows = crossings(time, table["window"], 0.0)
    ring = crossings(time, table["ring"], 0.0)
    found = []
    for start, end in aligns:
        inside = restarts[(restarts > start) & (restarts < end)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} restarts while align was high from {start * 1e9:.3f} ns, expected 1")
        restart = float(inside[0])
        earlier = references[references < restart]
        if not len(earlier) or restart - earlier[-1] > period / 2:
            raise MeasureError(f"no reference edge at the mux within half a period before the restart at "
                               f"{restart * 1e9:.3f} ns")
        reference = float(earlier[-1])
        tc = first_after(tcs, restart, period / 2, "tc rise")
        window = first_after(windows, tc, period / 2, "window rise")
        natural = first_after(ring, window, period / EDGES_PER_REFERENCE, "ring edge")
        index = int(np.searchsorted(ring, natural))
        if index < EDGES_PER_REFERENCE:
            raise MeasureError(f"fewer than {EDGES_PER_REFERENCE} ring edges before the natural edge at "
                               f"{natural * 1e9:.3f} ns")
        lap = (natural - ring[index - EDGES_PER_REFERENCE]) / EDGES_PER_REFERENCE
        found.append((reference, natural, lap, reference + EDGES_PER_REFERENCE * lap - natural))
    return found


def phase_gap(found):
    """Largest gap between the phases, each lead taken modulo four lap periods, around the circle of four
    periods: under half of the four periods when eight phases spread over them."""
    if len(found) < 2:
        raise MeasureError("fewer than two phases to space")
    steps = np.array([STEP_PERIODS * entry[2] for entry in found])
    positions = np.sort(np.array([entry[3] for entry in found]) % steps)
    circle = float(np.mean(steps))
    return float(np.max(np.diff(np.concatenate([positions, [positions[0] + circle]]))))


def figures(found, fref):
    """Smallest and largest lead, the largest less four lap periods, the largest gap between phases and the
    ring's mean frequency."""
    if not found:
        raise MeasureError("no alignment to judge")
    lead = np.array([entry[3] for entry in found])
    laps = np.array([entry[2] for entry in found])
    frequency = 1 / np.mean(laps)
    target = EDGES_PER_REFERENCE * fref
    if abs(frequency / target - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"the ring ran at {frequency / 1e9:.3f} GHz, not near {target / 1e9:.3f} GHz; the corner's "
                           f"parameter file no longer describes the line")
    latest = int(np.argmax(lead))
    return {"lead_min": float(lead.min()), "lead_max": float(lead.max()),
            "lead_max_less_step": float(lead[latest] - STEP_PERIODS * laps[latest]), "gap": phase_gap(found),
            "ring_hz": float(frequency)}


def run(folder, common, fref, parameters, name="align"):
    """The core through PHASES alignments. Returns the leads and the figures."""
    vdd = common["VDD"]
    band, preset = operating_point(parameters, fref)
    print(f"band {band}, preset {preset:.4f} V from the corner's parameter file")
    edges, aligns, stop = schedule(fref)
    values = common | {
        "NAME": name, "PRESET": f"{preset:.6g}", "SETTLE_TIME": f"{SETTLE_TIME:.4g}", "STOP": f"{stop:.6g}",
        "STEP": f"{MAX_STEP:.4g}", "REF": reference_wave(edges, fref, vdd),
        "REF_EN": level_wave([(OPEN_RELEASE, stop + 1e-9)], vdd),
        "OPEN": f"0 {vdd} {OPEN_RELEASE:.6g} {vdd} {OPEN_RELEASE + CONTROL_EDGE:.6g} 0",
        "ALIGN": level_wave(aligns, vdd), **band_levels(band, vdd),
    }
    spice.run(folder / f"{name}.sp", spice.fill(ROOT / "benches/align.sp", values), minutes=20)
    found = leads(read_table(folder / f"{name}.txt", COLUMNS), aligns, fref, vdd)
    return found, figures(found, fref)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    fref = float(os.environ.get("SIGNOFF_FREF") or 250e6)
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "VDD": float(os.environ["SIGNOFF_VDD"]), "VCC": float(os.environ["SIGNOFF_VCC"])}
    try:
        parameters = model_measure.read_parameters(model_measure.committed_file(os.environ["SIGNOFF_CORNER"]))
        found, result = run(folder, common, fref, parameters)
    except (spice.SimulationError, MeasureError, model_measure.ParameterError) as error:
        print(f"align: {error}", file=sys.stderr)
        return 1

    for index, (reference, natural, lap, lead) in enumerate(found):
        print(f"phase {index}: reference at the mux {reference * 1e9:.4f} ns, natural edge {natural * 1e9:.4f} ns, "
              f"lap period {lap * 1e12:.2f} ps, lead {lead * 1e12:+.1f} ps")
    print(f"ring_ghz = {result['ring_hz'] / 1e9:.6g}")
    print(f"lead_min_ps = {result['lead_min'] * 1e12:.6g}")
    print(f"lead_max_ps = {result['lead_max'] * 1e12:.6g}")
    print(f"lead_max_less_step_ps = {result['lead_max_less_step'] * 1e12:.6g}")
    print(f"phase_gap_ps = {result['gap'] * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
