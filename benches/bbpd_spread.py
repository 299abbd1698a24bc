#!/usr/bin/env python3
"""Each sample's offset and the spread, from a run of the bbpd_mismatch bench with samples."""

import argparse
import sys

from lowland.offset import report


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the folder given to signoff sim with --out")
    parser.add_argument("corner")
    parser.add_argument("samples", type=int)
    arguments = parser.parse_args()
    try:
        print(report(arguments.folder, arguments.corner, arguments.samples))
    except (OSError, ValueError) as error:
        print(f"bbpd_spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
