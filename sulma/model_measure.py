"""Block parameters of the real-number model, measured at one corner, and the file that carries them."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .edges import MeasureError, crossings, read_table
from .loop_bench import free_ring

ROOT = Path(__file__).resolve().parent.parent
BANDS = 8
GRID = tuple(tenths / 10 for tenths in range(3, 10))
OCTAVES = 4
CODE_BITS = 7
MID_CODE = 64
MID_VCTRL = 0.6
CORNERS = ("tt", "ss", "ff")

# Scalar keys, each with the range a real measurement can have
SCALARS = {
    "pump_unit": (0, 1e-3),
    "pump_mismatch": (-1, 1),
    "pfd_gain": (0, 10),
    "pfd_offset": (-1e-9, 1e-9),
    "pfd_reset": (0, 1e-9),
    "cap": (0, 1e-9),
    "vdd": (0, 5),
    "preset_low": (-1, 5),
    "preset_high": (-1, 5),
    "select_latency": (0, 1e-9),
    "divider_latency": (0, 5e-9),
    "gate_skew": (-1e-9, 1e-9),
    "mux_skew": (-1e-9, 1e-9),
    "bias_settle": (0, 10e-6),
    "carry": (-1, 1),
}

# No preset DAC cell exists yet, so the model gets the ends of the range the benches preset to
PRESET_LOW = 0.3
PRESET_HIGH = 0.9

# No bench measures the injection's carry yet, so the model runs without one
CARRY = 0.0


class ParameterError(ValueError):
    """A parameter file, or a set of parameters, that the model can't take."""


# Parameter file

def grid_index(vctrl):
    """Index of a control voltage on the ring table's grid; off the grid is an error."""
    tenths = vctrl * 10
    if not math.isfinite(tenths) or abs(tenths - round(tenths)) > 1e-6 or not 3 <= round(tenths) <= 9:
        raise ParameterError(f"ring vctrl {vctrl!r} is not on the grid 0.3, 0.4, ..., 0.9 V")
    return round(tenths) - 3


def check(parameters):
    """Raise ParameterError unless every key is there, once, with a value the model can take."""
    if parameters.get("corner") not in CORNERS:
        raise ParameterError(f"corner {parameters.get('corner')!r} is not one of {', '.join(CORNERS)}")
    for key, (low, high) in SCALARS.items():
        if key not in parameters:
            raise ParameterError(f"no {key}")
        value = parameters[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not low < value < high:
            raise ParameterError(f"{key} = {value!r} is outside {low:g} to {high:g}")
    if parameters["preset_high"] <= parameters["preset_low"]:
        raise ParameterError("preset_high is not above preset_low")
    ring = parameters.get("ring", {})
    for band in range(BANDS):
        for vctrl in GRID:
            frequency = ring.get((band, round(vctrl, 1)))
            if frequency is None:
                raise ParameterError(f"no ring frequency for band {band} at {vctrl:.1f} V")
            if not math.isfinite(frequency) or not 1e8 < frequency < 2e10:
                raise ParameterError(f"ring frequency {frequency!r} of band {band} at {vctrl:.1f} V is not a ring's")
    if len(ring) != BANDS * len(GRID):
        raise ParameterError(f"{len(ring)} ring entries, expected {BANDS * len(GRID)}")
    octaves = parameters.get("pump_octave", ())
    if len(octaves) != OCTAVES or not all(math.isfinite(gain) and 0 < gain < 100 for gain in octaves):
        raise ParameterError(f"pump_octave needs {OCTAVES} positive gains, got {octaves!r}")


def write_parameters(path, parameters):
    """Write the model's parameter file; the parameters are checked first, so a bad set writes nothing."""
    check(parameters)
    lines = [f"# SULMA model parameters at {parameters['corner']}, SI units", f"corner {parameters['corner']}",
             f"vdd {parameters['vdd']:.6g}", ""]
    lines.append("# free-ring frequency: band, vctrl, Hz")
    for band in range(BANDS):
        for vctrl in GRID:
            lines.append(f"ring {band} {vctrl:.1f} {parameters['ring'][(band, round(vctrl, 1))]:.8g}")
    lines += ["", "# pump"]
    lines.append(f"pump_unit {parameters['pump_unit']:.8g}")
    for octave, gain in enumerate(parameters["pump_octave"]):
        lines.append(f"pump_octave {octave} {gain:.8g}")
    lines.append(f"pump_mismatch {parameters['pump_mismatch']:.8g}")
    lines += ["", "# detector, capacitor, preset DAC, latencies, the injection's carry"]
    for key in SCALARS:
        if key not in ("pump_unit", "pump_mismatch", "vdd"):
            lines.append(f"{key} {parameters[key]:.8g}")
    Path(path).write_text("\n".join(lines) + "\n")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {text!r} is not finite")
    return value


def read_parameters(path):
    """The parameters of a file written by write_parameters (or by hand in its format)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    parameters = {"ring": {}}
    octaves = {}
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{count}"
        key, fields = words[0], words[1:]
        if key == "ring":
            if len(fields) != 3 or not re.fullmatch(r"[0-7]", fields[0]):
                raise ParameterError(f"{where}: ring needs a band 0..7, a vctrl and a frequency")
            band = int(fields[0])
            vctrl = GRID[grid_index(number(fields[1], where))]
            if (band, vctrl) in parameters["ring"]:
                raise ParameterError(f"{where}: band {band} at {vctrl:.1f} V given twice")
            parameters["ring"][(band, vctrl)] = number(fields[2], where)
        elif key == "pump_octave":
            if len(fields) != 2 or not re.fullmatch(r"[0-3]", fields[0]):
                raise ParameterError(f"{where}: pump_octave needs an octave 0..3 and a gain")
            if int(fields[0]) in octaves:
                raise ParameterError(f"{where}: octave {fields[0]} given twice")
            octaves[int(fields[0])] = number(fields[1], where)
        elif key == "corner" or key in SCALARS:
            if len(fields) != 1:
                raise ParameterError(f"{where}: {key} needs exactly one value")
            if key in parameters:
                raise ParameterError(f"{where}: {key} given twice")
            parameters[key] = fields[0] if key == "corner" else number(fields[0], where)
        else:
            raise ParameterError(f"{where}: unknown key {key!r}")
    if sorted(octaves) != list(range(OCTAVES)):
        raise ParameterError(f"{path}: pump_octave lines for {sorted(octaves)}, expected 0 to {OCTAVES - 1}")
    parameters["pump_octave"] = [octaves[octave] for octave in range(OCTAVES)]
    try:
        check(parameters)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
    return parameters


def pump_current(parameters, code):
    """Icp of a code by the model's law."""
    return parameters["pump_unit"] * parameters["pump_octave"][code >> 5] * (35 + (code & 31))


def ring_frequency(parameters, band, vctrl):
    """Free-ring frequency by the model's rule: linear in vctrl on the grid, clamped to 0..vdd, and extended
    linearly from the end segments outside 0.3 to 0.9 V."""
    vctrl = min(max(vctrl, 0.0), parameters["vdd"])
    volts = np.array(GRID)
    table = np.array([parameters["ring"][(band, level)] for level in GRID])
    index = int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, len(GRID) - 2))
    slope = (table[index + 1] - table[index]) / (volts[index + 1] - volts[index])
    return float(table[index] + slope * (vctrl - volts[index]))


# Measurement helpers, kept apart from the decks so that they can be tested on known signals

def fit_pump_law(currents):
    """pump_unit and the octave gains from {code: Icp} at both ends of every octave's mantissa. Each octave
    is fitted to u_k (35 + mantissa) in least squares; the unit is octave 0's."""
    units = []
    for octave in range(OCTAVES):
        codes = [code for code in currents if code >> 5 == octave]
        if len(codes) < 2:
            raise MeasureError(f"octave {octave}: {len(codes)} codes measured, two needed")
        steps = np.array([35 + (code & 31) for code in codes], dtype=float)
        values = np.array([currents[code] for code in codes])
        if np.any(values <= 0):
            raise MeasureError(f"octave {octave}: a pump current is not positive")
        units.append(float(np.sum(values * steps) / np.sum(steps * steps)))
    residual = max(abs(units[code >> 5] * (35 + (code & 31)) / current - 1) for code, current in currents.items())
    return units[0], [unit / units[0] for unit in units], residual


def law_error(unit, octaves, currents):
    """Largest relative error of the fitted law at codes that the fit did not use."""
    if not currents:
        raise MeasureError("no code to check the pump law at")
    if any(current <= 0 for current in currents.values()):
        raise MeasureError("a pump current off the fit is not positive")
    law = {"pump_unit": unit, "pump_octave": octaves}
    return max(abs(pump_current(law, code) / current - 1) for code, current in currents.items())


def net_charges(table, starts, window):
    """Charge of the forcing source's current over [start - 0.3 ns, start + window - 0.3 ns] of each cycle."""
    time, current = table["time"], table["current"]
    charges = []
    for start in starts:
        inside = (time >= start - 0.3e-9) & (time <= start + window - 0.3e-9)
        if np.count_nonzero(inside) < 10 or time[-1] < start + window - 0.3e-9:
            raise MeasureError(f"the cycle at {start * 1e9:.2f} ns is not in the table")
        charges.append(float(np.trapezoid(current[inside], time[inside])))
    return np.array(charges)


def detector_gain(offsets, charges, icp):
    """pfd_gain and pfd_offset from the net charge of each ring offset (ring less reference, so a late ring
    edge gives up charge), by a straight-line fit."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if len(offsets) < 3 or np.ptp(offsets) <= 0 or np.min(offsets) >= 0 or np.max(offsets) <= 0:
        raise MeasureError("offsets of both signs are needed")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasureError(f"net charge falls with a later ring edge ({slope:.3g} C/s), the detector is reversed")
    return float(slope / icp), float(-intercept / slope)


def pulse_overlap(time, up, down, level, start, stop):
    """Reset pulse of one comparison: from the later of the up and dn rises to the earlier fall."""
    edges = []
    for signal in (up, down):
        inside = (time >= start) & (time <= stop)
        rises = crossings(time[inside], signal[inside], level)
        falls = crossings(time[inside], signal[inside], level, rising=False)
        if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
            raise MeasureError(f"{len(rises)} rises and {len(falls)} falls of an output from {start * 1e9:.2f} ns")
        edges.append((rises[0], falls[0]))
    return min(edges[0][1], edges[1][1]) - max(edges[0][0], edges[1][0])


def preceding(edges, moment, limit):
    """The latest edge before moment, no more than limit before it."""
    earlier = edges[edges < moment]
    if not len(earlier) or moment - earlier[-1] > limit:
        raise MeasureError(f"no edge within {limit * 1e12:.0f} ps before {moment * 1e9:.3f} ns")
    return float(earlier[-1])


def half_period(edges):
    if len(edges) < 3:
        raise MeasureError("too few edges to tell the period")
    return float(np.median(np.diff(edges)))


def chain_latency(stages, output_edges):
    """Delay from the first stage's input edge to each output edge, traced back one stage at a time to the
    latest input edge (either way) before each stage's edge. Every stage must answer within the spacing of
    its input's edges, which holds for the dividers at 4 GHz; an input with no edge that close is an error."""
    delays = []
    for edge in output_edges:
        moment = edge
        for edges in reversed(stages):
            moment = preceding(edges, moment, half_period(edges))
        delays.append(edge - moment)
    if not delays:
        raise MeasureError("no output edge to trace")
    return np.array(delays)


def paired_delays(inputs, outputs, limit):
    """For each input edge, the delay to the first output edge after it, which must come within limit."""
    delays = []
    for edge in inputs:
        later = outputs[outputs > edge]
        if not len(later) or later[0] - edge > limit:
            raise MeasureError(f"no output edge within {limit * 1e12:.0f} ps of the input edge at {edge * 1e9:.3f} ns")
        delays.append(later[0] - edge)
    if not delays:
        raise MeasureError("no input edge")
    return np.array(delays)


def settle_time(time, error, tolerance, tail):
    """Last time the error is beyond tolerance; the last tail seconds must stay inside it."""
    if time[-1] - time[0] <= tail:
        raise MeasureError("the run is shorter than its settled tail")
    if np.max(error[time >= time[-1] - tail]) > tolerance:
        raise MeasureError(f"still {np.max(error[time >= time[-1] - tail]) * 1e3:.1f} mV off at the end of the run")
    outside = np.nonzero(error > tolerance)[0]
    if not len(outside):
        return float(time[0])
    index = outside[-1]
    before, after = error[index] - tolerance, error[index + 1] - tolerance
    return float(time[index] + (time[index + 1] - time[index]) * before / (before - after))


# Decks

def snake(bands=BANDS):
    """(band, vctrl) segments that walk each band up and the next down, so the control voltage never jumps.
    The first point after a band change is run twice, because the v2i's replica takes longer than one
    segment to follow a new band; the later run is the one kept."""
    segments = []
    for band in range(bands):
        levels = GRID if band % 2 == 0 else GRID[::-1]
        if band:
            segments.append((band, levels[0]))
        segments += [(band, vctrl) for vctrl in levels]
    return segments


def ring_table(folder, common):
    segments = snake()
    frequencies = free_ring(folder, "model_ring", common, segments)
    return {(band, round(vctrl, 1)): frequency for (band, vctrl), frequency in zip(segments, frequencies)}


def code_levels(code, vdd):
    return [vdd * (code >> bit & 1) for bit in range(CODE_BITS)]


PUMP_CODES = (0, 31, 32, 63, 64, 95, 96, 127)

# The fit sees only the ends of each octave, which a swap of two mantissa bits leaves unchanged. The one-bit
# codes show such a slip, and the bench stops rather than run the logic on a law that the pump does not follow.
LAW_CODES = (1, 2, 4, 8, 16)
LAW_TOLERANCE = 0.05


def pump(folder, common):
    """Icp at both ends of every octave and at the one-bit codes, up alone and down alone, at mid-range vctrl."""
    vdd = common["VDD"]
    steps = []
    for code in PUMP_CODES + LAW_CODES:
        steps += [f"alter vc{bit} dc = {level}" for bit, level in enumerate(code_levels(code, vdd))]
        steps += [f"alter vup dc = {vdd}", "alter vupb dc = 0", "op", "let current = i(vforce)",
                  f'echo "up_{code} = $&current"', "alter vup dc = 0", f"alter vupb dc = {vdd}",
                  f"alter vdn dc = {vdd}", "alter vdnb dc = 0", "op", "let current = -i(vforce)",
                  f'echo "dn_{code} = $&current"', "alter vdn dc = 0", f"alter vdnb dc = {vdd}", "destroy all"]
    text = spice.fill(ROOT / "benches/model_pump.sp", common | {"VCTRL": MID_VCTRL, "STEPS": "\n".join(steps)})
    found = spice.values(spice.run(folder / "model_pump.sp", text, minutes=5))
    currents = {}
    for code in PUMP_CODES + LAW_CODES:
        pair = []
        for side in ("up", "dn"):
            values = found.get(f"{side}_{code}", [])
            if len(values) != 1:
                raise MeasureError(f"model_pump: {len(values)} values of {side}_{code}")
            pair.append(values[0])
        currents[code] = pair
    if any(current <= 0 for pair in currents.values() for current in pair):
        raise MeasureError("model_pump: a pump current is not positive, the pump is reversed or off")
    unit, octaves, residual = fit_pump_law({code: sum(currents[code]) / 2 for code in PUMP_CODES})
    error = law_error(unit, octaves, {code: sum(currents[code]) / 2 for code in LAW_CODES})
    if max(residual, error) > LAW_TOLERANCE:
        raise MeasureError(f"model_pump: the pump misses the model's law by {residual * 100:.1f}% at the ends of "
                           f"the octaves and {error * 100:.1f}% at the one-bit codes, more than "
                           f"{LAW_TOLERANCE * 100:.0f}%, so its code decoder does not follow the law")
    up, down = currents[MID_CODE]
    return {"pump_unit": unit, "pump_octave": octaves, "pump_mismatch": (down - up) / up,
            "icp_mid": (up + down) / 2, "law_residual": residual, "law_error": error}


PFD_PERIOD = 4e-9
PFD_FIRST = 1e-9
PFD_EDGE = 40e-12
PFD_WIDTH = 2e-9
PFD_WARM_UP = 2
# Offsets near lock only, since the pump's charge is not linear in the pulse width further out
OFFSETS = (-5e-12, 5e-12, -20e-12, 20e-12)


def driver_wave(vdd, starts):
    """An inverter's input that gives a rising edge at each start."""
    points = ["0", f"{vdd}"]
    for start in starts:
        points += [f"{start:.6g}", f"{vdd}", f"{start + PFD_EDGE:.6g}", "0", f"{start + PFD_WIDTH:.6g}", "0",
                   f"{start + PFD_WIDTH + PFD_EDGE:.6g}", f"{vdd}"]
    return " ".join(points)


def detector(folder, common, icp):
    """Net charge of the PFD and pump at MID_CODE for each offset, from one transient."""
    vdd = common["VDD"]
    offsets = [0.0] * PFD_WARM_UP + list(OFFSETS)
    starts = [PFD_FIRST + cycle * PFD_PERIOD for cycle in range(len(offsets))]
    stop = starts[-1] + PFD_PERIOD
    codes = {f"C{bit}": "vdd_pump" if level else "0" for bit, level in enumerate(code_levels(MID_CODE, vdd))}
    text = spice.fill(ROOT / "benches/model_pfd.sp", common | codes | {
        "REF": driver_wave(vdd, starts),
        "RING": driver_wave(vdd, [start + offset for start, offset in zip(starts, offsets)]),
        "CLEAR_END": f"{PFD_FIRST / 2:.6g}", "VCTRL": MID_VCTRL,
        "STOP": f"{stop:.6g}", "TABLE": "model_pfd.txt"})
    spice.run(folder / "model_pfd.sp", text, minutes=10)
    table = read_table(folder / "model_pfd.txt", ("time", "up", "dn", "current"))
    measured = starts[PFD_WARM_UP:]
    charges = net_charges(table, measured, PFD_PERIOD)
    # the first comparison after the clear is swallowed by design, so the checks start at the second
    for start in starts[1:]:
        pulse_overlap(table["time"], table["up"], table["dn"], vdd / 2, start - 0.3e-9, start + PFD_PERIOD - 0.3e-9)
    gain, offset = detector_gain(OFFSETS, charges, icp)
    # the second warm-up comparison has no offset
    zero = starts[1]
    reset = pulse_overlap(table["time"], table["up"], table["dn"], vdd / 2, zero - 0.3e-9, zero + PFD_PERIOD - 0.3e-9)
    return {"pfd_gain": gain, "pfd_offset": offset, "pfd_reset": float(reset),
            "charges": dict(zip(OFFSETS, charges))}


def capacitor_instance(core=ROOT / "spice/mdll_core.sp"):
    """The instance parameters of the core's integrating capacitor."""
    for line in Path(core).read_text().splitlines():
        found = re.match(r"^\s*Xcap\s+\S+\s+\S+\s+cap_cmim\s+(.+?)\s*$", line, re.I)
        if found:
            return found.group(1)
    raise MeasureError(f"{core}: no cap_cmim instance Xcap")


def capacitance(folder, common):
    text = spice.fill(ROOT / "benches/model_cap.sp", common | {"CAP": capacitor_instance(), "VCTRL": MID_VCTRL})
    values = spice.values(spice.run(folder / "model_cap.sp", text, minutes=2)).get("capacitance", [])
    if len(values) != 1 or not 1e-14 < values[0] < 1e-10:
        raise MeasureError(f"model_cap: capacitance {values!r}")
    return values[0]


CHAIN_COLUMNS = ("time", "tap", "d1", "d2", "ck4", "clk16", "gate_ref_in", "ref_pfd", "ring_pfd")
SELECT_COLUMNS = ("time", "tap", "sel")
MUX_COLUMNS = ("time", "ring_in", "ring_out", "reference_in", "reference_out")
CHAIN_STOP = 4.3e-9
SELECT_STOP = 5.2e-9
MUX_STOP = 3.3e-9
TAP_PERIOD = 250e-12


def both_ways(time, value, level):
    return np.sort(np.concatenate([crossings(time, value, level), crossings(time, value, level, rising=False)]))


def chain_figures(table, vdd):
    """divider_latency and gate_skew from the divider and gate deck's table."""
    time = table["time"]

    # divider: each f/16 edge after the start traced back through the converter and both dividers to the tap
    stages = [both_ways(time, table["tap"], 0.0), both_ways(time, table["d1"], 0.0),
              both_ways(time, table["d2"], 0.0), both_ways(time, table["ck4"], vdd / 2)]
    clock = crossings(time, table["clk16"], vdd / 2)
    divider = chain_latency(stages, clock[clock > 2e-9])

    # edge gates: the reference gate's data edges and the tap edges at the same moments
    references = crossings(time, table["gate_ref_in"], 0.0)
    taps = crossings(time, table["tap"], 0.0)
    if len(references) != 2 or not len(taps):
        raise MeasureError(f"{len(references)} reference edges into the gate, expected 2")
    taps = np.array([taps[np.argmin(np.abs(taps - edge))] for edge in references])
    if np.max(np.abs(taps - references)) > 5e-12:
        raise MeasureError("the tap edge and the reference edge into the gates are not together")
    reference_path = paired_delays(references, crossings(time, table["ref_pfd"], vdd / 2), 1e-9)
    ring_path = paired_delays(taps, crossings(time, table["ring_pfd"], vdd / 2), 1e-9)
    return {"divider_latency": float(np.mean(divider)), "divider_spread": float(np.ptp(divider)),
            "gate_skew": float(np.mean(ring_path) - np.mean(reference_path))}


def select_figures(table):
    """select_latency from the select deck's table. The select's clock is the tap crossed, so it rises on
    the tap's falling crossing."""
    time = table["time"]
    selects = crossings(time, table["sel"], 0.0)
    if len(selects) != 1:
        raise MeasureError(f"{len(selects)} select rises, one window expected")
    clock = crossings(time, table["tap"], 0.0, rising=False)
    return {"select_latency": float(selects[0] - preceding(clock, selects[0], TAP_PERIOD))}


def mux_figures(table):
    """mux_skew from the mux deck's table, over the rising edges after the first period that have room for
    their output before the end."""
    time = table["time"]
    up = {name: crossings(time, table[name], 0.0) for name in MUX_COLUMNS[1:]}
    delays = {}
    for path in ("ring", "reference"):
        inputs = up[f"{path}_in"][(up[f"{path}_in"] > 1e-9) & (up[f"{path}_in"] < time[-1] - 0.3e-9)]
        delays[path] = paired_delays(inputs, up[f"{path}_out"], 200e-12)
    return {"mux_skew": float(np.mean(delays["reference"]) - np.mean(delays["ring"]))}


def latencies(folder, common, run=True):
    found = {}
    for name, columns, stop, figures in (
            ("model_chain", CHAIN_COLUMNS, CHAIN_STOP, lambda table: chain_figures(table, common["VDD"])),
            ("model_select", SELECT_COLUMNS, SELECT_STOP, select_figures),
            ("model_mux", MUX_COLUMNS, MUX_STOP, mux_figures)):
        text = spice.fill(ROOT / f"benches/{name}.sp", common | {"STOP": f"{stop:.6g}", "TABLE": f"{name}.txt"})
        if run:
            spice.run(folder / f"{name}.sp", text, minutes=10)
        found |= figures(read_table(folder / f"{name}.txt", columns))
    return found


BIAS_STOP = 100e-9
BIAS_TOLERANCE = 5e-3


def bias_settle(folder, common):
    text = spice.fill(ROOT / "benches/model_bias.sp", common | {"STOP": f"{BIAS_STOP:.6g}", "TABLE": "model_bias.txt"})
    spice.run(folder / "model_bias.sp", text, minutes=5)
    table = read_table(folder / "model_bias.txt", ("time", "low_rep", "low_ref", "high_rep", "high_ref"))
    return max(settle_time(table["time"], np.abs(table[f"{case}_rep"] - table[f"{case}_ref"]), BIAS_TOLERANCE, 20e-9)
               for case in ("low", "high"))


def measure(folder, common, corner, report=print):
    """Every parameter of the model at this corner, from the block decks."""
    folder = Path(folder)
    parameters = {"corner": corner, "vdd": common["VDD"], "preset_low": PRESET_LOW, "preset_high": PRESET_HIGH,
                  "carry": CARRY}

    # The free ring takes about two thirds of the bench's time, so it runs beside the other decks
    with ThreadPoolExecutor(1) as pool:
        ring_job = pool.submit(ring_table, folder, common)
        parameters |= block_parameters(folder, common, report)
        parameters["ring"] = ring_job.result()
    check(parameters)
    return parameters


def block_parameters(folder, common, report):
    """The parameters of every block deck but the free ring."""
    parameters = {}
    found = pump(folder, common)
    report(f"pump: {found['icp_mid'] * 1e6:.2f} uA at code {MID_CODE}, octaves "
           f"{', '.join(f'{gain:.3f}' for gain in found['pump_octave'])}, law within {found['law_residual'] * 100:.2f}%, "
           f"{found['law_error'] * 100:.2f}% at one-bit codes")
    parameters |= {key: found[key] for key in ("pump_unit", "pump_octave", "pump_mismatch")}

    found = detector(folder, common, found["icp_mid"])
    report("detector: net charge " + ", ".join(f"{offset * 1e12:+.0f} ps {charge * 1e15:+.2f} fC"
                                             for offset, charge in found["charges"].items()))
    parameters |= {key: found[key] for key in ("pfd_gain", "pfd_offset", "pfd_reset")}

    parameters["cap"] = capacitance(folder, common)

    found = latencies(folder, common)
    report(f"latencies: divider edges agree within {found['divider_spread'] * 1e12:.2f} ps")
    parameters |= {key: found[key] for key in ("select_latency", "divider_latency", "gate_skew", "mux_skew")}

    parameters["bias_settle"] = bias_settle(folder, common)
    return parameters
