"""The closed-loop bench: band, preset and pump code, then the locked run.

The search stands in for the calibration logic, which comes later. It picks the band whose
mid-scale frequency lies nearest the target from one run of the free ring, then the preset control
voltage that puts the natural edge a little early at the first comparison, from two short runs of
the whole core that stop just after it. Those runs restart the line exactly as the locked run does.
Their slope gives the ring's gain, and the pump code is the one whose loop gain lies nearest the
target, from the pump's code law and the PFD's gain near lock.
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
FRACTIONAL_GAIN = 0.5

# Loop gain K = g Icp |d(error)/d(vctrl)| / C, aimed at the middle of the bandwidth and peaking window
K_TARGET = 0.135
CAPACITANCE = 2.0e-12
PFD_GAIN = 0.98
PUMP_UNIT = 1.114e-6
OCTAVE_GAINS = (1.0, 1.94, 3.75, 7.29)
CODE_BITS = 7


def pump_current(code):
    """Pump current of a code: two octave bits over a 5-bit mantissa on 35 units. The octaves come out a little
    under 2 and 4 (pump_match at tt), so their measured gains are used."""
    return PUMP_UNIT * OCTAVE_GAINS[code >> 5] * (35 + (code & 31))


def pump_code(slope):
    """The code whose loop gain lies nearest K_TARGET, for a phase slope in seconds per volt over 16 periods."""
    gains = np.array([PFD_GAIN * pump_current(code) * abs(slope) / CAPACITANCE for code in range(2 ** CODE_BITS)])
    code = int(np.argmin(np.abs(np.log(gains / K_TARGET))))
    return code, gains[code]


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


def sequence(fref, cycles):
    """Times of the start-up sequence: the line restarts on the first reference edge after SETTLE."""
    period = 1 / fref
    delay = 1e-9
    restart = delay + np.ceil((SETTLE - delay) / period) * period
    release, run = restart - period / 4, restart + period / 2
    stop = restart + (cycles + 0.6) * period
    return {
        "REF_DELAY": f"{delay:.6g}", "REF_PERIOD": f"{period:.6g}", "REF_HIGH": f"{period / 2 - 50e-12:.6g}",
        "RELEASE": f"{release:.6g}", "RELEASE_END": f"{release + 0.2e-9:.6g}",
        "RUN": f"{run:.6g}", "RUN_END": f"{run + 0.2e-9:.6g}", "STOP": f"{stop:.6g}",
    }, restart


def core_run(folder, name, common, fref, band, code, preset, cycles):
    """The whole core from a settled operating point through the restart and CYCLES comparisons."""
    timing, restart = sequence(fref, cycles)
    vdd = common["VDD"]
    replica = "v(xcore.xv2i.vrep) v(xcore.xv2i.vref)"
    values = common | timing | {
        "FREF": fref, "PRESET": f"{preset:.6g}", "SETTLE_TIME": f"{SETTLE_TIME:.4g}",
        "B0": vdd * (band & 1), "B1": vdd * (band >> 1 & 1), "B2": vdd * (band >> 2 & 1),
        **{f"C{bit}": vdd * (code >> bit & 1) for bit in range(CODE_BITS)},
        "PFD_RST_END": 0, "HOLD_END": 0, "PRE_EN_END": 0, "MASK_END": 0,
        "SAVE": f"v(xcore.refpfd) v(xcore.ringpfd) v(vctrl) v(out_p) v(out_n) vvcc#branch vvdd#branch {replica} "
                f"v(xcore.ref_p) v(xcore.ref_n) v(xcore.t3_p) v(xcore.t3_n)",
        "MEASURE": f"wrdata {name}.txt v(xcore.refpfd) v(xcore.ringpfd) v(vctrl) v(out_p)-v(out_n) i(vvcc) i(vvdd) "
                   f"v(xcore.ref_p)-v(xcore.ref_n) v(xcore.t3_n)-v(xcore.t3_p)\n"
                   f"wrdata {name}_bias.txt {replica}",
    }
    # At ff eight such runs sharing the cores took over 30 minutes for 36 cycles
    spice.run(folder / f"{name}.sp", spice.fill(ROOT / "benches/loop.sp", values), minutes=55)
    check_bias(folder / f"{name}_bias.txt", restart)
    return restart


def check_bias(path, restart):
    """The v2i replica must sit within BIAS_TOLERANCE of its reference from the transient's start to the restart."""
    table = read_table(path, BIAS_COLUMNS)
    before = table["time"] <= restart
    error = np.max(np.abs(table["vrep"][before] - table["vref"][before]))
    print(f"bias settle: |vrep - vref| up to {error * 1e3:.2f} mV before the restart at {restart * 1e9:.2f} ns")
    if error > BIAS_TOLERANCE:
        raise MeasureError(f"{path.name}: the v2i replica is {error * 1e3:.1f} mV from its reference before the "
                           f"restart, the bias has not settled")


def first_error(folder, name, common, fref, band, code, preset):
    """Phase error at the PFD's first comparison after the restart, from a run of the whole core that stops
    there, so the restart's own stretch, the ring's settling after it and the releases are in it."""
    restart = core_run(folder, name, common, fref, band, code, preset, cycles=1)
    return loop_figures.first_error(read_table(folder / f"{name}.txt", loop_figures.COLUMNS), fref, common["VDD"],
                                    restart + 0.5 / fref)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cycles", type=int, default=36, help="reference cycles after the restart")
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

        # Preset: secant steps on the first comparison's error. The first step and the search's pump code use
        # the v2i's designed fractional gain.
        slope = -16 * FRACTIONAL_GAIN / target
        code, _ = pump_code(slope)
        guess = float(np.clip(0.6 + (target - bands[band]) / (FRACTIONAL_GAIN * target), 0.3, 0.9))
        points = [(guess, first_error(folder, "first_a", common, fref, band, code, guess))]
        second = float(np.clip(guess + (-aim - points[0][1]) / slope, 0.3, 0.9))
        points.append((second, first_error(folder, "first_b", common, fref, band, code, second)))
        (v1, e1), (v2, e2) = points
        if e2 == e1:
            raise MeasureError("the first comparison's error does not follow vctrl")
        preset = float(np.clip(v2 + (-aim - e2) * (v2 - v1) / (e2 - e1), 0.3, 0.9))
        print(f"preset search: {', '.join(f'{v:.4f} V {e * 1e12:+.1f} ps' for v, e in points)}; "
              f"aim {-aim * 1e12:+.1f} ps at {preset:.4f} V")
        code, gain = pump_code((e2 - e1) / (v2 - v1))
        print(f"pump code {code}: {pump_current(code) * 1e6:.1f} uA by the code law, loop gain {gain:.3f} expected")

        restart = core_run(folder, "loop", common, fref, band, code, preset, arguments.cycles)
        found, errors = loop_figures.figures(read_table(folder / "loop.txt", loop_figures.COLUMNS), fref, vdd, vcc,
                                             restart + 0.5 / fref)
    except (spice.SimulationError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for cycle, error in enumerate(errors):
        print(f"cycle {cycle}: phase error {error * 1e12:+.2f} ps")
    print(f"preset_vctrl = {preset:.4f}")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
