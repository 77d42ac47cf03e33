"""The closed-loop bench: band and preset search on the free ring, then the locked run.

The search stands in for the calibration logic, which comes later: it picks the band whose
mid-scale frequency lies nearest the target, then the preset control voltage that puts the
natural edge a little early at the first comparison, from runs of the whole core's free ring after
a restart. The free runs release the preset switch as the locked run does, so its charge injection
is in the count.
The pump runs at code 6 (about 215 uA at tt), since the code that the K calibration would pick
from the tuning bench's K_dl (code 3) let the ring's settling after the restart run the error out
to 180 ps.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import loop_figures, spice
from .edges import MeasureError, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
BANDS = 8
SEGMENT = 6e-9
SETTLE = 3e-9
SETTLE_TIME = 300e-9
BIAS_TOLERANCE = 5e-3
BIAS_COLUMNS = ("time", "vrep", "vref")
FRACTIONAL_GAIN = 0.4


def early_target(fref):
    """Natural edge lead aimed for: at least 50 ps, and inside a quarter ring period."""
    return 56e-12 + (250e6 - fref) / 62.5e6 * 8e-12


def free_ring(folder, name, common, segments):
    """Frequency of the free ring with standard tap loads, for each (band, vctrl) segment of one run."""
    levels = {bit: [] for bit in range(3)}
    control = []
    for index, (band, volts) in enumerate(segments):
        start, end = 2e-9 + index * SEGMENT, 2e-9 + (index + 1) * SEGMENT - 0.05e-9
        for bit in range(3):
            level = common["VDD"] if band >> bit & 1 else 0
            levels[bit] += [f"{start:.4g} {level}", f"{end:.4g} {level}"]
        control += [f"{start:.4g} {volts:.5g}", f"{end:.4g} {volts:.5g}"]
    first = [f"0 {segments[0][1]:.5g}"]
    text = spice.fill(ROOT / "benches/loop_band.sp", common | {
        "B0": " ".join(levels[0]), "B1": " ".join(levels[1]), "B2": " ".join(levels[2]),
        "VCTRL": " ".join(first + control), "STOP": f"{2e-9 + len(segments) * SEGMENT:.4g}", "TABLE": f"{name}.txt"})
    spice.run(folder / f"{name}.sp", text)
    table = read_table(folder / f"{name}.txt", ("time", "ring"))
    edges = crossings(table["time"], table["ring"], 0.0)
    found = []
    for index, (band, volts) in enumerate(segments):
        start = 2e-9 + index * SEGMENT
        inside = edges[(edges > start + SEGMENT / 2) & (edges < start + SEGMENT - 0.1e-9)]
        if len(inside) < 4:
            raise MeasureError(f"{name}: band {band} at {volts:.3f} V gave {len(inside)} ring edges, the ring does not run")
        found.append(1 / np.mean(np.diff(inside)))
    return found


def sequence(fref, cycles, free):
    """Times of the start-up sequence: the line restarts on the first reference edge after SETTLE."""
    period = 1 / fref
    delay = 1e-9
    restart = delay + np.ceil((SETTLE - delay) / period) * period
    release, run = restart - period / 4, restart + period / 2
    stop = run + 6e-9 if free else restart + (cycles + 0.6) * period
    return {
        "REF_DELAY": f"{delay:.6g}", "REF_PERIOD": f"{period:.6g}", "REF_HIGH": f"{period / 2 - 50e-12:.6g}",
        "RELEASE": f"{release:.6g}", "RELEASE_END": f"{release + 0.2e-9:.6g}",
        "RUN": f"{run:.6g}", "RUN_END": f"{run + 0.2e-9:.6g}", "STOP": f"{stop:.6g}",
    }, restart, run, stop


def core_run(folder, name, common, fref, band, code, preset, cycles=0, free=False):
    timing, restart, run, stop = sequence(fref, cycles, free)
    vdd = common["VDD"]
    high_after = vdd if free else 0
    values = common | timing | {
        "FREF": fref, "PRESET": f"{preset:.6g}",
        "B0": vdd * (band & 1), "B1": vdd * (band >> 1 & 1), "B2": vdd * (band >> 2 & 1),
        "C0": vdd * (code & 1), "C1": vdd * (code >> 1 & 1), "C2": vdd * (code >> 2 & 1), "C3": vdd * (code >> 3 & 1),
        "PFD_RST_END": high_after, "HOLD_END": high_after, "PRE_EN_END": 0, "MASK_END": vdd if free else 0,
    }
    replica = "v(xcore.xv2i.vrep) v(xcore.xv2i.vref)"
    values["SETTLE_TIME"] = f"{SETTLE_TIME:.4g}"
    if free:
        values["SAVE"] = f"v(out_p) v(out_n) {replica}"
        values["MEASURE"] = f"wrdata {name}.txt v(out_p)-v(out_n)"
    else:
        values["SAVE"] = f"v(xcore.refpfd) v(xcore.ringpfd) v(vctrl) v(out_p) v(out_n) vvcc#branch vvdd#branch {replica}"
        values["MEASURE"] = f"wrdata {name}.txt v(xcore.refpfd) v(xcore.ringpfd) v(vctrl) v(out_p)-v(out_n) i(vvcc) i(vvdd)"
    values["MEASURE"] += f"\nwrdata {name}_bias.txt {replica}"
    # At ff eight such runs sharing the cores took over 30 minutes for 36 cycles
    spice.run(folder / f"{name}.sp", spice.fill(ROOT / "benches/loop.sp", values), minutes=55)
    check_bias(folder / f"{name}_bias.txt", restart)
    return restart, run, stop


def check_bias(path, restart):
    """The v2i replica must sit within BIAS_TOLERANCE of its reference from the transient's start to the restart."""
    table = read_table(path, BIAS_COLUMNS)
    before = table["time"] <= restart
    error = np.max(np.abs(table["vrep"][before] - table["vref"][before]))
    print(f"bias settle: |vrep - vref| up to {error * 1e3:.2f} mV before the restart at {restart * 1e9:.2f} ns")
    if error > BIAS_TOLERANCE:
        raise MeasureError(f"{path.name}: the v2i replica is {error * 1e3:.1f} mV from its reference before the "
                           f"restart, the bias has not settled")


def free_error(folder, name, common, fref, band, code, preset):
    """Phase error that the first comparison would see: sixteen free periods after the restart, less the
    reference period. The restart's own stretch and the ring's settling after it are in the count."""
    _, run, _ = core_run(folder, name, common, fref, band, code, preset, free=True)
    table = read_table(folder / f"{name}.txt", ("time", "out"))
    edges = crossings(table["time"], table["out"], 0.0)
    edges = edges[edges > run - 0.5 / fref]
    if len(edges) < 17:
        raise MeasureError(f"{name}: {len(edges)} output edges after the restart, the ring does not run")
    return edges[16] - edges[0] - 1 / fref


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cycles", type=int, default=36, help="reference cycles after the restart")
    parser.add_argument("--code", type=int, default=6, help="charge pump current code")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    fref = float(os.environ.get("SIGNOFF_FREF") or 250e6)
    vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "VDD": vdd, "VCC": vcc}
    aim = early_target(fref)
    target = 1 / ((1 / fref - aim) / 16)

    try:
        # Band: the one whose mid-scale frequency lies nearest the target, so drift has room either way
        bands = free_ring(folder, "band", common, [(band, 0.6) for band in range(BANDS)])
        band = int(np.argmin([abs(np.log(frequency / target)) for frequency in bands]))
        print(f"band search: {', '.join(f'{frequency / 1e9:.3f}' for frequency in bands)} GHz at 0.6 V; band {band}")

        # Preset: secant steps on the first comparison's error, counted on the whole core's free ring.
        # The first step uses the v2i's designed fractional gain.
        slope = -16 * FRACTIONAL_GAIN / target
        guess = float(np.clip(0.6 + (target - bands[band]) / (FRACTIONAL_GAIN * target), 0.3, 0.9))
        points = [(guess, free_error(folder, "free_a", common, fref, band, arguments.code, guess))]
        second = float(np.clip(guess + (-aim - points[0][1]) / slope, 0.3, 0.9))
        points.append((second, free_error(folder, "free_b", common, fref, band, arguments.code, second)))
        (v1, e1), (v2, e2) = points
        if e2 == e1:
            raise MeasureError("the free ring's phase does not follow vctrl")
        preset = float(np.clip(v2 + (-aim - e2) * (v2 - v1) / (e2 - e1), 0.3, 0.9))
        print(f"preset search: {', '.join(f'{v:.4f} V {e * 1e12:+.1f} ps' for v, e in points)}; "
              f"aim {-aim * 1e12:+.1f} ps at {preset:.4f} V")

        restart, _, _ = core_run(folder, "loop", common, fref, band, arguments.code, preset, cycles=arguments.cycles)
        found, errors = loop_figures.figures(read_table(folder / "loop.txt", loop_figures.COLUMNS), fref, vdd, vcc,
                                             restart + 0.5 / fref)
    except (spice.SimulationError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for cycle, error in enumerate(errors):
        print(f"cycle {cycle}: phase error {error * 1e12:+.2f} ps")
    print(f"preset_vctrl = {preset:.4f}")
    print(f"band = {band}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
