"""The model bench: block parameters at the corner, then lock time, bandwidth and peaking from the model."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from . import model_analysis, model_measure, spice
from .edges import MeasureError

ROOT = Path(__file__).resolve().parent.parent
REFERENCES = (187.5e6, 250e6)
MULTIPLY = 16
LOCK_KEYS = ("lock_time_s", "cal_fail", "band", "preset_code", "pump_code", "vctrl_lock", "k_loop", "runt_count")

# A lock that never came is printed as this many microseconds, so that it fails the lock time row
NEVER_US = 1e6


class ModelError(RuntimeError):
    """The model did not compile or run, or printed what the runner's interface does not allow."""


def compile_model(root, target, minutes=5):
    """Compile the model and the logic with Icarus. Returns the simulation file."""
    root = Path(root)
    sources = sorted((root / "model").glob("*.sv")) + sorted((root / "rtl").glob("*.sv"))
    if root / "model/tb_lock.sv" not in sources:
        raise ModelError(f"{root / 'model/tb_lock.sv'} does not exist")
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(source) for source in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"iverilog ran over {minutes} minutes") from None
    if done.returncode:
        raise ModelError(f"iverilog failed:\n{(done.stdout + done.stderr).strip()[-2000:]}")
    return Path(target)


def parse_lock(text):
    """The figures of one tb_lock run. Each key must come exactly once, as a number, and nothing else may be
    printed in name = value form."""
    found = spice.values(text)
    unknown = sorted(set(found) - set(LOCK_KEYS))
    if unknown:
        raise ModelError(f"tb_lock printed {', '.join(unknown)}, which its interface does not have")
    figures = {}
    for key in LOCK_KEYS:
        values = found.get(key, [])
        if len(values) != 1:
            raise ModelError(f"tb_lock printed {key} {len(values)} times")
        figures[key] = values[0]
    for key in ("cal_fail", "band", "preset_code", "pump_code", "runt_count"):
        if figures[key] != int(figures[key]):
            raise ModelError(f"tb_lock printed {key} = {figures[key]}, not a whole number")
        figures[key] = int(figures[key])
    if figures["cal_fail"] not in (0, 1) or not 0 <= figures["band"] <= 7 or not 0 <= figures["pump_code"] <= 127 \
            or not 0 <= figures["preset_code"] <= 31:
        raise ModelError(f"tb_lock printed a code out of its range: {figures}")
    if figures["lock_time_s"] != -1 and figures["lock_time_s"] <= 0:
        raise ModelError(f"lock_time_s = {figures['lock_time_s']} is neither a time nor -1")
    return figures


def run_lock(simulation, parameters, fref, vctrl0, band_override=None, cycles=None, minutes=30):
    """One closed-loop run of the model."""
    command = ["vvp", "-n", str(simulation), f"+params={parameters}", f"+fref={fref:.8g}", f"+vctrl0={vctrl0:.6g}"]
    if band_override is not None:
        command.append(f"+band_override={band_override}")
    if cycles is not None:
        command.append(f"+cycles={cycles}")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{' '.join(command)}: ran over {minutes} minutes") from None
    output = done.stdout + done.stderr
    if done.returncode:
        raise ModelError(f"{' '.join(command)}: exit code {done.returncode}\n{output.strip()[-2000:]}")
    return parse_lock(done.stdout)


def locked(figures):
    return figures["cal_fail"] == 0 and figures["lock_time_s"] > 0


def reachable(parameters, band, fref):
    """Whether a band covers 16 fref over the preset range."""
    if not 0 <= band <= 7:
        return False
    target = MULTIPLY * fref
    low, high = parameters["preset_low"], parameters["preset_high"]
    frequencies = [model_measure.ring_frequency(parameters, band, low), model_measure.ring_frequency(parameters, band, high)]
    return min(frequencies) <= target <= max(frequencies)


def cases(parameters, fref, chosen_band):
    """Forced-band runs: the neighbours of the chosen band that can reach the frequency."""
    return [band for band in (chosen_band - 1, chosen_band + 1) if reachable(parameters, band, fref)]


def figures(runs, carry):
    """Worst lock time (us) and the extremes of bandwidth (MHz) and peaking (dB) over every run.

    runs is a list of (fref, figures). A lock that never came counts as NEVER_US. Bandwidth and peaking
    come from the runs that locked, through the time-step model with the injection's CARRY; with none, there
    is nothing to analyse and that is an error.
    """
    if not runs:
        raise MeasureError("no model run")
    lock = max(figures["lock_time_s"] * 1e6 if locked(figures) else NEVER_US for _, figures in runs)
    gains = [(fref, figures["k_loop"]) for fref, figures in runs if locked(figures)]
    if not gains:
        raise MeasureError("no run locked, so there is no loop gain to analyse")
    bandwidths = [model_analysis.bandwidth(gain, fref, carry) / 1e6 for fref, gain in gains]
    peaking = max(model_analysis.peaking_db(gain, carry) for _, gain in gains)
    return {"lock_time_us": lock, "bandwidth_min_mhz": min(bandwidths), "bandwidth_max_mhz": max(bandwidths),
            "peaking_db": peaking}


def describe(fref, vctrl0, override, figures):
    start = f"{fref / 1e6:.1f} MHz from {vctrl0:.2f} V" + (f", band forced to {override}" if override is not None else "")
    if not locked(figures):
        return f"{start}: no lock (cal_fail {figures['cal_fail']}, band {figures['band']})"
    return (f"{start}: band {figures['band']}, preset code {figures['preset_code']}, pump code {figures['pump_code']}, "
            f"vctrl {figures['vctrl_lock']:.3f} V, K {figures['k_loop']:.4f}, lock {figures['lock_time_s'] * 1e6:.2f} us, "
            f"{figures['runt_count']} runts")


def summary(parameters):
    """The measured parameters as figures, in the units a reader expects."""
    return {
        "pump_unit_ua": parameters["pump_unit"] * 1e6, "pump_mismatch_pct": parameters["pump_mismatch"] * 100,
        "pfd_gain": parameters["pfd_gain"], "pfd_offset_ps": parameters["pfd_offset"] * 1e12,
        "pfd_reset_ps": parameters["pfd_reset"] * 1e12, "cap_pf": parameters["cap"] * 1e12,
        "select_latency_ps": parameters["select_latency"] * 1e12,
        "divider_latency_ps": parameters["divider_latency"] * 1e12, "gate_skew_ps": parameters["gate_skew"] * 1e12,
        "mux_skew_ps": parameters["mux_skew"] * 1e12, "bias_settle_ns": parameters["bias_settle"] * 1e9,
        "preset_low_v": parameters["preset_low"], "preset_high_v": parameters["preset_high"],
        "preset_settle_ns": parameters["preset_settle"] * 1e9, "v2i_settle_ns": parameters["v2i_settle"] * 1e9,
        "ring_low_ghz": parameters["ring"][(0, 0.3)] / 1e9, "ring_high_ghz": parameters["ring"][(7, 0.9)] / 1e9,
    }


def main(argv=None):
    # Each reference end runs from 0 V, vdd/2 and vdd, then from vdd/2 with the band forced to each neighbour
    # of the chosen one that can reach the frequency; every run that locks gives its K
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--measure-only", action="store_true", help="measure and write the parameters, run no model")
    parser.add_argument("--parameters", type=Path, help="use this parameter file instead of measuring")
    parser.add_argument("--model-root", type=Path, default=ROOT, help="folder holding model/ and rtl/")
    parser.add_argument("--cycles", type=int, help="passed to tb_lock as +cycles")
    parser.add_argument("--committed", type=Path, default=model_measure.PARAMETER_FILES,
                        help="folder of the committed parameter files, one CORNER.params each")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = folder / "model.params"
    try:
        if arguments.parameters:
            parameters = model_measure.read_parameters(arguments.parameters)
        else:
            common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT,
                      "VDD": vdd, "VCC": float(os.environ["SIGNOFF_VCC"])}
            start = time.time()
            parameters = model_measure.measure(folder, common, corner)
            print(f"block measurement: {time.time() - start:.0f} s")
        model_measure.write_parameters(path, parameters)
        model_measure.read_parameters(path)
        for name, value in summary(parameters).items():
            print(f"{name} = {value:.6g}")
        print(f"block parameters at {corner} (schematic) written to {path}")
        if arguments.measure_only:
            return 0

        # the logic bench runs on the committed files, so a file that no longer matches the blocks fails here
        committed = model_measure.committed_file(corner, arguments.committed)
        difference, key = model_measure.difference_pct(model_measure.read_parameters(path),
                                                       model_measure.read_parameters(committed))
        print(f"params_difference_pct = {difference:.6g}")
        print(f"params_difference_pct: largest difference from {committed}, at {key}")

        simulation = compile_model(arguments.model_root, folder / "tb_lock.vvp")
        runs = []
        for fref in REFERENCES:
            chosen = None
            for vctrl0 in (0.0, vdd / 2, vdd):
                result = run_lock(simulation, path, fref, vctrl0, cycles=arguments.cycles)
                print(describe(fref, vctrl0, None, result))
                runs.append((fref, result))
                if vctrl0 == vdd / 2:
                    chosen = result["band"]
            for band in cases(parameters, fref, chosen):
                result = run_lock(simulation, path, fref, vdd / 2, band_override=band, cycles=arguments.cycles)
                print(describe(fref, vdd / 2, band, result))
                runs.append((fref, result))
        found = figures(runs, parameters["carry"])
    except (spice.SimulationError, MeasureError, model_measure.ParameterError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
        print(f"{name}: from the real-number model (tb_lock) with block parameters measured at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
