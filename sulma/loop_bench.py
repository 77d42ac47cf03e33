"""The closed-loop bench in two runs: settling on a behavioural ring, then cycles on transistors in lock.

The whole transistor loop takes over 30 minutes a corner to settle, so two runs serve in its place. The
free ring is measured over the bands at mid-scale and then over the control range of the two bands nearest
the target, and the one that needs vctrl nearest mid-scale is kept. Two short runs of the whole core on
transistors with the pump held give the natural edge's error against vctrl over the first laps that the
PFD compares. The settling run starts from a preset
that puts the natural edge at least 50 ps early, with a behavioural ring and dividers fitted to those
runs and the transistor edge gates, converters, PFD and pump, and runs until the error has settled. The
transistor run starts the whole core 5 ps early of the lock point of the same fit, with the pump code that
the logic's count would pick, and runs ten cycles, of which the last eight are judged. At 250 MHz it
goes on with a step of the reference's period, whose response is compared with the time-step model's and
fitted for the loop gain.
"""

import argparse
import math
import os
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

from . import loop_figures, spice
from .edges import MeasureError, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
BANDS = 8
SEGMENT = 6e-9
SETTLE = 3e-9
# The transient operating point must also bring the preset DAC up and vctrl onto it: the DAC takes up to
# 521 ns from the supplies' ramp at ss (preset_powerup). The decks run it at a 50 ps step: at 100 and
# 200 ps the bias cell's Q3 stopped it with a time step too small at tt once the stages had cross pairs.
SETTLE_TIME = 600e-9
BIAS_TOLERANCE = 5e-3
PRESET_TOLERANCE = 1e-3
BIAS_COLUMNS = ("time", "vrep", "vref", "vctrl")
GRID = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)

# Runs: cycles of the settling run, of the transistor run in lock and after the period step
# The settling run starts over 50 ps early and closes by about 11% a comparison at tt, so the last eight
# of 36 lie within about 1 ps of where 48 left them (3.57 against 2.46 ps at tt and 187.5 MHz).
SETTLING_CYCLES = 36
LOCK_CYCLES = 10
# The fit of K holds within 1% of the ten-comparison one over eight at tt and 250 MHz, and each comparison
# costs about 4% of the transistor run
STEP_CYCLES = 8
# The reference's period grows by PERIOD_STEP, so the next reference edge arrives 20 ps late of the natural
# edge and the loop takes it up as (1 - K)^n. The select allows about 50 ps late.
PERIOD_STEP = 20e-12
STEP_FREF = 250e6
SEARCH_OFFSET = 0.03
SEARCH_STEP = 0.04
SEARCH_LAPS = 2
SETTLING_LAPS = 3
# The closed loop locks a few picoseconds early of the held runs' zero (the pump's static offset), so the
# transistor run starts early of it. Started 5 ps late, it was still closing in over the last eight of ten
# comparisons at tt (vctrl moved 4.5 mV), and at ff and 250 MHz it lost the ring's cycle after the restart.
# With the reset delay and the one-edge pump drivers, the start at ss and 250 MHz lands within 0.2 ps of the
# lock point, too close for the correction's sign to show.
START_ERROR = -5e-12
SHARPNESS = 22
WINDOW_PHASE = 15.5
RELEASE_LAG = 100e-12
# The line closes this long after the start, and the logic's release steps follow a falling reference edge
# by LOGIC_DELAY
CLOSE = 1e-9
LOGIC_DELAY = 0.3e-9
# The preset switch opens this long before the pump and the PFD are released, and the trim's charge goes in
# from 0.3 ns after it
PRESET_LEAD = 1.6e-9
SLOPE_SPREAD = 3e-12

# Loop gain K = g Icp |d(error)/d(vctrl)| / C, aimed at the middle of the bandwidth and peaking window. The logic's
# count sees Icp K_dl / C at the corner but not g, the PFD and pump's charge gain near lock, which it takes as
# 1.03, the middle of the 1.03 to 1.05 that the model bench measures at the three corners. The count runs at the
# preset's vctrl, and K at the lock point comes out up to 7% under it at tt, so the aim sits above the window's
# 0.135.
PRESET_BITS = 5
# The trim's charge goes in over this time, after the preset switch has opened
TRIM_TIME = 1e-9

K_TARGET = 0.142
PFD_GAIN = 1.03
CODE_BITS = 7


def pump_code(slope, law):
    """The code whose loop gain lies nearest K_TARGET, for a phase slope in seconds per volt over 16 periods,
    as the logic's count picks it from the corner's pump law and capacitor (LAW: pump_unit, pump_octave, cap)."""
    from . import model_measure

    gains = np.array([PFD_GAIN * model_measure.pump_current(law, code) * abs(slope) / law["cap"]
                      for code in range(2 ** CODE_BITS)])
    code = int(np.argmin(np.abs(np.log(gains / K_TARGET))))
    return code, gains[code]


def early_target(fref):
    """Natural edge lead aimed for: at least 50 ps, and inside a quarter ring period."""
    return 56e-12 + (250e6 - fref) / 62.5e6 * 8e-12


def preset_for(frequencies, target):
    """Control voltage at which the tuning table gives TARGET, clipped to the preset range."""
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the band's frequency does not rise with vctrl")
    return float(np.clip(np.interp(target, frequencies, GRID, left=GRID[0], right=GRID[-1]), GRID[0], GRID[-1]))


def neighbour(bands, target):
    """The band nearest TARGET at mid-scale, and its neighbour on the target's side (None at either end)."""
    band = int(np.argmin([abs(np.log(frequency / target)) for frequency in bands]))
    other = band + 1 if bands[band] < target else band - 1
    return band, other if 0 <= other < len(bands) else None


def central_band(tables, target):
    """Of {band: tuning table}, the band whose control voltage for TARGET lies nearest mid-scale. A target
    outside a band's table counts as that band's end of the range, and a band whose frequency does not rise
    with vctrl can't be preset, so it is passed over."""
    middle = GRID[len(GRID) // 2]
    distance = {}
    for band, table in tables.items():
        try:
            distance[band] = abs(preset_for(table, target) - middle)
        except MeasureError:
            continue
    if not distance:
        raise MeasureError(f"no band's frequency rises with vctrl: bands {sorted(tables)}")
    return min(distance, key=distance.get)


def choose_band(bands, measure, target):
    """The band for TARGET, from the band search BANDS at mid-scale: of the nearest band and its neighbour on
    the target's side, the one whose control voltage lies nearest mid-scale, so drift has room either way.
    MEASURE takes a list of bands and returns {band: tuning table}. Returns (band, tables)."""
    nearest, other = neighbour(bands, target)
    candidates = [band for band in (nearest, other) if band is not None]
    tables = measure(candidates)
    return central_band(tables, target), tables


def keep_band(folder, common, target):
    """Free ring of every band at mid-scale, then the tuning tables of the two bands that choose_band weighs.
    Returns (band, tables)."""
    bands = free_ring(folder, "band", common, [(band, 0.6) for band in range(BANDS)])
    print(f"band search: {', '.join(f'{frequency / 1e9:.3f}' for frequency in bands)} GHz at 0.6 V")

    def measure(candidates):
        found = free_ring(folder, "table", common, [(band, volts) for band in candidates for volts in GRID])
        return {band: found[index * len(GRID):(index + 1) * len(GRID)] for index, band in enumerate(candidates)}

    band, tables = choose_band(bands, measure, target)
    for candidate, table in tables.items():
        print(f"band {candidate}: {', '.join(f'{f / 1e9:.4f}' for f in table)} GHz at {', '.join(map(str, GRID))} V")
    print(f"band {band} kept")
    return band, tables


def phase_slope(frequencies, volts):
    """Change of the natural edge's time over 16 periods per volt of vctrl, from the tuning table."""
    gradient = np.gradient(np.asarray(frequencies, dtype=float), GRID)
    frequency, slope = np.interp(volts, GRID, frequencies), np.interp(volts, GRID, gradient)
    return -16 * slope / frequency ** 2


def error_fit(first, second):
    """Straight line through two (vctrl, first comparison's error) points: returns (error at 0 V, slope)."""
    (v1, e1), (v2, e2) = first, second
    slope = (e2 - e1) / (v2 - v1) if v1 != v2 else 0.0
    if not slope < 0:
        raise MeasureError(f"the first comparison's error does not fall as vctrl rises: {e1 * 1e12:+.1f} ps at "
                           f"{v1:.4f} V, {e2 * 1e12:+.1f} ps at {v2:.4f} V")
    return e1 - slope * v1, slope


def volts_for(fit, error):
    """Control voltage at which the fit gives ERROR, clipped to the preset range."""
    offset, slope = fit
    return float(np.clip((error - offset) / slope, GRID[0], GRID[-1]))


def ring_table(fit, fref, vdd):
    """Breakpoints of the behavioural ring's frequency against vctrl from 0 V to vdd, so that its natural edge
    follows the fitted error: 16 periods last one reference period plus the error."""
    offset, slope = fit
    points = []
    for volts in np.linspace(0, vdd, 13):
        span = max(1 / fref + offset + slope * volts, 0.5 / fref)
        points.append(f"{volts:.4g}, {16 / span:.9g}")
    return ", ".join(points)


def free_ring(folder, name, common, segments, deck="benches/loop_band.sp", minutes=30):
    """Frequency of the free ring for each (band, vctrl) segment of one run, with standard tap loads unless
    another deck of the same placeholders is given."""
    levels = {bit: [] for bit in range(3)}
    control = []
    for index, (band, volts) in enumerate(segments):
        start, end = 2e-9 + index * SEGMENT, 2e-9 + (index + 1) * SEGMENT - 0.05e-9
        for bit in range(3):
            level = common["VDD"] if band >> bit & 1 else 0
            levels[bit] += [f"{start:.5g} {level}", f"{end:.5g} {level}"]
        control += [f"{start:.5g} {volts:.5g}", f"{end:.5g} {volts:.5g}"]
    first = [f"0 {segments[0][1]:.5g}"]
    text = spice.fill(ROOT / deck, common | {
        "B0": " ".join(levels[0]), "B1": " ".join(levels[1]), "B2": " ".join(levels[2]),
        "VCTRL": " ".join(first + control), "STOP": f"{2e-9 + len(segments) * SEGMENT:.5g}", "TABLE": f"{name}.txt"})
    spice.run(folder / f"{name}.sp", text, minutes=minutes)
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


def released(restart, fref):
    """Time at which the PFD is released, half a period after the reference edge that ends the last lap left
    to settle."""
    return restart + (SETTLING_LAPS + 0.5) / fref


def sequence(fref, cycles):
    """Times of the start-up sequence, as the logic's re-phase drives it on the reference's falling edges. The
    line closes at CLOSE and the ring runs free, masked, on the preset DAC. The falling edge before the
    alignment's sample raises align, the next drops it, raises park and unmasks the line, and the one after
    the parked injection drops park. The parked injection takes the restart edge. The pump, the preset
    switch and the PFD are released SETTLING_LAPS and a half periods after it, because the first lap after a
    park runs slow and the injection carries part of each lap's error into the next. CYCLES comparisons
    follow. RELEASE and RELEASE_END are the settling run's release, a quarter period before the restart."""
    period = 1 / fref
    delay = 1e-9
    restart = delay + np.ceil((SETTLE + 1.5 * period - delay) / period) * period
    release, run = restart - period / 4, released(restart, fref)
    stop = run + (cycles + 0.1) * period
    align, park, unpark = restart - 1.5 * period + LOGIC_DELAY, restart - 0.5 * period + LOGIC_DELAY, \
        restart + 0.5 * period + LOGIC_DELAY

    # The release ramp starts after the reference's falling edge, not on it. Two breakpoints a few
    # femtoseconds apart stop KLU with a time step too small at ss and ff. The preset switch opens
    # ahead of it, so that a trim can move vctrl off the DAC's level.
    ramp = run + RELEASE_LAG
    times = {"CLOSE": CLOSE, "ALIGN": align, "PARK": park, "UNPARK": unpark, "PRESET_OFF": ramp - PRESET_LEAD,
             "RELEASE": release, "RUN": ramp}
    values = {"REF_DELAY": f"{delay:.6g}", "REF_PERIOD": f"{period:.6g}", "REF_HIGH": f"{period / 2 - 50e-12:.6g}",
              "STOP": f"{stop:.6g}"}
    for name, time in times.items():
        values[name], values[f"{name}_END"] = f"{time:.9g}", f"{time + 0.2e-9:.9g}"
    return values, restart


def reference_wave(timing, vdd, step_from=None, step=0.0):
    """The reference source: a pulse train, or with its period longer by STEP from the first reference edge
    after STEP_FROM on, written out edge by edge."""
    delay, period = float(timing["REF_DELAY"]), float(timing["REF_PERIOD"])
    high, stop = float(timing["REF_HIGH"]), float(timing["STOP"])
    if step_from is None:
        return f"PULSE(0 {vdd} {delay:.6g} 50p 50p {high:.6g} {period:.6g})"
    points = ["0 0"]
    edge, late = 0, 0.0
    while delay + edge * period < stop:
        if delay + edge * period > step_from:
            late += step
        start = delay + edge * period + late
        for time, level in ((start, 0), (start + 50e-12, vdd), (start + 50e-12 + high, vdd),
                            (start + 100e-12 + high, 0)):
            points.append(f"{time:.6g} {level}")
        edge += 1
    return "PWL(" + " ".join(points) + ")"


def band_levels(band, vdd):
    """Levels of the band inputs B0 to B2 for a band code."""
    return {f"B{bit}": vdd * (band >> bit & 1) for bit in range(3)}


def codes(common, band, code, preset=0):
    vdd = common["VDD"]
    return (band_levels(band, vdd) | {f"C{bit}": vdd * (code >> bit & 1) for bit in range(CODE_BITS)}
            | {f"P{bit}": vdd * (preset >> bit & 1) for bit in range(PRESET_BITS)})


def preset_code(volts, levels, upward=False):
    """The preset DAC's code nearest VOLTS, or the lowest at or above it when UPWARD, for the DAC's levels at
    codes 0 and 31 (LEVELS)."""
    low, high = levels
    if not high > low:
        raise MeasureError(f"preset DAC levels {low!r} to {high!r} do not rise")
    steps = (volts - low) / (high - low) * (2 ** PRESET_BITS - 1)
    code = math.ceil(steps - 1e-6) if upward else round(steps)
    return int(min(max(code, 0), 2 ** PRESET_BITS - 1))


def preset_volts(code, levels):
    low, high = levels
    return low + (high - low) * code / (2 ** PRESET_BITS - 1)


def dac_level(code, held_codes, held_volts, levels):
    """vctrl at a preset CODE, interpolated from the levels that the held runs measured at HELD_CODES, or from
    the committed end levels where the two codes are the same."""
    (first, second), (low, high) = held_codes, held_volts
    if first == second:
        return preset_volts(code, levels)
    return low + (high - low) * (code - first) / (second - first)


def trim_wave(start, volts, cap):
    """Current into vctrl that moves it by VOLTS on CAP over TRIM_TIME from START."""
    current = volts * cap / TRIM_TIME
    return (f"0 0 {start:.6g} 0 {start + 20e-12:.6g} {current:.6g} {start + TRIM_TIME:.6g} {current:.6g} "
            f"{start + TRIM_TIME + 20e-12:.6g} 0")


def core_run(folder, name, common, fref, band, code, preset, cycles, step_from=None, step=0.0, held=False, trim=None):
    """The whole core from a settled operating point through the restart and CYCLES comparisons, with the preset
    DAC at code PRESET; HELD keeps the pump on hold and vctrl on the preset. TRIM, (volts, capacitance), moves
    vctrl off the DAC's level once the preset switch has opened."""
    timing, restart = sequence(fref, cycles)
    replica = "v(xcore.xv2i.vrep) v(xcore.xv2i.vref)"
    if trim is None:
        trim_points = "0 0"
    else:
        trim_points = trim_wave(float(timing["PRESET_OFF_END"]) + 0.1e-9, *trim)
    values = common | timing | codes(common, band, code, preset) | {
        "FREF": fref, "TRIM": trim_points, "SETTLE_TIME": f"{SETTLE_TIME:.4g}",
        "REF_WAVE": reference_wave(timing, common["VDD"], step_from, step), "HELD": common["VDD"] if held else 0,
        "SAVE": f"v(xcore.refpfd) v(xcore.ringpfd) v(vctrl) v(out_p) v(out_n) vvcc#branch vvdd#branch {replica} "
                f"v(xcore.ref_p) v(xcore.ref_n) v(xcore.t3_p) v(xcore.t3_n)",
        "MEASURE": f"wrdata {name}.txt v(xcore.refpfd) v(xcore.ringpfd) v(vctrl) v(out_p)-v(out_n) i(vvcc) i(vvdd) "
                   f"v(xcore.ref_p)-v(xcore.ref_n) v(xcore.t3_n)-v(xcore.t3_p)\n"
                   f"wrdata {name}_bias.txt {replica} v(vctrl)",
    }
    spice.run(folder / f"{name}.sp", spice.fill(ROOT / "benches/loop.sp", values), minutes=40)
    check_bias(folder / f"{name}_bias.txt", float(timing["CLOSE"]), float(timing["PRESET_OFF"]))
    return restart


def settling_run(folder, common, fref, fit, code, preset, cycles):
    """The loop with a behavioural ring that follows the fitted error, from the preset DAC's code PRESET through
    CYCLES comparisons."""
    timing, restart = sequence(fref, cycles)
    period = 1 / fref
    values = common | timing | codes(common, 0, code, preset) | {
        "NAME": "settling", "SETTLE_TIME": f"{SETTLE_TIME:.4g}",
        "RESTART": f"{restart:.6g}", "QUARTER": f"{period / 4:.6g}", "SHARPNESS": SHARPNESS,
        "WINDOW": WINDOW_PHASE, "TABLE": ring_table(fit, fref, common["VDD"]), "MAX_STEP": "5p",
    }
    spice.run(folder / "settling.sp", spice.fill(ROOT / "benches/loop_settle.sp", values), minutes=45)
    return read_table(folder / "settling.txt", loop_figures.SETTLE_COLUMNS), restart


def check_bias(path, close, preset_until):
    """The v2i replica must sit within BIAS_TOLERANCE of its reference from the transient's start until the line
    closes at CLOSE, and vctrl, on the preset DAC, move less than PRESET_TOLERANCE until PRESET_UNTIL. Once the
    ring runs, the replica carries the line's ripple."""
    table = read_table(path, BIAS_COLUMNS)
    before = table["time"] <= close
    if not np.any(before):
        raise MeasureError(f"{path.name}: no bias samples before the line closes")
    error = np.max(np.abs(table["vrep"][before] - table["vref"][before]))
    print(f"bias settle: |vrep - vref| up to {error * 1e3:.2f} mV before the line closes at {close * 1e9:.2f} ns")
    if error > BIAS_TOLERANCE:
        raise MeasureError(f"{path.name}: the v2i replica is {error * 1e3:.1f} mV from its reference before the "
                           f"line closes, the bias has not settled")
    held = table["vctrl"][table["time"] <= preset_until]
    drift = float(np.ptp(held)) if len(held) else np.inf
    print(f"preset settle: vctrl moves {drift * 1e3:.2f} mV on the preset DAC up to {preset_until * 1e9:.2f} ns")
    if drift > PRESET_TOLERANCE:
        raise MeasureError(f"{path.name}: vctrl moves {drift * 1e3:.2f} mV on the preset DAC, it has not settled")


def correction_slope(table, fref, vdd, start, stop):
    """Least-squares slope of the change of vctrl over each comparison against that comparison's error, from
    START to STOP, in volts a second. It is positive when the pump takes the errors up: vctrl rises for a late
    natural edge (a positive error), since the ring runs faster at a higher vctrl. The loop locks a few
    picoseconds off zero, so the first comparison alone can sit on the lock point. Returns None when the
    errors span under SLOPE_SPREAD, where no sign can be told."""
    reference, errors = loop_figures.comparisons(table, fref, vdd, start, stop)
    if len(errors) < 4:
        raise MeasureError(f"{len(errors)} comparisons for the correction's sign, need 4")
    if np.ptp(errors) < SLOPE_SPREAD:
        return None
    before = np.interp(reference - 0.2 / fref, table["time"], table["vctrl"])
    after = np.interp(reference + 0.35 / fref, table["time"], table["vctrl"])
    return float(np.polyfit(errors, after - before, 1)[0])


def calibration(folder, common, stepped, corner):
    """The pump's code law and the capacitor at the corner, which the logic's count calibrates out, from the model
    bench's own block decks. Where the period step is compared with the model, the PFD and pump's charge gain
    near lock as well, and the line's carry from the corner's committed parameter file, which the model bench
    holds to its own measurement."""
    # model_measure runs the free ring through this module, so it is imported here
    from . import model_measure

    pump = model_measure.pump(folder, common)
    found = pump | {"cap": model_measure.capacitance(folder, common)}
    if stepped:
        found |= model_measure.detector(folder, common, pump["icp_mid"])
        found["carry"] = model_measure.read_parameters(model_measure.committed_file(corner))["carry"]
    return found


def preset_levels(corner):
    """The preset DAC's levels at codes 0 and 31 from the corner's committed parameter file."""
    from . import model_measure

    found = model_measure.read_parameters(model_measure.committed_file(corner))
    return found["preset_low"], found["preset_high"]


def model_loop_gain(parameters, code, slope):
    """K = g 16 Icp K_dl / C of the discrete-time model, for a phase slope in seconds per volt over 16 periods."""
    from . import model_measure

    return parameters["pfd_gain"] * model_measure.pump_current(parameters, code) * abs(slope) / parameters["cap"]


def model_carry(parameters):
    """The injection's carry c of the time-step model, the corner's measured one."""
    if "carry" not in parameters:
        raise MeasureError("the corner's parameters hold no carry")
    carry = float(parameters["carry"])
    if not -1 < carry < 1:
        raise MeasureError(f"carry {carry!r} is outside -1 to 1")
    return carry


def main(argv=None):
    from . import model_measure

    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    fref = float(os.environ.get("SIGNOFF_FREF") or 250e6)
    vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "VDD": vdd, "VCC": vcc}
    period = 1 / fref
    stepped = fref == STEP_FREF
    cycles = LOCK_CYCLES + (STEP_CYCLES if stepped else 0)

    measuring = ThreadPoolExecutor(1)
    try:
        # The corner's pump law and capacitor, and the model's parameters for the period step, beside the band and
        # table runs
        calibration_job = measuring.submit(calibration, folder, common, stepped, os.environ["SIGNOFF_CORNER"])

        band, tables = keep_band(folder, common, 16 * fref)
        table = tables[band]
        parameters = calibration_job.result()

        # Two whole-core runs with the pump held give the natural edge's error against vctrl over the laps that
        # the PFD would compare first. The ring in the core runs slower than the free ring, and a late natural
        # edge spoils the next lap's injection, so both lie above the free ring's lock point.
        levels = preset_levels(os.environ["SIGNOFF_CORNER"])
        guess = min(preset_for(table, 16 * fref) + SEARCH_OFFSET, GRID[-1] - SEARCH_STEP)
        held_codes = preset_code(guess, levels), preset_code(guess + SEARCH_STEP, levels)
        code, gain = pump_code(phase_slope(table, guess), parameters)
        with ThreadPoolExecutor(2) as pool:
            runs = list(pool.map(lambda item: core_run(folder, item[0], common, fref, band, code, item[1],
                                                       SEARCH_LAPS, held=True),
                                 (("search_a", held_codes[0]), ("search_b", held_codes[1]))))
        points = []
        for name, held_code, restart in zip(("search_a", "search_b"), held_codes, runs):
            held_table = read_table(folder / f"{name}.txt", loop_figures.COLUMNS)
            _, errors = loop_figures.comparisons(held_table, fref, vdd, restart + 0.5 * period)
            volts = float(np.mean(held_table["vctrl"][held_table["time"] > restart]))
            print(f"{name}: preset code {held_code}, vctrl held at {volts:.4f} V, errors "
                  f"{', '.join(f'{e * 1e12:+.2f}' for e in errors)} ps")
            if len(errors) != SETTLING_LAPS + SEARCH_LAPS:
                raise MeasureError(f"{name}: {len(errors)} laps compared, expected {SETTLING_LAPS + SEARCH_LAPS}")
            points.append((volts, float(np.mean(errors[-SEARCH_LAPS:]))))
        fit = error_fit(*points)
        code, gain = pump_code(fit[1], parameters)
        print(f"pump code {code}: {model_measure.pump_current(parameters, code) * 1e6:.1f} uA by the corner's code law and "
              f"{parameters['cap'] * 1e12:.3f} pF, loop gain {gain:.3f} expected with a charge gain of {PFD_GAIN}")

        # Settling run from AIM early, and the transistor run from the fit's lock point, side by side
        aim = early_target(fref)
        preset, start = volts_for(fit, -aim), volts_for(fit, START_ERROR)
        settling_code, start_code = preset_code(preset, levels, upward=True), preset_code(start, levels)
        trim = start - dac_level(start_code, held_codes, [volts for volts, _ in points], levels)
        print(f"settling run from preset code {settling_code}; transistor run from code {start_code} and "
              f"{trim * 1e3:+.2f} mV of trim on {parameters['cap'] * 1e12:.3f} pF")
        step_from = released(runs[0], fref) + LOCK_CYCLES * period if stepped else None
        with ThreadPoolExecutor(2) as pool:
            settling_job = pool.submit(settling_run, folder, common, fref, fit, code, settling_code, SETTLING_CYCLES)
            loop_job = pool.submit(core_run, folder, "loop", common, fref, band, code, start_code, cycles, step_from,
                                   PERIOD_STEP, trim=(trim, parameters["cap"]))
            settle_table, settle_restart = settling_job.result()
            restart = loop_job.result()
        settle, settle_errors = loop_figures.settling(settle_table, fref, vdd, released(settle_restart, fref))
        for cycle, error in enumerate(settle_errors):
            print(f"settling run, cycle {cycle}: phase error {error * 1e12:+.2f} ps")

        loop_table = read_table(folder / "loop.txt", loop_figures.COLUMNS)
        run = released(restart, fref)
        first = loop_figures.first_error(loop_table, fref, vdd, run)
        correction = correction_slope(loop_table, fref, vdd, run, run + LOCK_CYCLES * period)
        print(f"transistor run: first error {first * 1e12:+.2f} ps, vctrl moves "
              + ("by an undecided slope, the errors span too little" if correction is None
                 else f"{correction * 1e-9:+.4f} mV per ps of error over each comparison"))
        found, errors = loop_figures.figures(loop_table, fref, vdd, vcc, run, run + LOCK_CYCLES * period)
        for cycle, error in enumerate(errors):
            print(f"transistor run, cycle {cycle}: phase error {error * 1e12:+.2f} ps")
        if stepped:
            _, after = loop_figures.comparisons(loop_table, fref, vdd, run + LOCK_CYCLES * period)
            lock = errors[-loop_figures.SETTLED_CYCLES:]
            slope = phase_slope(table, start)
            model = model_loop_gain(parameters, code, slope)
            carry = model_carry(parameters)
            print(f"model: charge gain {parameters['pfd_gain']:.3f}, {parameters['cap'] * 1e12:.3f} pF, "
                  f"free-ring slope {slope * 1e9:.3f} ns/V, loop gain {model:.3f}, carry {carry:+.3f} from the "
                  f"corner's parameter file")

            # The loop is still settling a little when the step comes, so the response is taken against the
            # errors that the model, fitted to the comparisons in lock, expects without the step
            loop_figures.check_step(lock, after, PERIOD_STEP, found["settled_error_ps"] * 1e-12)
            response = loop_figures.step_response(after, loop_figures.without_step(lock, model, carry, len(after)),
                                                  PERIOD_STEP)
            expected = loop_figures.model_step_response(model, len(response), carry)
            for cycle, share in enumerate(response):
                print(f"period step, cycle {cycle}: {share:.3f} of the step, model {expected[cycle]:.3f}")
            found["agreement_pct"] = loop_figures.agreement_pct(response, model, carry)
            fitted, fitted_carry, lock_point = loop_figures.fit_gain(lock, after, PERIOD_STEP,
                                                                     found["settled_error_ps"] * 1e-12)
            print(f"fit to the comparisons in lock and after the step: loop gain {fitted:.4f}, carry "
                  f"{fitted_carry:+.3f}, lock point {lock_point * 1e12:+.2f} ps")
            found["gain_fit_error_pct"] = loop_figures.gain_fit_error_pct(fitted, model)
    except (spice.SimulationError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    finally:
        measuring.shutdown(cancel_futures=True)

    right = correction is not None and correction > 0
    print("initial_error_ps and settling_error_ps come from the settling run (behavioural ring and dividers, "
          "transistor gates, converters, PFD and pump); the rest from the transistor run, started in lock")
    print(f"preset_vctrl = {preset:.4f}")
    print(f"start_vctrl = {start:.4f}")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"initial_error_ps = {settle['initial_error_ps']:.6g}")
    print(f"settling_error_ps = {settle['settled_error_ps']:.6g}")
    print(f"correction_sign_ok = {int(right)}")
    print(f"first_error_ps = {abs(first) * 1e12:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
