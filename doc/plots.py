#!/usr/bin/env python3
"""Draws doc/tuning_tt.png and doc/lock_tt.png from the ring and loop runs at tt.

Usage: python3 doc/plots.py [RING_RUN_FOLDER] [LOOP_RUN_FOLDER]
The defaults are the folders that `signoff sim signoff/pll.toml ring|loop --corner tt` leaves.
"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lowland import ROOT, measure  # noqa: E402

RING_RUN = ROOT / "build/signoff/pll.sim.ring/spec/ring/tt"
LOOP_RUN = ROOT / "build/signoff/pll.sim.loop/spec/loop/tt"


def tuning(folder, target):
    table = np.loadtxt(folder / "tuning.txt", skiprows=1, ndmin=2)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in np.unique(table[:, 0]).astype(int):
        rows = table[table[:, 0] == band]
        rows = rows[np.argsort(rows[:, 1])]
        axes.plot(rows[:, 1], rows[:, 2], ".-", color=plt.cm.viridis(band / 15), lw=1.2, ms=3)
    axes.axhspan(750, 1125, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning, bands 0 (top) to 15, extracted ring at tt")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def locked_errors(data):
    """Reference edges from the first that fb follows within 400 ps, and the error at each."""
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], 0.9, "rise")
    fb = measure.crossings(time, data["v(fb)"], 0.9, "rise")
    errors = np.array([fb[np.argmin(abs(fb - edge))] - edge for edge in ref])
    first = np.flatnonzero(np.abs(errors) < 0.4e-9)[0]
    return ref[first:], errors[first:]


def lock(folder, target):
    data = measure.read_wrdata(folder / "lock.txt")
    data["time"] = data["time"] + measure.resume_time(folder / "command.log")
    time = data["time"]
    ref, errors = locked_errors(data)

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 7), dpi=90)
    upper.plot(ref * 1e6, errors * 1e12, ".-", ms=3)
    window = re.search(r"window from ([0-9.]+) us", (folder / "command.log").read_text())
    if not window:
        raise ValueError(f"{folder / 'command.log'} does not say where the lock window starts")
    start = float(window.group(1))
    upper.axvspan(start, start + 16 * 0.016, color="0.9", zorder=0, label="lock window")
    upper.set_ylabel("t(fb) - t(ref) (ps)")
    upper.set_title("Lock from preset codes, injection on (run lock, extracted, tt)")
    upper.legend(loc="upper right")
    upper.grid(alpha=0.3)

    middle.plot(time * 1e6, data["v(vctrl)"], lw=0.8)
    middle.set_xlim(upper.get_xlim())
    middle.set_xlabel("time (us)")
    middle.set_ylabel("vctrl (V)")
    middle.grid(alpha=0.3)

    response = measure.printed_list(folder / "command.log", "step_response_ps")
    model = measure.printed_list(folder / "command.log", "model_response_ps", required=False)
    cycles = np.arange(len(response))
    lower.plot(cycles, response, "o-", ms=3, label="transistors (run step)")
    if model is not None:
        lower.plot(cycles, model, "s--", ms=3, label="model, fitted in the same bench run")
    lower.set_xlabel("reference cycle after a 200 ps step, injection off")
    lower.set_ylabel("phase error (ps)")
    lower.legend(loc="upper right")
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
