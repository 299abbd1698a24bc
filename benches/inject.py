#!/usr/bin/env python3
"""Open-loop injection bench of lowland-clock on transistors.

A timing error is the ungated pulse's centre less the instant where a falls
through b on the same ring with no pulse. A correction is the lag of the ring's
later edges that one injected pulse adds, beyond what the same pulse blanked adds.
"""

import argparse
from pathlib import Path

from lowland.corner import corner_setup, print_figures
from lowland.openloop import BLOCKS, DIVIDES, band_figures, measure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/inject/bench", help="run folder when run by hand")
    args = parser.parse_args()

    workdir, header, cells, vdd, temp = corner_setup(args.dir, BLOCKS)

    # the ring's edge rate moves 1.5 to 2 times between the bands of N = 12 and 18
    mid_freqs = {}
    by_divide = {divide: measure(Path(workdir) / f"n{divide}", header, cells, vdd, temp, divide, mid_freqs)
                 for divide in DIVIDES}
    figures = band_figures(by_divide)
    for error, shift in figures.pop("sweep"):
        print(f"sweep: error {error * 1e12:7.1f} ps, correction {shift * 1e12:7.2f} ps")
    print_figures(figures)


if __name__ == "__main__":
    main()
