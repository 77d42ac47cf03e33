"""Draws the lock transients, the tuning curves and the model's jitter transfer from a signoff run.

Usage: python3 doc/plots/make_plots.py SPEC_FOLDER LABEL
SPEC_FOLDER is the run's spec folder (build/signoff/sulma/spec); LABEL names the run on every plot.
"""

import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sulma.edges import crossings, read_table  # noqa: E402
from sulma.loop_figures import SETTLE_COLUMNS  # noqa: E402
from sulma.model_analysis import transfer  # noqa: E402
from sulma.model_measure import read_parameters  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss", "ff")
FREF = "250000000.0"


def lock_transients(spec, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        path = spec / "loop" / f"{corner}_fref_{FREF}" / "settling.txt"
        if not path.exists():
            continue
        table = read_table(path, SETTLE_COLUMNS)
        level = 0.5 * table["ref_pfd"].max()
        reference = crossings(table["time"], table["ref_pfd"], level)
        ring = crossings(table["time"], table["ring_pfd"], level)
        pairs = [(edge, ring[abs(ring - edge) < 1e-9][0] - edge) for edge in reference
                 if sum(abs(ring - edge) < 1e-9) == 1]
        top.plot([edge * 1e9 for edge, _ in pairs], [error * 1e12 for _, error in pairs], "o-", markersize=2,
                 label=corner)
        bottom.plot(table["time"] * 1e9, table["vctrl"] * 1e3, linewidth=0.8, label=corner)
    top.axhline(7, color="grey", linewidth=0.5)
    top.axhline(-7, color="grey", linewidth=0.5)
    top.set_ylabel("ring - reference (ps)")
    top.set_title(f"Settling run at 250 MHz (behavioural ring, transistor PFD and pump), {label}", fontsize=8)
    top.legend(fontsize=7)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient.png", dpi=90)


def tuning(spec, label):
    log = spec / "tuning" / "tt" / "run.log"
    found = {}
    for band, volts, value in re.findall(r"(?m)^f_b(\d)_0p(\d+)_ghz\s*=\s*(\S+)", log.read_text()):
        found.setdefault(int(band), []).append((int(volts) / 10, float(value)))
    if len(found) != 8:
        raise SystemExit(f"{log}: found {len(found)} bands, expected 8")
    figure, axes = plt.subplots(figsize=(5, 3.8))
    for band, points in sorted(found.items()):
        points.sort()
        axes.plot([v for v, _ in points], [f for _, f in points], "o-", markersize=3, label=f"band {band}")
    axes.axhspan(3.0, 4.0, color="grey", alpha=0.15)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves, schematic, tt, {label}", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png", dpi=90)


def jitter_transfer(spec, label):
    gains = [float(k) for k in re.findall(r" K (\S+),", (spec / "model" / "tt" / "command.log").read_text())]
    if not gains:
        raise SystemExit("the model bench's log at tt holds no loop gain")
    carry = read_parameters(ROOT / "model/params/tt.params")["carry"]
    figure, axes = plt.subplots(figsize=(5, 3.5))
    frequency = np.linspace(0.05, 125, 600)
    for gain, lap, text in ((0.135, 0.0, "K = 0.135, no carry"),
                            (max(gains), 0.0, f"K = {max(gains):.3f}, model at tt, no carry"),
                            (max(gains), carry, f"K = {max(gains):.3f}, model at tt, carry {carry:+.3f} (line_lap)")):
        magnitude = np.abs(transfer(gain, 2 * math.pi * frequency / 250, lap))
        axes.plot(frequency, 20 * np.log10(magnitude), label=text)
    axes.axhline(0.5, color="grey", linewidth=0.5)
    axes.set_xscale("log")
    axes.set_xlabel("jitter frequency (MHz), 250 MHz reference")
    axes.set_ylabel("reference to output (dB)")
    axes.set_title(f"Jitter transfer over all output edges, model, {label}", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "jitter_transfer.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: make_plots.py SPEC_FOLDER LABEL")
    folder = Path(sys.argv[1])
    lock_transients(folder, sys.argv[2])
    tuning(folder, sys.argv[2])
    jitter_transfer(folder, sys.argv[2])
