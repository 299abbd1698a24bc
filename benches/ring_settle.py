#!/usr/bin/env python3
"""Ring cycles and time from the ring bench's band change until every later period stays within
0.1% of the settled period, as the ring bench's post script."""

import os
import sys
from pathlib import Path

import numpy as np

from lowland.measure import band_settling, crossings, cubic_crossings, read_wrdata

TOLERANCE = 1e-3
TAIL = 200
LINES = [f"v(band{bit})" for bit in range(4)]


def band_change(data, half):
    """The first band line's crossing, where every line that moves crosses once and together."""
    moves = []
    for line in LINES:
        if line not in data:
            raise ValueError(f"no {line} column")
        times = np.sort(np.concatenate([crossings(data["time"], data[line], half, edge) for edge in ("rise", "fall")]))
        if len(times) > 1:
            raise ValueError(f"{line} crosses mid supply {len(times)} times, expected once at most")
        moves += list(times)
    if not moves:
        raise ValueError("no band line changes")
    if max(moves) - min(moves) > 1e-9:
        raise ValueError("the band lines change more than 1 ns apart")
    return min(moves)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("ring_settle.py: SIGNOFF_DIR is not set")
    try:
        half = float(os.environ["SIGNOFF_VDD"]) / 2
    except (KeyError, ValueError):
        sys.exit("ring_settle.py: SIGNOFF_VDD is not set to a number")

    path = Path(folder) / "settle.txt"
    try:
        data = read_wrdata(path)
    except ValueError as error:
        sys.exit(f"ring_settle.py: {error}")
    try:
        if "v(out)" not in data:
            raise ValueError("no v(out) column")
        change = band_change(data, half)
        edges = cubic_crossings(data["time"], data["v(out)"], half, "rise")
        cycles, delay, period = band_settling(edges, change, TOLERANCE, TAIL)
    except ValueError as error:
        sys.exit(f"ring_settle.py: {path}: {error}")

    print(f"band_settle_cycles = {cycles}")
    print(f"band_settle_ns = {delay * 1e9:.3f}")
    print(f"band_settle_run_cycles = {np.count_nonzero(edges > change) - 1}")
    print(f"band_settle_period_ps = {period * 1e12:.3f}")


if __name__ == "__main__":
    main()
