#!/usr/bin/env python3
"""Loop bench at sign-off's time step against a finer run of the same bench.

Each run folder is the --out folder of one `signoff sim ... loop` run, with the
console output of signoff in sim.log beside its spec folder.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
CRASH = re.compile(r"\bexited with\b|\btimed out\b|\btime-out\b", re.I)


def read_figures(text, label):
    """Every "name = number" line; a garbled value or a name printed twice is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise ValueError(f"{label}, line {number}: {line.strip()!r} is not a finite number")
        if name in figures:
            raise ValueError(f"{label}, line {number}: {name} is printed twice")
        figures[name] = figure
    return figures


def run_figures(folder):
    """The loop bench's figures in one signoff run folder, which must hold one finished run."""
    folder = Path(folder)
    console = folder / "sim.log"
    if not console.is_file():
        raise ValueError(f"{folder}: no sim.log, the console output of signoff")
    crash = [line for line in console.read_text(errors="replace").splitlines() if CRASH.search(line)]
    if crash:
        raise ValueError(f"{folder}: the bench did not finish: {crash[0].strip()}")
    logs = sorted(folder.glob("spec/loop/*/command.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder}: {len(logs)} loop bench outputs, expected one")
    text = logs[0].read_text(errors="replace")
    if "Traceback (most recent call last)" in text:
        raise ValueError(f"{logs[0]}: the bench crashed")
    return read_figures(text, str(logs[0]))


def loop_rows(config, corner="tt"):
    """Rows of the configuration and its includes judged on the loop bench at the corner, with a limit."""
    rows, files, seen = [], [Path(config)], set()
    while files:
        path = files.pop(0)
        if not path.is_absolute():
            path = ROOT / path
        if path in seen:
            continue
        seen.add(path)
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        included = table.get("include", [])
        files += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for row in table.get("spec", []):
            bench, _, figure = row.get("figure", "").partition(".")
            if bench != "loop" or corner not in row.get("corners", [corner]):
                continue
            if "min" not in row and "max" not in row:
                continue
            rows.append(dict(name=row["name"], figure=figure, low=row.get("min"), high=row.get("max"),
                             stretch=row.get("stretch", False)))
    if not rows:
        raise ValueError(f"{config}: no row with a limit on the loop bench at {corner}")
    return rows


def holds(value, row):
    return (row["low"] is None or value >= row["low"]) and (row["high"] is None or value <= row["high"])


def limit_text(row):
    if row["low"] is not None and row["high"] is not None:
        return f"{row['low']:g} to {row['high']:g}"
    return f">= {row['low']:g}" if row["low"] is not None else f"<= {row['high']:g}"


def compare(signoff, finer, rows):
    """Lines of the comparison, and the problems that make it fail."""
    problems = []
    for name in sorted(set(signoff) ^ set(finer)):
        where = "sign-off" if name in signoff else "finer"
        problems.append(f"{name} is printed only by the {where} run")

    lines = [f"{'figure':32} {'sign-off':>14} {'finer':>14} {'change':>12}"]
    for name in [name for name in signoff if name in finer]:
        lines.append(f"{name:32} {signoff[name]:14.6g} {finer[name]:14.6g} {finer[name] - signoff[name]:12.4g}")

    lines += ["", f"{'row':16} {'figure':26} {'limit':>12} {'sign-off':>9} {'finer':>9}  verdict"]
    for row in rows:
        missing = [label for label, figures in (("sign-off", signoff), ("finer", finer))
                   if row["figure"] not in figures]
        if missing:
            problems.append(f"row {row['name']}: {row['figure']} is missing from the {' and '.join(missing)} run")
            continue
        verdicts = ["pass" if holds(figures[row["figure"]], row) else "miss" for figures in (signoff, finer)]
        same = "same" if verdicts[0] == verdicts[1] else "differs"
        stretch = " (stretch)" if row["stretch"] else ""
        lines.append(f"{row['name']:16} {row['figure']:26} {limit_text(row):>12} {verdicts[0]:>9} {verdicts[1]:>9}"
                     f"  {same}{stretch}")
        if same == "differs":
            problems.append(f"row {row['name']}: {verdicts[0]} at sign-off's step, {verdicts[1]} at the finer one")
    return lines, problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="run folder of the sign-off deck")
    parser.add_argument("finer", help="run folder of the finer deck")
    parser.add_argument("--config", default="signoff/pll.toml", help="configuration holding the loop rows")
    args = parser.parse_args()

    try:
        rows = loop_rows(args.config)
        signoff, finer = run_figures(args.signoff), run_figures(args.finer)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"convergence: {error}")

    lines, problems = compare(signoff, finer, rows)
    print("\n".join(lines))
    if problems:
        sys.exit("\n".join(f"convergence: {problem}" for problem in problems))
    print("convergence: every figure in both runs, and every row's verdict the same")


if __name__ == "__main__":
    main()
