"""The modes bench: shortest output high or low time of the whole core through re-phases, loss of reference
and every mode change, as a share of the nominal period in steady injection.

The pump is held and the preset switch keeps vctrl on the preset DAC, so the output's timing comes from the
line, its select and the controls alone. The logic's controls follow its states and release steps
(rtl/README.md), with the calibration's counting steps left out, because the line only runs free then and
vctrl is held anyway. Each corner runs at both reference ends, one at the lowest preset code at which the
ring is fast and one a code above it, so both ends of the preset search's step are seen. Each run takes four
re-phases with the reference at a different phase of the ring, and two power-down writes at different
phases of the output.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .edges import MeasureError, crossings, read_table
from .loop_bench import (GRID, SETTLE_TIME, check_bias, codes, keep_band, preset_code, preset_for,
                         preset_levels)

ROOT = Path(__file__).resolve().parent.parent
FIRST_EDGE = 1e-9
REF_EDGE = 50e-12
CONTROL_EDGE = 100e-12
LOGIC_DELAY = 0.5e-9
COLUMNS = ("time", "out", "missed", "sel", "vctrl")
EDGES_PER_REFERENCE = 16
CONTROLS = ("open", "ref_en", "mask", "pfd_rst", "align", "park")

# The core's ring runs a little slower than the free ring with standard loads (loop bench search runs),
# so the preset sits this far above the free ring's point for 16 fref before it is rounded up to a code.
LOCK_OFFSET = 0.005

# A reference lost in a parked lap holds the output low until the parked backstop, at most 2.5 ns after
# the window; any longer high or low time before the last power-down is a stopped output.
STOPPED = 3e-9

# Runs: reference frequency, preset codes above the lowest fast one, the reference's shift at the three
# later re-phases (in f/4 steps, four periods, so the sample lands at a new phase of the aligned span), and
# the power-down writes' delays after a reference edge in ring periods (their fractions are the phases).
RUNS = (
    ("modes_250", 250e6, 0, (0.3, 0.55, 0.8), (4.1, 4.6)),
    ("modes_187p5", 187.5e6, 1, (0.05, 0.3, 0.55), (4.35, 4.85)),
)

SCENARIOS = ("start_up", "injection", "ref_lost", "ref_return", "to_holdover", "from_holdover",
             "to_power_down", "from_power_down", "park_lost", "holdover_to_power_down")


def timeline(fref, shifts, power_down):
    """Reference edges, control changes and scenario starts of one run, all in seconds.

    SHIFTS are the reference's delays, in f/4 steps, from the returns of ref_return, from_holdover and
    park_lost on; POWER_DOWN the two power-down writes' delays after a reference edge, in ring periods.
    Returns (edges, changes, scenarios, stop, steady): the reference's rising edges that arrive, a sorted
    list of (time, {control: level}) with levels 0 or 1, a list of (name, start) in time order, the run's
    end, and the start of one reference period of steady injection.
    """
    period = 1 / fref
    ring = period / EDGES_PER_REFERENCE
    step = 4 * ring
    offsets = {}

    def shift_from(index, steps):
        for later in range(index, 40):
            offsets[later] = steps * step

    def edge(index):
        return FIRST_EDGE + index * period + offsets.get(index, 0.0)

    def fall(index):
        return edge(index) + period / 2

    changes = []
    scenarios = []

    def change(time, **levels):
        changes.append((time, levels))

    def rephase(index, parked_fall=True):
        """The logic's release steps on the falling edges from INDEX: align, then park with the line unmasked,
        and park dropped on the fall of the parked injection's reference edge, INDEX + 2, when there is one.
        The PFD stays reset, since the pump is held anyway."""
        change(fall(index) + LOGIC_DELAY, align=1)
        change(fall(index + 1) + LOGIC_DELAY, align=0, park=1, mask=0, ref_en=1)
        if parked_fall:
            change(fall(index + 2) + LOGIC_DELAY, park=0)

    # power-down state with the reference gated low, then the line closed to run free, masked
    change(0.0, open=1, ref_en=0, mask=1, pfd_rst=1, align=0, park=0)
    scenarios.append(("start_up", 0.0))
    change(FIRST_EDGE + LOGIC_DELAY, open=0)
    rephase(1)

    # steady injection; edges 3 to 5 are injected, and the output's rise after edge 4 starts the nominal period
    scenarios.append(("injection", fall(3)))
    steady = edge(4)

    # the reference stops low after edge 5; the window of edge 6 closes on the backstop, and the
    # missed-window hold masks the line before the next one
    scenarios.append(("ref_lost", fall(5)))
    lost = (6, 7)
    change(edge(6) + LOGIC_DELAY, mask=1, ref_en=0)

    # the reference returns at edge 8, shifted; the preset search is left out
    shift_from(8, shifts[0])
    scenarios.append(("ref_return", edge(8) - ring))
    rephase(8)

    # forced holdover and back; the reference moves while the line is masked
    scenarios.append(("to_holdover", edge(11) + LOGIC_DELAY))
    change(edge(11) + LOGIC_DELAY, mask=1, ref_en=0)
    shift_from(12, shifts[1])
    scenarios.append(("from_holdover", edge(12) - ring))
    rephase(12)

    # power-down and back, the tails left on; the line runs free from rest for two periods
    write = edge(15) + power_down[0] * ring
    scenarios.append(("to_power_down", write))
    change(write, open=1, ref_en=0, mask=1)
    scenarios.append(("from_power_down", fall(15) + LOGIC_DELAY))
    change(fall(15) + LOGIC_DELAY, open=0)

    # a re-phase whose reference stops after the alignment's sample at edge 18: the parked window waits for
    # it until the parked backstop, whose missed window raises the loss hold
    shift_from(17, shifts[2])
    scenarios.append(("park_lost", fall(17)))
    rephase(17, parked_fall=False)
    lost += (19, 20, 21, 22)
    change(edge(19) + 0.75 * period + LOGIC_DELAY, mask=1, park=0, ref_en=0)

    # holdover to power-down
    write = edge(22) + power_down[1] * ring
    scenarios.append(("holdover_to_power_down", write))
    change(write, open=1)
    stop = write + 2e-9

    edges = [edge(index) for index in range(0, 23) if index not in lost and edge(index) < stop]
    changes.sort(key=lambda item: item[0])
    return edges, changes, scenarios, stop, steady


def reference_wave(edges, fref, vdd):
    """PWL points of the reference: one pulse of half a period for each rising edge in EDGES."""
    high = 1 / fref / 2 - REF_EDGE
    points = ["0 0"]
    last = 0.0
    for rise in sorted(edges):
        if rise <= last:
            raise MeasureError(f"reference pulses overlap at {rise * 1e9:.3f} ns")
        points += [f"{rise:.6g} 0", f"{rise + REF_EDGE:.6g} {vdd}", f"{rise + REF_EDGE + high:.6g} {vdd}",
                   f"{rise + 2 * REF_EDGE + high:.6g} 0"]
        last = rise + 2 * REF_EDGE + high
    return " ".join(points)


def control_waves(changes, vdd):
    """PWL points of each control from its (time, {control: level}) changes."""
    waves = {}
    for time, levels in changes:
        for name, level in levels.items():
            points = waves.setdefault(name, [])
            if not points:
                points.append((0.0, level))
            elif points[-1][1] != level:
                if time <= points[-1][0]:
                    raise MeasureError(f"{name} changes twice at {time * 1e9:.3f} ns")
                points += [(time, points[-1][1]), (time + CONTROL_EDGE, level)]
    return {name: " ".join(f"{time:.6g} {level * vdd:.4g}" for time, level in points)
            for name, points in waves.items()}


def pulses(time, value):
    """Complete high and low times of a differential signal between its zero crossings.

    Returns (starts, ends, high) arrays; the stretch before the first crossing and after the last one is no
    complete pulse and is left out.
    """
    rising, falling = crossings(time, value, 0.0, True), crossings(time, value, 0.0, False)
    edges = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(len(rising), bool), np.zeros(len(falling), bool)])
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} output crossings, the output never ran")
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("output crossings do not alternate")
    return edges[:-1], edges[1:], kinds[:-1]


def nominal_period(rising, start, fref):
    """Mean output period over one reference period of injection from the first rising edge after START,
    an injected edge. The edge 16 later must fall within a sixteenth of a period of one reference period on."""
    rising = np.asarray(rising)
    after = np.nonzero(rising > start)[0]
    count = EDGES_PER_REFERENCE
    if not len(after) or after[0] + count >= len(rising):
        raise MeasureError("too few output edges after the steady injection's start")
    first, last = rising[after[0]], rising[after[0] + count]
    if abs(last - first - 1 / fref) > 1 / (EDGES_PER_REFERENCE * fref):
        raise MeasureError(f"{count} output periods from {first * 1e9:.3f} ns last {(last - first) * 1e9:.4f} ns, "
                           f"not one reference period: the injection is not steady")
    return (last - first) / count


def scenario_pulses(starts, ends, high, scenarios):
    """For each scenario, its shortest and longest pulse as (width, end, high), each pulse given to the
    scenario in which it ends. A scenario with no pulse ending in it is an error."""
    names = [name for name, _ in scenarios]
    begins = np.array([start for _, start in scenarios])
    if np.any(np.diff(begins) < 0):
        raise MeasureError("scenarios are not in time order")
    widths = ends - starts
    owner = np.searchsorted(begins, ends, side="right") - 1
    found = {}
    for index, name in enumerate(names):
        mine = np.nonzero(owner == index)[0]
        if not len(mine):
            raise MeasureError(f"no complete output pulse ends in scenario {name}")
        shortest, longest = mine[np.argmin(widths[mine])], mine[np.argmax(widths[mine])]
        entry = found.setdefault(name, {"shortest": None, "longest": None})
        if entry["shortest"] is None or widths[shortest] < entry["shortest"][0]:
            entry["shortest"] = (widths[shortest], ends[shortest], bool(high[shortest]))
        if entry["longest"] is None or widths[longest] > entry["longest"][0]:
            entry["longest"] = (widths[longest], ends[longest], bool(high[longest]))
    return found


def check_running(starts, ends, until):
    """The output must not stop before UNTIL: no high or low time longer than STOPPED ends or is still open
    there."""
    widths = ends - starts
    early = ends <= until
    if np.any(widths[early] > STOPPED):
        index = np.nonzero(early & (widths > STOPPED))[0][0]
        raise MeasureError(f"the output stopped for {widths[index] * 1e9:.2f} ns before {ends[index] * 1e9:.3f} ns")
    last = ends[early][-1] if np.any(early) else starts[0]
    if until - last > STOPPED:
        raise MeasureError(f"the output stopped at {last * 1e9:.3f} ns, before the power-down at {until * 1e9:.3f} ns")


def figures(table, scenarios, steady_start, fref, running_until):
    """Nominal period, minimum pulse and the per-scenario extremes of one run's table."""
    starts, ends, high = pulses(table["time"], table["out"])
    check_running(starts, ends, running_until)
    rising = ends[~high]
    nominal = nominal_period(rising, steady_start, fref)
    found = scenario_pulses(starts, ends, high, scenarios)
    shortest = min(entry["shortest"][0] for entry in found.values())
    return nominal, 100 * shortest / nominal, found


def missed_flag(table, scenarios, vdd):
    """Times at which the missed flag rose after the reference stopped in steady injection and in a parked lap.

    The flag is a level that holds the last window's verdict, about 0.7 ns after the window, so it is read at
    the scenario boundaries: low when the reference stops in steady injection and at the end of forced
    holdover, whose masked windows start only after the last injected one, and raised by the backstop within
    ref_lost and park_lost. The masked windows of a line restarted from power-down miss too, so a flag
    already high when park_lost begins need only stay high."""
    time, missed = table["time"], table["missed"]
    start = dict(scenarios)
    rises = crossings(time, missed, vdd / 2, True)

    def high(moment):
        return np.interp(moment, time, missed) > vdd / 2

    def risen(name, end_name):
        begin, end = start[name], start[end_name]
        later = rises[(rises >= begin) & (rises < end)]
        if high(begin) and high(end):
            return begin
        if not len(later) or not high(end):
            raise MeasureError(f"the select flagged no missed window in {name}")
        return float(later[0])

    if high(start["ref_lost"]):
        earlier = rises[rises < start["ref_lost"]]
        when = f" at {earlier[-1] * 1e9:.3f} ns" if len(earlier) else " from the start"
        raise MeasureError(f"the missed flag was high{when} with the reference present: an injection was lost, and "
                           f"every later window opened after the reference edge")
    lost = risen("ref_lost", "ref_return")
    if high(start["from_holdover"]):
        raise MeasureError("the missed flag was high when forced holdover began: a re-phase left a window missed")
    return [lost, risen("park_lost", "holdover_to_power_down")]


def run(folder, common, corner, name, fref, above, shifts, power_down):
    """Free ring, then the core through every scenario at FREF with the preset ABOVE codes over the lowest fast
    one. Returns the figures."""
    vdd = common["VDD"]
    band, tables = keep_band(folder / name, common, 16 * fref)
    preset = min(preset_for(tables[band], 16 * fref) + LOCK_OFFSET, GRID[-1])
    code = min(preset_code(preset, preset_levels(corner), upward=True) + above, 31)
    print(f"{name}: band {band}, preset {preset:.4f} V, preset DAC code {code}")

    edges, changes, scenarios, stop, steady = timeline(fref, shifts, power_down)
    waves = control_waves(changes, vdd)
    values = common | {
        "NAME": name, "SETTLE_TIME": f"{SETTLE_TIME:.4g}", "STOP": f"{stop:.6g}",
        "REF": reference_wave(edges, fref, vdd), **{control.upper(): waves[control] for control in CONTROLS},
        **codes(common, band, 0, code),
    }
    spice.run(folder / name / f"{name}.sp", spice.fill(ROOT / "benches/modes.sp", values), minutes=40)
    check_bias(folder / name / f"{name}_bias.txt", FIRST_EDGE, FIRST_EDGE)
    result = read_table(folder / name / f"{name}.txt", COLUMNS)
    last_write = dict(scenarios)["holdover_to_power_down"]
    nominal, shortest, found = figures(result, scenarios, steady, fref, last_write)
    missed = missed_flag(result, scenarios, vdd)
    return nominal, shortest, found, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "VDD": float(os.environ["SIGNOFF_VDD"]), "VCC": float(os.environ["SIGNOFF_VCC"])}
    for name, *_ in RUNS:
        (folder / name).mkdir(parents=True, exist_ok=True)
    try:
        with ThreadPoolExecutor(len(RUNS)) as pool:
            jobs = [pool.submit(run, folder, common, corner, *settings) for settings in RUNS]
            results = [job.result() for job in jobs]
    except (spice.SimulationError, MeasureError) as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1

    worst = []
    for (name, *_), (nominal, shortest, found, missed) in zip(RUNS, results):
        for scenario in SCENARIOS:
            width, end, high = found[scenario]["shortest"]
            longest, _, _ = found[scenario]["longest"]
            print(f"{name}, {scenario}: shortest {'high' if high else 'low'} time {width * 1e12:.1f} ps "
                  f"({100 * width / nominal:.1f}%) ending at {end * 1e9:.3f} ns, longest {longest * 1e12:.1f} ps")
        print(f"{name}: missed window flagged at {missed[0] * 1e9:.3f} ns after the reference stopped, and at "
              f"{missed[1] * 1e9:.3f} ns after it stopped in a parked lap; nominal period {nominal * 1e12:.2f} ps")
        worst.append(shortest)
    for (name, *_), value in zip(RUNS, worst):
        print(f"min_pulse_{name.removeprefix('modes_')}_pct = {value:.6g}")
    print(f"min_pulse_pct = {min(worst):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
