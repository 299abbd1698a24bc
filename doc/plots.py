#!/usr/bin/env python3
"""Draws doc/tuning_tt.png and doc/lock_tt.png from the ring and loop runs at tt.

Usage: python3 doc/plots.py [RING_RUN_FOLDER] [LOOP_RUN_FOLDER]
The defaults are the folders that `signoff sim signoff/pll.toml ring|loop --corner tt` leaves.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lowland import measure  # noqa: E402

RING_RUN = ROOT / "build/signoff/pll.sim.ring/spec/ring/tt"
LOOP_RUN = ROOT / "build/signoff/pll.sim.loop/spec/loop/tt"
REF_PERIOD = 16e-9


def tuning(folder, target):
    table = np.loadtxt(folder / "tuning.txt", skiprows=1, ndmin=2)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in np.unique(table[:, 0]).astype(int):
        rows = table[table[:, 0] == band]
        axes.plot(rows[:, 1], rows[:, 2], color=plt.cm.viridis(band / 15), lw=1.2)
    axes.axhspan(750, 1125, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning, bands 0 (top) to 15, schematic at tt")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def lock(folder, target):
    data = measure.read_wrdata(folder / "loop.txt")
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], 0.9, "rise")
    fb = measure.crossings(time, data["v(fb)"], 0.9, "rise")
    pairs = [(edge, fb[np.argmin(abs(fb - edge))] - edge) for edge in ref]
    pairs = np.array([(edge, error) for edge, error in pairs if abs(error) < REF_PERIOD / 2])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    upper.plot(pairs[:, 0] * 1e6, pairs[:, 1] * 1e12, ".-", ms=3)
    upper.set_ylabel("t(fb) - t(ref) (ps)")
    upper.set_title("Lock from preset codes, injection on, schematic at tt")
    upper.grid(alpha=0.3)
    lower.plot(time * 1e6, data["v(vctrl)"], lw=0.8)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("vctrl (V)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main():
    ring_run = Path(sys.argv[1]) if len(sys.argv) > 1 else RING_RUN
    loop_run = Path(sys.argv[2]) if len(sys.argv) > 2 else LOOP_RUN
    tuning(ring_run, ROOT / "doc" / "tuning_tt.png")
    lock(loop_run, ROOT / "doc" / "lock_tt.png")


if __name__ == "__main__":
    main()
