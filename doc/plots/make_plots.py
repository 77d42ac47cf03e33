"""Draws the lock transient and the tuning curves from a signoff run's folders.

Usage: python3 doc/plots/make_plots.py LOOP_FOLDER TUNING_LOG
LOOP_FOLDER holds the loop bench's loop.txt, TUNING_LOG is the tuning bench's run.log.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from sulma.edges import crossings, read_table  # noqa: E402
from sulma.loop_figures import COLUMNS  # noqa: E402

HERE = Path(__file__).resolve().parent


def lock_transient(folder, label):
    table = read_table(Path(folder) / "loop.txt", COLUMNS)
    time = table["time"] * 1e9
    level = 0.5 * table["ref_pfd"].max()
    reference = crossings(table["time"], table["ref_pfd"], level)
    ring = crossings(table["time"], table["ring_pfd"], level)
    pairs = [(edge, ring[abs(ring - edge) < 1e-9][0] - edge) for edge in reference if sum(abs(ring - edge) < 1e-9) == 1]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot([edge * 1e9 for edge, _ in pairs], [error * 1e12 for _, error in pairs], "o-", markersize=3)
    top.axhline(7, color="grey", linewidth=0.5)
    top.axhline(-7, color="grey", linewidth=0.5)
    top.set_ylabel("ring - reference (ps)")
    top.set_title(f"Lock transient, schematic, {label}", fontsize=9)
    bottom.plot(time, table["vctrl"] * 1e3, linewidth=0.8)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient.png", dpi=90)


def tuning(log, label):
    found = {}
    for band, volts, value in re.findall(r"(?m)^f_b(\d)_0p(\d+)_ghz\s*=\s*(\S+)", Path(log).read_text()):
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
    axes.set_title(f"Tuning curves, schematic, {label}", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: make_plots.py LOOP_FOLDER LOOP_LABEL TUNING_LOG TUNING_LABEL")
    lock_transient(sys.argv[1], sys.argv[2])
    tuning(sys.argv[3], sys.argv[4])
