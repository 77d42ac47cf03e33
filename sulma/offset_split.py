"""Injection offset over mismatch samples with one block at a time kept out of the mismatch (make offset-split)."""

import argparse
import csv
import math
import sys
from pathlib import Path

from . import spice
from .edges import MeasureError, worst

ROW = "injection_offset"
VOLTAGES = ("0.3", "0.6", "0.9")


def read_values(path, samples, row=ROW):
    """The row's figure for each sample of one signoff run, from its spec/values.csv."""
    try:
        with open(path, newline="") as table:
            lines = list(csv.DictReader(table))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    values = []
    for line in lines:
        if line.get("row") != row:
            continue
        try:
            values.append(float(line["value"]))
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: {line.get('where')} gave no figure ({line.get('value')!r})") from None
    if len(values) != samples:
        raise MeasureError(f"{path}: {len(values)} samples of {row}, expected {samples}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a figure is not finite")
    return values


def read_logs(folder, samples, corner="tt"):
    """Offset at each control voltage for every sample, from the samples' own logs."""
    found = {voltage: [] for voltage in VOLTAGES}
    for number in range(1, samples + 1):
        path = folder / f"spec/mux_mismatch/{corner}_sample_{number}/command.log"
        try:
            printed = spice.values(path.read_text())
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from None
        for voltage in VOLTAGES:
            name = f"offset_{voltage.replace('.', 'p')}_ps"
            if len(printed.get(name, [])) != 1:
                raise MeasureError(f"{path}: {name} printed {len(printed.get(name, []))} times, expected once")
            found[voltage].append(printed[name][0])
    return found


def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise MeasureError("need at least two samples for a sigma")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def summary(values, voltages=None):
    """Worst (largest magnitude, with its sign), mean and sample sigma of the figures, and the sigma at each
    control voltage where the offsets there are given."""
    found = {"samples": len(values), "worst": worst(values), "mean": sum(values) / len(values),
             "sigma": sigma(values)}
    for voltage, offsets in (voltages or {}).items():
        if len(offsets) != len(values):
            raise MeasureError(f"{len(offsets)} offsets at {voltage} V for {len(values)} samples")
        found[f"sigma {voltage} V"] = sigma(offsets)
    return found


def table(results):
    """Markdown table of the summaries, one line for each setting, in the order given."""
    extra = [key for key in next(iter(results.values())) if key.startswith("sigma ")]
    lines = ["| kept out of the mismatch | samples | worst (ps) | mean (ps) | sigma (ps) |"
             + "".join(f" {key} (ps) |" for key in extra),
             "|---|---|---|---|---|" + "---|" * len(extra)]
    for label, found in results.items():
        lines.append(f"| {label} | {found['samples']} | {found['worst']:+.2f} | {found['mean']:+.2f} | "
                     f"{found['sigma']:.2f} |" + "".join(f" {found[key]:.2f} |" for key in extra))
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, required=True, help="samples each run must hold")
    parser.add_argument("runs", nargs="+", type=Path, help="signoff output folders, named after the block kept out")
    options = parser.parse_args(arguments)
    try:
        results = {run.name: summary(read_values(run / "spec/values.csv", options.samples),
                                     read_logs(run, options.samples)) for run in options.runs}
    except MeasureError as error:
        print(f"offset_split: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
