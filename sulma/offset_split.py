"""Injection offset over mismatch samples with one block at a time kept out of the mismatch (make offset-split)."""

import argparse
import csv
import math
import sys
from pathlib import Path

from .edges import MeasureError, worst

ROW = "injection_offset"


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


def summary(values):
    """Worst (largest magnitude, with its sign), mean and sample sigma of the figures."""
    if len(values) < 2:
        raise MeasureError("need at least two samples for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"samples": len(values), "worst": worst(values), "mean": mean, "sigma": sigma}


def table(results):
    """Markdown table of the summaries, one line for each setting, in the order given."""
    lines = ["| kept out of the mismatch | samples | worst (ps) | mean (ps) | sigma (ps) |",
             "|---|---|---|---|---|"]
    for label, found in results.items():
        lines.append(f"| {label} | {found['samples']} | {found['worst']:+.2f} | {found['mean']:+.2f} | "
                     f"{found['sigma']:.2f} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, required=True, help="samples each run must hold")
    parser.add_argument("runs", nargs="+", type=Path, help="signoff output folders, named after the block kept out")
    options = parser.parse_args(arguments)
    try:
        results = {run.name: summary(read_values(run / "spec/values.csv", options.samples)) for run in options.runs}
    except MeasureError as error:
        print(f"offset_split: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
