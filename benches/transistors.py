#!/usr/bin/env python3
"""Kit transistors in one cell of the netlist that signoff simulated, as a bench's post script."""

import os
import sys
from pathlib import Path

from lowland.netlist import count_transistors


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: transistors.py CELL")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("transistors.py: SIGNOFF_DIR is not set")
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        sys.exit(f"transistors.py: {path}: {error.strerror}")
    try:
        count = count_transistors(text, argv[1])
    except ValueError as error:
        sys.exit(f"transistors.py: {path}: {error}")
    print(f"transistors = {count}")


if __name__ == "__main__":
    main(sys.argv)
