"""Injection offset of the mux, both edge gates, both converters, the PFD and the pump, for one mismatch seed.

Each transient drives the mux's two data inputs through a few comparisons, the reference edge moved against
the natural edge by a different skew in each. The skew at which the pump's net charge over a reference
period crosses zero is where the loop would lock. A rough run at 0.6 V over three wide skews finds it
roughly. Then one run for each control voltage, 0.6 V first, repeats the comparison 5 ps either side of
where the lock should lie, so its pump sees pulses close to those of lock, and a pair that misses the zero
is run again around its own straight-line zero. The offset adds the mux's reference-to-output delay less
its ring-to-output delay, so it is the injected edge at the mux output less the edge that the ring would
have given there.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .edges import MeasureError, crossings, read_table, worst
from .loop_bench import codes

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("time", "ring", "ref", "out", "current", "ref_pfd", "ring_pfd")
CONTROLS = (3, 6, 9)

# A 4 GHz ring against a 250 MHz reference, in the band and at the pump code that the logic picks at tt. The comparisons come
# every 2.5 ns to save run time; the pump's idle current makes up the rest of each 4 ns reference period.
RING_PERIOD = 250e-12
REF_PERIOD = 16 * RING_PERIOD
BENCH_PERIOD = 10 * RING_PERIOD
EDGE = 25e-12
SOURCE_R = 250
BAND = 4
CODE = 67
SWING = 0.3

# Every run starts with a warm-up comparison, which is not used: the first comparison after the PFD's clear
# gives almost no net charge whatever the skew. The fine runs warm up at their own centre. The ring input
# toggles from four periods ahead of each comparison, and from two ahead of the warm-up.
FIRST_EDGE = RING_PERIOD / 2 + 2 * RING_PERIOD
MIDDLE = 6
ROUGH_SKEWS = (-20e-12, 10e-12, 40e-12)
FINE_STEP = 5e-12
SKEW_LIMIT = 50e-12
# A lock beyond the skews the bench can place is extrapolated from the last pair, by at most this much
REACH = 10e-12

# Where the fine runs are centred: at 0.6 V against the rough run's zero, and at 0.3 and 0.9 V against the
# lock at 0.6 V, as the 30 samples at tt put them. The pump's net charge at zero offset falls as vctrl rises,
# so the lock lies later at 0.3 V and earlier at 0.9 V.
CENTRES = {3: 7e-12, 6: 0.0, 9: -6.5e-12}
# A quarter of the smallest charge per skew seen at tt (0.12 fC/ps at 0.3 V); less means a dead comparison
MIN_SLOPE = 0.03e-15 / 1e-12
RING_BEFORE = 4
RING_AFTER = 1
# The bias cell's Q1, Q3 or Q4 or the mux's Q3 can stop a transient with too small a time step at a 7 or 8 ps
# limit (seen at ff); a run that stops so is repeated at 5 ps
STEP, MAX_STEPS = "1p", ("7p", "5p")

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
    AFTER periods behind it, none in the first quarter period."""
    rises = np.concatenate([edge + RING_PERIOD * np.arange(-before, after + 1) for edge in edges])
    rises = rises[rises > RING_PERIOD / 4]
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
        injected = one_crossing(reference, edge - RING_PERIOD / 2, edge + RING_PERIOD / 2, "reference edges")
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


def zero_beyond(skews, charges):
    """Straight-line zero of a net charge that keeps one sign over every comparison, from the two comparisons
    nearest the zero, and no further than REACH past them."""
    skews, charges = np.asarray(skews, dtype=float), np.asarray(charges, dtype=float)
    if len(skews) < 2 or len(skews) != len(charges) or not np.all(np.isfinite(skews) & np.isfinite(charges)):
        raise MeasureError("need at least two finite (skew, charge) pairs")
    if straddles(charges):
        raise MeasureError("the net charge changes sign; its zero lies between the comparisons")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    # all charges positive: the lock lies later than every comparison
    late = charges[-1] > 0
    (s1, s2), (q1, q2) = (skews[-2:], charges[-2:]) if late else (skews[:2], charges[:2])
    if not q2 < q1:
        raise MeasureError("net charge does not fall as the reference comes later: an edge or sign is swapped")
    zero = float(s1 - q1 * (s2 - s1) / (q2 - q1))
    if abs(zero - (s2 if late else s1)) > REACH:
        raise MeasureError(f"net charge {q1 * 1e15:+.3f} and {q2 * 1e15:+.3f} fC at {s1 * 1e12:+.1f} and "
                           f"{s2 * 1e12:+.1f} ps puts the lock at {zero * 1e12:+.1f} ps, beyond the bench's reach")
    return zero


def rough_zero(skews, charges):
    """Rough zero of the net charge, by a straight line through the two comparisons around it, or through the
    two nearest it where the charge keeps one sign, kept within SKEW_LIMIT."""
    skews, charges = np.asarray(skews, dtype=float), np.asarray(charges, dtype=float)
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if len(skews) < 2:
        raise MeasureError("need at least two comparisons")
    above = charges > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes):
        first = changes[0]
    else:
        first = len(skews) - 2 if above[-1] else 0
    return estimate(skews[first:first + 2], charges[first:first + 2])


def estimate(skews, charges):
    """Rough zero of the net charge from two comparisons, by a straight line, kept within SKEW_LIMIT."""
    (s1, s2), (q1, q2) = skews, charges
    if not q2 < q1:
        raise MeasureError("net charge does not fall as the reference comes later: an edge or sign is swapped")
    if (q1 - q2) / (s2 - s1) < MIN_SLOPE:
        raise MeasureError(f"net charge moves by {(q1 - q2) * 1e15:.3f} fC over {(s2 - s1) * 1e12:.0f} ps of skew: "
                           f"a comparison did not pump")
    return float(np.clip(s1 - q1 * (s2 - s1) / (q2 - q1), -SKEW_LIMIT, SKEW_LIMIT))


def offset(fine):
    """Injection offset at one control voltage and its parts, in seconds and coulombs per second, from the
    comparisons of the fine runs."""
    skews, charges, ref_delays, ring_delays = fine
    beyond = not straddles(charges)
    lock = zero_beyond(skews, charges) if beyond else zero_skew(skews, charges)
    # The deselected ring edge slows the reference path when it comes first, so the reference delay is taken
    # at the lock skew
    order = np.argsort(skews)
    difference = float(np.interp(lock, skews[order], ref_delays[order]) - np.mean(ring_delays))
    slope = float(np.polyfit(skews, charges, 1)[0])
    return {"offset": lock + difference, "lock_skew": lock, "mux_difference": difference, "charge_slope": slope,
            "beyond": beyond}


def worst_offset(found):
    """The offset of largest magnitude over the control voltages, with its sign."""
    return worst([parts["offset"] for parts in found.values()])


def run(folder, name, common, skews, controls, warm_up=None):
    """One deck over the given control voltages (in tenths of a volt); the comparisons of each."""
    values, edges = stimulus(skews, common["VCC"], warm_up=warm_up)
    values |= common | {"VCTRL": controls[0] / 10, "CONTROLS": " ".join(str(c) for c in controls), "TABLE": name}
    for limit in MAX_STEPS:
        try:
            spice.run(folder / f"{name}.sp", spice.fill(ROOT / "benches/mux_mismatch.sp", values | {"MAX_STEP": limit}),
                      minutes=10)
            break
        except spice.SimulationError:
            log = (folder / f"{name}.log").read_text() if (folder / f"{name}.log").exists() else ""
            if "Timestep too small" not in log or limit == MAX_STEPS[-1]:
                raise
            print(f"{name}: time step too small at a {limit} limit, run again at {MAX_STEPS[-1]}")
    return {control: comparisons(read_table(folder / f"{name}_{control}.txt", COLUMNS), edges)
            for control in controls}


def straddles(charges):
    """Whether the net charges take both signs."""
    return bool(np.any(charges > 0) and np.any(charges <= 0))


def fine(folder, common, control, centre):
    """Comparisons FINE_STEP either side of centre at one control voltage, and a second pair around the
    straight-line zero of the first where the first does not take both signs, unless SKEW_LIMIT holds that
    zero where the first pair lies."""
    found = run(folder, f"fine{control}", common, (centre - FINE_STEP, centre + FINE_STEP), (control,),
                warm_up=centre)[control]
    if straddles(found[1]):
        return found
    zero = estimate(found[0], found[1])
    if abs(zero - centre) < FINE_STEP / 2:
        return found
    centre = zero
    print(f"vctrl {control / 10:.1f} V: zero outside the first pair, second pair around {centre * 1e12:+.2f} ps")
    again = run(folder, f"again{control}", common, (centre - FINE_STEP, centre + FINE_STEP), (control,),
                warm_up=centre)[control]
    return tuple(np.concatenate(pair) for pair in zip(found, again))


def nominal_netlist(text, blocks):
    """The netlist with every device of the named blocks given mm_ok=0, the kit's switch that takes a device
    out of its mismatch. The blocks' devices are the kit's own, one level down."""
    lines, inside, found = [], None, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1]
            found.add(inside)
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside in blocks and words and words[0][0] in "xX":
            line += " mm_ok=0"
        lines.append(line)
    if missing := set(blocks) - found:
        raise MeasureError(f"no block {', '.join(sorted(missing))} in the netlist")
    return "\n".join(lines) + "\n"


def netlist(folder, blocks):
    """Path of the netlist to simulate: signoff's own, or a copy with the named blocks out of the mismatch."""
    path = Path(os.environ["SIGNOFF_NETLIST"])
    if not blocks:
        return path
    copy = folder / "cells_nominal.spice"
    copy.write_text(nominal_netlist(path.read_text(), blocks))
    return copy


def main(arguments=None):
    parser = argparse.ArgumentParser(description="injection offset for one mismatch sample")
    parser.add_argument("--nominal", default="none",
                        help="blocks (subcircuit names, with commas) whose devices keep nominal values, or none")
    blocks = [] if (chosen := parser.parse_args(arguments).nominal) == "none" else chosen.split(",")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    try:
        cells = netlist(folder, blocks)
    except (OSError, MeasureError) as error:
        print(f"mux_mismatch: {error}", file=sys.stderr)
        return 1
    common = {
        "HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": cells, "ROOT": ROOT,
        "VDD": vdd, "VCC": vcc, "LOW": f"{vcc - SWING:.6g}", "EDGE": f"{EDGE:.6g}", "SOURCE_R": SOURCE_R,
        **codes({"VDD": vdd}, BAND, CODE),
        "STEP": STEP,
    }
    try:
        rough = run(folder, "rough", common, ROUGH_SKEWS, (MIDDLE,), warm_up=0.0)[MIDDLE]
        zero = rough_zero(*rough[:2])
        print(f"vctrl {MIDDLE / 10:.1f} V: rough zero {zero * 1e12:+.2f} ps")
        found = {}
        for control in (MIDDLE, *(c for c in CONTROLS if c != MIDDLE)):
            start = zero if control == MIDDLE else found[MIDDLE / 10]["lock_skew"]
            centre = float(np.clip(start + CENTRES[control], -SKEW_LIMIT, SKEW_LIMIT))
            found[control / 10] = offset(fine(folder, common, control, centre))
            if found[control / 10]["beyond"]:
                print(f"vctrl {control / 10:.1f} V: net charge of one sign in every comparison, lock extrapolated")
        found = dict(sorted(found.items()))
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
