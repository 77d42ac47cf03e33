"""Injection offset of the mux, both edge gates, both converters, the PFD and the pump, for one mismatch seed.

Each transient drives the mux's two data inputs through a few comparisons, the reference edge moved against
the natural edge by a different skew in each. The skew at which the pump's net charge over a reference
period crosses zero is where the loop would lock. A first run at two wide skews finds it roughly, and a
second run for each control voltage repeats the comparison 4 ps either side of that, so its pump sees
pulses close to those of lock. The offset adds the mux's reference-to-output delay less its ring-to-output
delay, so it is the injected edge at the mux output less the edge that the ring would have given there.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .edges import MeasureError, crossings, read_table, worst

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("time", "ring", "ref", "out", "current", "ref_pfd", "ring_pfd")
CONTROLS = (3, 6, 9)

# A 4 GHz ring against a 250 MHz reference, band 5 and the loop's pump code at tt. The comparisons come
# every 2.5 ns to save run time; the pump's idle current makes up the rest of each 4 ns reference period.
RING_PERIOD = 250e-12
REF_PERIOD = 16 * RING_PERIOD
BENCH_PERIOD = 10 * RING_PERIOD
EDGE = 25e-12
SOURCE_R = 250
BAND = 5
CODE = 55
SWING = 0.3

# Every run starts with a warm-up comparison, which is not used: the first comparison after the PFD's clear
# gives almost no net charge whatever the skew. The fine runs warm up at the rough zero. The ring input
# toggles only around the comparisons, to save run time.
FIRST_EDGE = RING_PERIOD / 2 + 4 * RING_PERIOD
COARSE_SKEWS = (-16e-12, 16e-12)
FINE_STEP = 4e-12
SKEW_LIMIT = 40e-12
# A quarter of the smallest charge per skew seen at tt (0.12 fC/ps at 0.3 V); less means a dead comparison
MIN_SLOPE = 0.03e-15 / 1e-12
RING_BEFORE = 4
RING_AFTER = 1
STEP, MAX_STEP = "1p", "5p"

# Window and select rise a quarter ring period ahead of the natural edge; the select falls while both inputs
# are high, the window with the clear, and the clear ends about half a nanosecond before the next window
WINDOW_LEAD = RING_PERIOD / 4
SELECT_FALL = 100e-12
CLEAR_RISE = 1.2e-9
CLEAR_FALL = 2.0e-9
IDLE = (-0.45e-9, -0.1e-9)


def natural_edges(count):
    """Times of the natural edges, one every BENCH_PERIOD, on rising crossings of the ring source."""
    return FIRST_EDGE + BENCH_PERIOD * np.arange(count)


def pwl(start_high, changes, high, low):
    """PWL text for a level that starts high or low and steps at each (time, to_high) crossing in EDGE."""
    level = high if start_high else low
    points = [(0.0, level)]
    for time, to_high in sorted(changes):
        target = high if to_high else low
        points += [(time - EDGE / 2, level), (time + EDGE / 2, target)]
        level = target
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("two steps of a bench source overlap")
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def pair(start_high, changes, vcc):
    """PWL texts of both sides of a CML signal."""
    low = vcc - SWING
    return pwl(start_high, changes, vcc, low), pwl(not start_high, [(t, not up) for t, up in changes], vcc, low)


def ring_changes(edges, before, after):
    """Rising and falling crossings of the ring input, from BEFORE periods ahead of each natural edge to
    AFTER periods behind it."""
    rises = np.concatenate([edge + RING_PERIOD * np.arange(-before, after + 1) for edge in edges])
    return [(rise, True) for rise in rises] + [(rise + RING_PERIOD / 2, False) for rise in rises]


def stimulus(skews, vcc, before=RING_BEFORE, warm_up=None):
    """Template values of the sources for a comparison at each skew, after a warm-up comparison at its own
    skew if one is given, and the natural edges of the comparisons that count."""
    offsets = list(skews) if warm_up is None else [warm_up, *skews]
    edges = natural_edges(len(offsets))
    reference, select, window, clear = [], [], [], []
    for edge, skew in zip(edges, offsets):
        reference += [(edge + skew, True), (edge + BENCH_PERIOD / 2, False)]
        select += [(edge - WINDOW_LEAD, True), (edge + SELECT_FALL, False)]
        window += [(edge - WINDOW_LEAD, True), (edge + CLEAR_RISE, False)]
        clear += [(edge + CLEAR_RISE, True), (edge + CLEAR_FALL, False)]
    run = edges[0] - WINDOW_LEAD - 0.5e-9
    values = {"RUN": f"{run:.6g}", "RUN_END": f"{run + 0.1e-9:.6g}",
              "STOP": f"{edges[-1] + 0.75 * BENCH_PERIOD + 0.05e-9:.6g}"}
    for name, start_high, changes in (("RING", False, ring_changes(edges, before, RING_AFTER)),
                                      ("REF", False, reference), ("SEL", False, select), ("WIN", False, window),
                                      ("CLR", True, [(run, False)] + clear)):
        values[f"{name}_P"], values[f"{name}_N"] = pair(start_high, changes, vcc)
    return values, edges[len(edges) - len(skews):]


def integral(time, value, start, stop):
    """Integral of value from start to stop, trapezoidal, with both ends interpolated."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the table ends before {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, value), points))


def one_crossing(edges, start, stop, what):
    """The single crossing in (start, stop); none or several is an error."""
    found = edges[(edges > start) & (edges < stop)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {what} between {start * 1e9:.4f} and {stop * 1e9:.4f} ns, expected one")
    return float(found[0])


def comparisons(table, edges):
    """Skew (reference less natural edge at the mux inputs), net charge over a reference period, and the mux's
    reference-to-output and ring-to-output delays, for the comparison at each natural edge given."""
    time = table["time"]
    ring = crossings(time, table["ring"], 0.0)
    reference = crossings(time, table["ref"], 0.0)
    output = crossings(time, table["out"], 0.0)
    rows = []
    for edge in edges:
        natural = one_crossing(ring, edge - RING_PERIOD / 4, edge + RING_PERIOD / 4, "natural edges")
        before = one_crossing(ring, edge - 5 * RING_PERIOD / 4, edge - 3 * RING_PERIOD / 4, "ring edges")
        injected = one_crossing(reference, edge - RING_PERIOD / 4, edge + RING_PERIOD / 4, "reference edges")
        ref_out = one_crossing(output, injected, injected + RING_PERIOD / 2, "output edges after the reference")
        ring_out = one_crossing(output, before, before + RING_PERIOD / 2, "output edges after the ring")
        charge = integral(time, table["current"], edge - BENCH_PERIOD / 4, edge + 3 * BENCH_PERIOD / 4)
        idle = integral(time, table["current"], edge + IDLE[0], edge + IDLE[1]) / (IDLE[1] - IDLE[0])
        charge += idle * (REF_PERIOD - BENCH_PERIOD)
        rows.append((injected - natural, charge, ref_out - injected, ring_out - before))
    return np.array(rows).T


def zero_skew(skews, charges):
    """Skew at which the net charge crosses zero.

    A quadratic goes through the two comparisons around the crossing and the neighbour on the crossing's
    side, so the curvature of the charge (the PFD's and the pump's, largest at low control voltage) costs
    little where the comparisons lie far apart. A later reference edge must give less up charge; a rising charge
    means an edge or a sign is swapped, and a charge that does not cross zero exactly once leaves the lock
    point unknown.
    """
    skews, charges = np.asarray(skews, dtype=float), np.asarray(charges, dtype=float)
    if len(skews) < 2 or len(skews) != len(charges) or not np.all(np.isfinite(skews) & np.isfinite(charges)):
        raise MeasureError("need at least two finite (skew, charge) pairs")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) <= 0):
        raise MeasureError("two comparisons at the same skew")
    if np.polyfit(skews, charges, 1)[0] >= 0:
        raise MeasureError("net charge does not fall as the reference comes later: an edge or sign is swapped")
    above = charges > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) != 1:
        raise MeasureError(f"net charge changes sign {len(changes)} times between {skews[0] * 1e12:+.1f} and "
                           f"{skews[-1] * 1e12:+.1f} ps, expected once")
    index = changes[0]
    s1, s2, q1, q2 = skews[index], skews[index + 1], charges[index], charges[index + 1]
    linear = s1 - q1 * (s2 - s1) / (q2 - q1)
    if len(skews) == 2:
        return float(linear)
    lower = linear < (s1 + s2) / 2
    third = index - 1 if (lower and index > 0) or index + 2 == len(skews) else index + 2
    points = sorted([index, index + 1, third])
    # in picoseconds and femtocoulombs, so the fit is well scaled
    curve = np.polyfit(skews[points] * 1e12, charges[points] * 1e15, 2)
    low, high = s1 * 1e12, s2 * 1e12
    # the quadratic passes through both ends, which have opposite signs, so the bisection keeps a root
    for _ in range(60):
        middle = (low + high) / 2
        if (np.polyval(curve, middle) > 0) == (q1 > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2 * 1e-12


def estimate(skews, charges):
    """Rough zero of the net charge from two comparisons, by a straight line, kept within SKEW_LIMIT."""
    (s1, s2), (q1, q2) = skews, charges
    if not q2 < q1:
        raise MeasureError("net charge does not fall as the reference comes later: an edge or sign is swapped")
    if (q1 - q2) / (s2 - s1) < MIN_SLOPE:
        raise MeasureError(f"net charge moves by {(q1 - q2) * 1e15:.3f} fC over {(s2 - s1) * 1e12:.0f} ps of skew: "
                           f"a comparison did not pump")
    return float(np.clip(s1 - q1 * (s2 - s1) / (q2 - q1), -SKEW_LIMIT, SKEW_LIMIT))


def offset(fine, coarse=None):
    """Injection offset at one control voltage and its parts, in seconds and coulombs per second, from the
    comparisons of the fine run, or of both runs where the fine one does not straddle the zero."""
    skews, charges, ref_delays, ring_delays = fine
    if coarse is not None and np.any(charges > 0) == np.all(charges > 0):
        skews, charges, ref_delays, ring_delays = (np.concatenate(pair) for pair in zip(fine, coarse))
    lock = zero_skew(skews, charges)
    # The deselected ring edge slows the reference path when it comes first, so the reference delay is taken
    # at the lock skew
    order = np.argsort(skews)
    difference = float(np.interp(lock, skews[order], ref_delays[order]) - np.mean(ring_delays))
    slope = float(np.polyfit(skews, charges, 1)[0])
    return {"offset": lock + difference, "lock_skew": lock, "mux_difference": difference, "charge_slope": slope}


def worst_offset(found):
    """The offset of largest magnitude over the control voltages, with its sign."""
    return worst([parts["offset"] for parts in found.values()])


def run(folder, name, common, skews, controls, warm_up=None):
    """One deck over the given control voltages (in tenths of a volt); the comparisons of each."""
    values, edges = stimulus(skews, common["VCC"], warm_up=warm_up)
    values |= common | {"VCTRL": controls[0] / 10, "CONTROLS": " ".join(str(c) for c in controls), "TABLE": name}
    spice.run(folder / f"{name}.sp", spice.fill(ROOT / "benches/mux_mismatch.sp", values), minutes=20)
    return {control: comparisons(read_table(folder / f"{name}_{control}.txt", COLUMNS), edges)
            for control in controls}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    common = {
        "HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT,
        "VDD": vdd, "VCC": vcc, "LOW": f"{vcc - SWING:.6g}", "EDGE": f"{EDGE:.6g}", "SOURCE_R": SOURCE_R,
        "B0": vdd * (BAND & 1), "B1": vdd * (BAND >> 1 & 1), "B2": vdd * (BAND >> 2 & 1),
        **{f"C{bit}": vdd * (CODE >> bit & 1) for bit in range(7)},
        "STEP": STEP, "MAX_STEP": MAX_STEP,
    }
    try:
        coarse = run(folder, "coarse", common, COARSE_SKEWS, CONTROLS, warm_up=0.0)
        found = {}
        for control in CONTROLS:
            center = estimate(*coarse[control][:2])
            print(f"vctrl {control / 10:.1f} V: first estimate {center * 1e12:+.2f} ps")
            fine = run(folder, f"fine{control}", common, (center - FINE_STEP, center + FINE_STEP), (control,),
                       warm_up=center)
            found[control / 10] = offset(fine[control], coarse[control])
        figure = worst_offset(found)
    except (spice.SimulationError, MeasureError) as error:
        print(f"mux_mismatch: {error}", file=sys.stderr)
        return 1

    for control, parts in found.items():
        label = f"{control:.1f}".replace(".", "p")
        print(f"lock_skew_{label}_ps = {parts['lock_skew'] * 1e12:.4f}")
        print(f"mux_difference_{label}_ps = {parts['mux_difference'] * 1e12:.4f}")
        print(f"charge_slope_{label}_fc_per_ps = {parts['charge_slope'] * 1e3:.5f}")
        print(f"offset_{label}_ps = {parts['offset'] * 1e12:.4f}")
    print(f"offset_ps = {figure * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
