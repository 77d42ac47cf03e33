"""The modes bench: shortest output high or low time of the whole core through loss of reference and every
mode change, as a share of the nominal period in steady injection.

The pump is held and the preset switch keeps vctrl near the lock point found from the free ring, so the
output's timing comes from the line, its select and the controls alone. The logic's controls follow its
states (rtl/README.md), with the calibration's counting steps left out, because the line only runs free
then and vctrl is held anyway.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .edges import MeasureError, crossings, read_table
from .loop_bench import (GRID, SETTLE_TIME, check_bias, codes, keep_band, preset_code, preset_for,
                         preset_levels)

ROOT = Path(__file__).resolve().parent.parent
FREF = 250e6
FIRST_EDGE = 1e-9
REF_EDGE = 50e-12
CONTROL_EDGE = 100e-12
LOGIC_DELAY = 0.5e-9
COLUMNS = ("time", "out", "missed", "sel", "vctrl")
EDGES_PER_REFERENCE = 16

# The core's ring runs a little slower than the free ring with standard loads (loop bench search runs),
# so the preset sits this far above the free ring's point for 16 fref.
LOCK_OFFSET = 0.005

# Power-down is written on cfg_clk, whose edges have no relation to the ring, so every phase of the open
# edge against the output occurs. These delays after the reference edge before each write put the select's
# rise about 30 ps into a high time at tt (open reaches sel about 0.46 ns after its source), so it cuts it.
POWER_DOWN_PHASE = 1.97e-9
HOLDOVER_POWER_DOWN_PHASE = 0.97e-9

SCENARIOS = ("start_up", "injection", "ref_lost", "stuck_high", "ref_return", "to_holdover", "from_holdover",
             "to_power_down", "from_power_down", "holdover_to_power_down")


def timeline(fref=FREF):
    """Reference edges, control changes and scenario starts, all in seconds.

    Returns (present, stuck, changes, scenarios, stop, steady): the indices of the reference edges that
    arrive, the stuck-high interval, a sorted list of (time, {control: level}) with levels 0 or 1, a
    list of (name, start) in time order, the run's end, and the first edge index of two laps of steady
    injection.
    """
    period = 1 / fref

    def edge(index):
        return FIRST_EDGE + index * period

    def fall(index):
        return edge(index) + period / 2

    changes = []
    scenarios = []

    def change(time, **levels):
        changes.append((time, levels))

    def restart(index, detector=True):
        """Re-phase release on the fall before reference edge INDEX, and the PFD a period and a half later
        unless the next mode change comes first."""
        change(fall(index - 1) + LOGIC_DELAY, ref_en=1, open=0, mask=0)
        if detector:
            change(edge(index) + 1.5 * period, pfd_rst=0)

    # settle with the line open and the reference gated low, then the first re-phase
    change(0.0, open=1, ref_en=0, mask=1, pfd_rst=1)
    scenarios.append(("start_up", 0.0))
    restart(1)

    # 1. injection near lock; the injected edges 2 and 3 give the nominal period
    scenarios.append(("injection", fall(2)))
    steady = 2

    # 2. the reference stops low after edge 3; two windows close by the backstop before the logic's
    # holdover masks injection
    scenarios.append(("ref_lost", fall(3)))
    change(fall(5), mask=1, pfd_rst=1)

    # 3. stuck high over a window
    stuck = (edge(6) - period / 4, fall(6))
    scenarios.append(("stuck_high", stuck[0]))

    # 4. the reference returns at edge 7 and the logic re-phases on a control edge; the preset search
    # and the two control cycles of the stopped line are left out, because the line is still then
    scenarios.append(("ref_return", stuck[1]))
    change(edge(7) + LOGIC_DELAY, open=1, ref_en=0)
    restart(8, detector=False)

    # 5. mode changes: forced holdover and back
    scenarios.append(("to_holdover", edge(9) + LOGIC_DELAY))
    change(edge(9) + LOGIC_DELAY, ref_en=0, mask=1, pfd_rst=1)
    scenarios.append(("from_holdover", edge(10) + LOGIC_DELAY))
    change(edge(10) + LOGIC_DELAY, open=1)
    restart(11, detector=False)

    # power-down and back; pd itself has no port on the core
    scenarios.append(("to_power_down", edge(12) + POWER_DOWN_PHASE))
    change(edge(12) + POWER_DOWN_PHASE, open=1, ref_en=0, mask=1, pfd_rst=1)
    scenarios.append(("from_power_down", fall(13) + LOGIC_DELAY))
    restart(14, detector=False)

    # forced holdover after the first lap, then power-down from it
    scenarios.append(("to_holdover", edge(15) + LOGIC_DELAY))
    change(edge(15) + LOGIC_DELAY, ref_en=0, mask=1)
    scenarios.append(("holdover_to_power_down", edge(16) + HOLDOVER_POWER_DOWN_PHASE))
    change(edge(16) + HOLDOVER_POWER_DOWN_PHASE, open=1)
    stop = edge(17)

    present = [index for index in range(0, 17) if index <= 3 or 7 <= index]
    changes.sort(key=lambda item: item[0])
    return present, stuck, changes, scenarios, stop, steady


def reference_wave(present, stuck, fref, vdd):
    """PWL points of the reference: a pulse for each edge index present, and the stuck-high interval."""
    period = 1 / fref
    high = period / 2 - REF_EDGE
    pulses = [(FIRST_EDGE + index * period, FIRST_EDGE + index * period + REF_EDGE + high) for index in present]
    pulses.append((stuck[0], stuck[1]))
    pulses.sort()
    points = ["0 0"]
    last = 0.0
    for rise, fall in pulses:
        if rise <= last or fall <= rise + REF_EDGE:
            raise MeasureError(f"reference pulses overlap at {rise * 1e9:.3f} ns")
        points += [f"{rise:.6g} 0", f"{rise + REF_EDGE:.6g} {vdd}", f"{fall:.6g} {vdd}", f"{fall + REF_EDGE:.6g} 0"]
        last = fall + REF_EDGE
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


def missed_flag(table, scenarios, vdd):
    """Time at which the missed flag rose after the reference stopped.

    The flag is a level that holds the last backstop's verdict, so it is read at the scenario boundaries:
    low when the reference stops, because every window up to then took its edge, and high by the stuck
    reference, after the backstops with no reference."""
    time, missed = table["time"], table["missed"]
    start = dict(scenarios)
    stop, stuck = start["ref_lost"], start["stuck_high"]
    rises = crossings(time, missed, vdd / 2, True)
    if np.interp(stop, time, missed) > vdd / 2:
        earlier = rises[rises < stop]
        when = f" at {earlier[-1] * 1e9:.3f} ns" if len(earlier) else " from the start"
        raise MeasureError(f"the missed flag was high{when} with the reference present: an injection was lost, "
                           f"and every later window opened after the reference edge")
    later = rises[(rises >= stop) & (rises < stuck)]
    if not len(later) or np.interp(stuck, time, missed) < vdd / 2:
        raise MeasureError("the select flagged no missed window after the reference stopped")
    return float(later[0])


def figures(table, scenarios, steady_start, fref, vdd):
    """Nominal period, minimum pulse and the per-scenario extremes of one run's table."""
    starts, ends, high = pulses(table["time"], table["out"])
    rising = ends[~high]
    nominal = nominal_period(rising, steady_start, fref)
    found = scenario_pulses(starts, ends, high, scenarios)
    shortest = min(entry["shortest"][0] for entry in found.values())
    return nominal, 100 * shortest / nominal, found


def run(folder, common, fref, corner, name="modes"):
    """Free ring, then the core through every scenario. Returns the figures."""
    vdd = common["VDD"]
    band, tables = keep_band(folder, common, 16 * fref)
    preset = min(preset_for(tables[band], 16 * fref) + LOCK_OFFSET, GRID[-1])
    code = preset_code(preset, preset_levels(corner), upward=True)
    print(f"preset {preset:.4f} V, preset DAC code {code}")

    present, stuck, changes, scenarios, stop, steady = timeline(fref)
    waves = control_waves(changes, vdd)
    period = 1 / fref
    values = common | {
        "NAME": name, "SETTLE_TIME": f"{SETTLE_TIME:.4g}", "STOP": f"{stop:.6g}",
        "REF": reference_wave(present, stuck, fref, vdd), "REF_EN": waves["ref_en"], "OPEN": waves["open"],
        "MASK": waves["mask"], "PFD_RST": waves["pfd_rst"], **codes(common, band, 0, code),
    }
    spice.run(folder / f"{name}.sp", spice.fill(ROOT / "benches/modes.sp", values), minutes=40)
    check_bias(folder / f"{name}_bias.txt", FIRST_EDGE + period, FIRST_EDGE + period)
    result = read_table(folder / f"{name}.txt", COLUMNS)
    nominal, shortest, found = figures(result, scenarios, FIRST_EDGE + steady * period, fref, vdd)
    missed = missed_flag(result, scenarios, vdd)
    return nominal, shortest, found, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    fref = float(os.environ.get("SIGNOFF_FREF") or FREF)
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "VDD": float(os.environ["SIGNOFF_VDD"]), "VCC": float(os.environ["SIGNOFF_VCC"])}
    try:
        nominal, shortest, found, missed = run(folder, common, fref, os.environ["SIGNOFF_CORNER"])
    except (spice.SimulationError, MeasureError) as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1

    for name in SCENARIOS:
        width, end, high = found[name]["shortest"]
        longest, _, _ = found[name]["longest"]
        print(f"{name}: shortest {'high' if high else 'low'} time {width * 1e12:.1f} ps ending at {end * 1e9:.3f} ns, "
              f"longest {longest * 1e12:.1f} ps")
    print(f"missed window flagged at {missed * 1e9:.3f} ns, after the reference stopped")
    print(f"nominal_period_ps = {nominal * 1e12:.6g}")
    for name in SCENARIOS:
        print(f"min_pulse_{name}_pct = {100 * found[name]['shortest'][0] / nominal:.6g}")
    print(f"min_pulse_pct = {shortest:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
