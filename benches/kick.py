#!/usr/bin/env python3
"""Detector kick bench of lowland-clock on transistors.

The ring runs free in N = 16's band with injection off, the detector sampling once
a reference period in one run and never in the other; kick_ps is the worst phase
that the sampled ring loses on the held one in a reference period.
"""

import argparse

from lowland.corner import corner_setup, print_figures
from lowland.kick import BLOCKS, CYCLES, measure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/kick/bench", help="run folder when run by hand")
    args = parser.parse_args()

    workdir, header, cells, vdd, temp = corner_setup(args.dir, BLOCKS)
    figures = measure(workdir, header, cells, vdd, temp)

    rows = zip(figures.pop("lost"), figures.pop("periods"), figures.pop("changes"))
    for number, (lost, (held, sampled), changes) in enumerate(rows):
        print(f"sample {number}: lost {lost * 1e12:6.2f} ps over {CYCLES} cycles")
        for cycle, (quiet, loaded, change) in enumerate(zip(held, sampled, changes)):
            print(f"  cycle {cycle}: held {quiet * 1e12:8.2f} ps, sampled {loaded * 1e12:8.2f} ps, "
                  f"change {change * 1e12:6.2f} ps")
    print_figures(figures)


if __name__ == "__main__":
    main()
