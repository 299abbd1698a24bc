#!/usr/bin/env python3
"""Draws doc/tuning_tt.png, doc/lock_tt.png and doc/phase_noise_tt.png from the runs at tt.

Usage: python3 doc/plots.py [RING_RUN_FOLDER] [LOOP_RUN_FOLDER] [MODEL_RUN_FOLDER]
The defaults are the folders that `signoff sim signoff/pll.toml ring|loop|model --corner tt` leave.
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
MODEL_RUN = ROOT / "build/signoff/pll.sim.model/spec/model/tt"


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


def read_curves(path):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split()[0] != "offset_hz":
        raise ValueError(f"{path}: no header of phase-noise curves")
    names = lines[0].split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or not np.isfinite(table).all():
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(names)} names, or a value not finite")
    return dict(zip(names, table.T))


def phase_noise(folder, target):
    curves = read_curves(folder / "jitter" / "phase_noise.txt")
    offset = curves.pop("offset_hz")
    total, free = curves.pop("total"), curves.pop("free_running_ring")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for index, (name, values) in enumerate(curves.items()):
        axes.semilogx(offset, values, lw=1.1, color=plt.cm.tab10(index), label=name.replace("_", " "))
    axes.semilogx(offset, total, "k", lw=2, label="total, locked")
    axes.semilogx(offset, free, "k--", lw=1, label="ring and bias, free-running")
    axes.axvspan(1e4, 31.25e6, color="0.94", zorder=0)
    axes.set_ylim(-170, -40)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Phase noise by source at 1.0 GHz, tt, estimate on the extracted ring", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6.5, loc="upper right")
    figure.tight_layout()
    figure.savefig(target)


def main():
    ring_run = Path(sys.argv[1]) if len(sys.argv) > 1 else RING_RUN
    loop_run = Path(sys.argv[2]) if len(sys.argv) > 2 else LOOP_RUN
    model_run = Path(sys.argv[3]) if len(sys.argv) > 3 else MODEL_RUN
    tuning(ring_run, ROOT / "doc" / "tuning_tt.png")
    lock(loop_run, ROOT / "doc" / "lock_tt.png")
    phase_noise(model_run, ROOT / "doc" / "phase_noise_tt.png")


if __name__ == "__main__":
    main()
