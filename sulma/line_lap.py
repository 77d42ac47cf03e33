"""The delay line's own bench: the carry of an injection and the slip of the first lap after a park."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .edges import MeasureError, crossings, read_table, worst
from .loop_bench import band_levels
from .mismatch_bench import pair

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("time", "ring", "ref", "out", "sel")
TARGET = 4e9
PERIOD = 1 / TARGET
LAP = 16
SOURCE_R = 250
STEP, MAX_STEP = "1p", "3p"

# Timeline of every run: the line starts open on a high reference and closes, the reference falls half a
# reference period ahead of the injection, and the natural edge nearest INJECT_AT takes it. The ring's
# period has settled to 0.05 ps by 3.3 ns at tt.
CLOSE = 0.2e-9
INJECT_AT = 3.5e-9
HALF_REFERENCE = 2e-9

# The select rises 0.3 T ahead of the natural edge, after the ring input has fallen, and falls 60 ps after
# the later of the natural and reference edges. The select cell closes one delay after the later edge gate
# has set, which must come within 69 ps of a reference that is the later edge at 4 GHz.
WINDOW_LEAD = 0.3 * PERIOD
SELECT_FALL = 60e-12

ERRORS = (-20e-12, -5e-12, 5e-12, 20e-12)
PARKS = (0.25e-9, 1.3e-9, 20e-9)

# Band and vctrl search on the free ring: the band whose frequency at 0.6 V lies nearest 4 GHz on either
# side, then vctrl by secant steps. The frequency is taken over the edges after SETTLED.
BANDS = 8
MIDDLE = 0.6
CONTROL_RANGE = (0.3, 0.9)
SETTLED = 2.4e-9
FIRST_STEP = 0.1
TOLERANCE = 1e-3
SEARCH_RUNS = 12


def label(seconds, unit):
    """Figure-name form of a time: -20 ps as m20, 0.25 ns as 0p25."""
    scale = {"ps": 1e12, "ns": 1e9}[unit]
    text = f"{abs(seconds) * scale:g}".replace(".", "p")
    return ("m" if seconds < 0 else "") + text


def schedule(natural, reference, ref_delay=0.0):
    """Source values for an injection of the reference edge REFERENCE (at the mux input) at the natural edge
    NATURAL, or for a free run when NATURAL is None. REF_DELAY is the reference path's delay from the source
    to the mux input."""
    select = [(CLOSE, False)]
    ref = [(INJECT_AT - HALF_REFERENCE, False)]
    if natural is not None:
        select += [(natural - WINDOW_LEAD, True), (max(natural, reference) + SELECT_FALL, False)]
        ref += [(reference - ref_delay, True), (reference - ref_delay + HALF_REFERENCE, False)]
    return select, ref


def stimulus(natural, reference, vcc, ref_delay=0.0):
    """Template values of the select and reference sources (see schedule)."""
    select, ref = schedule(natural, reference, ref_delay)
    values = {}
    values["SEL_P"], values["SEL_N"] = pair(True, select, vcc)
    values["REF_P"], values["REF_N"] = pair(True, ref, vcc)
    return values


def single(edges, start, stop, what):
    """The one edge in (start, stop); none or several is an error."""
    found = edges[(edges > start) & (edges < stop)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {what} between {start * 1e9:.4f} and {stop * 1e9:.4f} ns, expected one")
    return float(found[0])


def free_period(ring, start, least=5):
    """Mean period of the ring edges after START, from at least LEAST of them."""
    edges = ring[ring > start]
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} ring edges after {start * 1e9:.2f} ns, the ring does not run")
    periods = np.diff(edges)
    if np.any(periods <= 0) or periods.max() > 1.5 * periods.min():
        raise MeasureError(f"ring periods from {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps, "
                           "the ring does not run steadily")
    return float(np.mean(periods))


def laps(table):
    """Edges of one injection run: the natural edge in the window, the reference edge, the error (natural
    less reference edge), the first and second laps, and the period before the window. A lap is sixteen
    periods, the first from the reference edge to the sixteenth natural edge after it. Returns a dict."""
    time = table["time"]
    ring = crossings(time, table["ring"], 0.0)
    reference = crossings(time, table["ref"], 0.0)
    rises = crossings(time, table["sel"], 0.0)
    falls = crossings(time, table["sel"], 0.0, rising=False)
    window = single(rises, CLOSE, time[-1], "select rises")
    close = single(falls, window, time[-1], "select falls after the window")
    period = free_period(ring[ring < window], window - 8 * PERIOD)
    natural = single(ring, window, window + period / 2, "natural edges in the window")
    injected = single(reference, window, close, "reference edges while selected")
    if injected > natural and np.any((ring > natural) & (ring < injected)):
        raise MeasureError(f"the ring input rose again between the natural edge at {natural * 1e9:.4f} ns "
                           f"and the reference edge at {injected * 1e9:.4f} ns")
    after = ring[ring > max(injected, natural) + period / 2]
    if len(after) < 2 * LAP:
        raise MeasureError(f"{len(after)} natural edges after the injection, expected {2 * LAP}")
    if np.any(np.diff(after[:2 * LAP]) > 1.5 * period) or after[0] - injected > 1.5 * period:
        raise MeasureError("a ring period after the injection is over 1.5 of the free period: the ring lost a cycle")
    return {"natural": natural, "reference": injected, "error": natural - injected, "period": period,
            "first": after[LAP - 1] - injected, "second": after[2 * LAP - 1] - after[LAP - 1]}


def carry_fit(points, running):
    """Carry from injection runs: the slope of the first lap's length over the error (least squares over
    POINTS), and each point's own change of lap over its error against the RUNNING lap, injected on time.
    POINTS and RUNNING are dicts of laps(). Returns (slope, [carries of the points])."""
    if len(points) < 2:
        raise MeasureError(f"{len(points)} injection points, a fit needs two")
    errors = np.array([point["error"] for point in points])
    lengths = np.array([point["first"] for point in points])
    if np.ptp(errors) < 1e-12:
        raise MeasureError("the injection points' errors span under 1 ps")
    singles = []
    for point in points:
        distance = point["error"] - running["error"]
        if abs(distance) < 1e-12:
            raise MeasureError(f"a point at {point['error'] * 1e12:+.2f} ps lies within 1 ps of the running lap")
        singles.append((point["first"] - running["first"]) / distance)
    slope = float(np.polyfit(errors, lengths, 1)[0])
    return slope, singles


def slips(park, running):
    """Slip of the first and second laps after a park, against the running lap's."""
    return park["first"] - running["first"], park["second"] - running["second"]


def run(folder, name, common, natural=None, reference=None, ref_delay=0.0, stop=None):
    """One run of the line; returns its table."""
    values = stimulus(natural, reference, common["VCC"], ref_delay)
    if stop is None:
        stop = max(natural, reference) + (2 * LAP + 2) * PERIOD
    text = spice.fill(ROOT / "benches/line_lap.sp", common | values | {
        "STOP": f"{stop:.6g}", "TABLE": f"{name}.txt", "STEP": STEP,
        "MAX_STEP": common.get("MAX_STEP", MAX_STEP), "SOURCE_R": SOURCE_R})
    spice.run(folder / f"{name}.sp", text)
    return read_table(folder / f"{name}.txt", COLUMNS)


def free_run(folder, common, band, control, index):
    """Free ring at BAND and CONTROL volts: (frequency, table)."""
    settings = common | band_levels(band, common["VDD"]) | {"VCTRL": f"{control:.5g}"}
    table = run(folder, f"free_{index}", settings, stop=INJECT_AT + 1.5 * PERIOD)
    ring = crossings(table["time"], table["ring"], 0.0)
    return 1 / free_period(ring, SETTLED, least=3), table


def next_band(band, frequency):
    return band + 1 if frequency < TARGET else band - 1


def nearer_band(first, second):
    """Of two (band, frequency at mid-scale) on either side of the target, the band nearer it."""
    return min((first, second), key=lambda item: abs(np.log(item[1] / TARGET)))[0]


def secant(first, second):
    """vctrl at which the line through two (vctrl, frequency) points gives the target, within the range."""
    (v1, f1), (v2, f2) = first, second
    if f1 == f2:
        raise MeasureError(f"the ring gives {f1 / 1e9:.4f} GHz at both {v1:.4f} and {v2:.4f} V")
    volts = v1 + (TARGET - f1) * (v2 - v1) / (f2 - f1)
    return float(np.clip(volts, *CONTROL_RANGE))


def operating_point(folder, common, log=print):
    """Band and vctrl for 4 GHz: returns (band, vctrl, free table)."""
    runs = iter(range(SEARCH_RUNS))

    def measure(band, control):
        index = next(runs, None)
        if index is None:
            raise MeasureError(f"no band and vctrl for {TARGET / 1e9:g} GHz in {SEARCH_RUNS} runs")
        frequency, table = free_run(folder, common, band, control, index)
        log(f"free ring: band {band} at {control:.4f} V, {frequency / 1e9:.4f} GHz")
        return frequency, table

    band = BANDS // 2
    seen = {band: measure(band, MIDDLE)}
    while True:
        other = next_band(band, seen[band][0])
        if not 0 <= other < BANDS:
            # an end band that misses the target at mid-scale; the control search below finds it or fails
            break
        if other not in seen:
            seen[other] = measure(other, MIDDLE)
        if (seen[band][0] < TARGET) != (seen[other][0] < TARGET):
            band = nearer_band((band, seen[band][0]), (other, seen[other][0]))
            break
        band = other

    points = [(MIDDLE, seen[band][0])]
    table = seen[band][1]
    control = MIDDLE + (FIRST_STEP if points[0][1] < TARGET else -FIRST_STEP)
    while abs(points[-1][1] / TARGET - 1) > TOLERANCE:
        frequency, table = measure(band, control)
        points.append((control, frequency))
        following = secant(points[-2], points[-1])
        if following == control and abs(frequency / TARGET - 1) > TOLERANCE:
            raise MeasureError(f"band {band} gives {frequency / 1e9:.4f} GHz at the end of the control range")
        control = following
    return band, points[-1][0], table


def reference_delay(table):
    """Delay of the reference path from its source's fall to the mux input."""
    falls = crossings(table["time"], table["ref"], 0.0, rising=False)
    edge = INJECT_AT - HALF_REFERENCE
    return single(falls, edge - 100e-12, edge + 200e-12, "reference falls") - edge


def natural_edge(table):
    """The free ring's natural edge nearest INJECT_AT."""
    ring = crossings(table["time"], table["ring"], 0.0)
    return single(ring, INJECT_AT - PERIOD / 2, INJECT_AT + PERIOD / 2, "natural edges near the injection")


def injections(folder, common, cases, natural, ref_delay, log=print):
    """laps() of a run for each (name, error) case, with the reference placed ERROR before the free ring's
    natural edge."""
    found = {}
    for name, error in cases:
        table = run(folder, name, common, natural, natural - error, ref_delay)
        found[name] = laps(table)
        point = found[name]
        log(f"{name}: error {point['error'] * 1e12:+.3f} ps, first lap {point['first'] * 1e12:.3f} ps, "
            f"second lap {point['second'] * 1e12:.3f} ps")
    return found


def setup(folder, common, log=print):
    """Band, vctrl, the free ring's natural edge and the reference delay: (settings, natural, delay)."""
    band, control, table = operating_point(folder, common, log)
    settings = common | band_levels(band, common["VDD"]) | {"VCTRL": f"{control:.5g}"}
    return settings, natural_edge(table), reference_delay(table), band, control


def measure_carry(folder, common, log=print):
    """Band, vctrl, the running lap and the carry points: returns a dict of figures and laps."""
    settings, natural, delay, band, control = setup(folder, common, log)
    cases = [("running", 0.0)] + [(f"error_{label(error, 'ps')}", error) for error in ERRORS]
    found = injections(folder, settings, cases, natural, delay, log)
    points = [found[name] for name, _ in cases[1:]]
    slope, singles = carry_fit(points, found["running"])
    return {"band": band, "vctrl": control, "settings": settings, "natural": natural, "ref_delay": delay,
            "laps": found, "carry": slope, "singles": dict(zip(ERRORS, singles))}


def carry(folder, common):
    """The injection's carry at the corner of COMMON (HEADER, NETLIST, ROOT, VDD, VCC), fitted over the
    four errors: the change of the next lap's length per unit of the natural edge's error."""
    return measure_carry(Path(folder), common, log=lambda text: None)["carry"]


def carry_and_park_slip(folder, common, park=PARKS[1]):
    """The carry, and the first lap's slip after a park of PARK against a running lap, from one set of runs."""
    found = measure_carry(Path(folder), common, log=lambda text: None)
    name = f"park_{label(park, 'ns')}ns"
    parked = injections(Path(folder), found["settings"], [(name, -park)], found["natural"], found["ref_delay"],
                        log=lambda text: None)
    first, _ = slips(parked[name], found["laps"]["running"])
    return found["carry"], first


def main(arguments=None):
    parser = argparse.ArgumentParser(description="carry of the injection and slip after a park, one corner")
    parser.add_argument("--netlist", help="cell netlist to simulate in place of signoff's")
    parser.add_argument("--carry-only", action="store_true", help="leave the parks out")
    chosen = parser.parse_args(arguments)
    folder = Path(os.environ["SIGNOFF_DIR"])
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": chosen.netlist or os.environ["SIGNOFF_NETLIST"],
              "ROOT": ROOT, "VDD": float(os.environ["SIGNOFF_VDD"]), "VCC": float(os.environ["SIGNOFF_VCC"])}
    try:
        found = measure_carry(folder, common)
        running = found["laps"]["running"]
        parks = {}
        if not chosen.carry_only:
            cases = [(f"park_{label(park, 'ns')}ns", -park) for park in PARKS]
            parks = injections(folder, found["settings"], cases, found["natural"], found["ref_delay"])
            parks = {park: slips(parks[name], running) for park, (name, _) in zip(PARKS, cases)}
    except (spice.SimulationError, MeasureError) as error:
        print(f"line_lap: {error}", file=sys.stderr)
        return 1

    print(f"band = {found['band']}")
    print(f"vctrl_v = {found['vctrl']:.5f}")
    print(f"period_ps = {running['period'] * 1e12:.4f}")
    print(f"running_lap_ps = {running['first'] * 1e12:.4f}")
    for error, value in found["singles"].items():
        name = label(error, "ps")
        point = found["laps"][f"error_{name}"]
        print(f"error_{name}_ps = {point['error'] * 1e12:.4f}")
        print(f"lap_change_{name}_ps = {(point['first'] - running['first']) * 1e12:.4f}")
        print(f"second_lap_change_{name}_ps = {(point['second'] - running['second']) * 1e12:.4f}")
        print(f"carry_{name} = {value:.4f}")
    print(f"carry = {found['carry']:.4f}")
    print(f"carry_worst = {worst(list(found['singles'].values())):.4f}")
    for park, (first, second) in parks.items():
        name = label(park, "ns")
        print(f"slip_{name}ns_second_ps = {second * 1e12:.4f}")
        print(f"slip_{name}ns_worst_ps = {worst([first, second]) * 1e12:.4f}")
        print(f"slip_{name}ns_ps = {first * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
