"""The detector's offset over mismatch samples, from the logs of the bbpd_mismatch bench."""

import math
import re
from pathlib import Path

FIGURES = ("offset_mv", "offset_off_mv")
ITERATIONS = re.compile(r"^Total iterations = (.*)$", re.M)
# two bisections of 16 transients each
TRANSIENTS = 32


def read_sample(text, transients=TRANSIENTS):
    """offset_mv, offset_off_mv and the Newton iterations summed over one run's transients."""
    sample = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times, not once")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"{name} is {found[0]}")
        sample[name] = value

    counts = ITERATIONS.findall(text)
    if len(counts) != transients:
        raise ValueError(f"{len(counts)} iteration counts, not {transients}")
    for count in counts:
        if not count.strip().isdigit():
            raise ValueError(f"unreadable iteration count {count!r}")
    sample["iterations"] = sum(int(count) for count in counts)
    return sample


def summary(samples):
    """Mean and sigma (n - 1) of the offsets, and the spread of both passes.

    The pass with the kit's switch off must give exactly one offset, and the one
    with it on more than one, or the mismatch was never drawn.
    """
    if len(samples) < 2:
        raise ValueError("a spread needs two samples or more")
    offsets = [sample["offset_mv"] for sample in samples]
    quiet = [sample["offset_off_mv"] for sample in samples]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
    result = {
        "offset_mean_mv": mean,
        "offset_sigma_mv": sigma,
        "offset_spread_mv": max(offsets) - min(offsets),
        "offset_off_spread_mv": max(quiet) - min(quiet),
        "iterations": sum(sample["iterations"] for sample in samples),
    }
    if result["offset_off_spread_mv"] != 0:
        raise ValueError("the offsets still spread with the mismatch switch off")
    if result["offset_spread_mv"] == 0:
        raise ValueError("the offsets do not spread with the mismatch switch on")
    return result


def run_logs(folder, corner, count):
    """The run log of each sample of the bench at the corner, in sample order."""
    logs = []
    for number in range(1, count + 1):
        path = Path(folder) / "spec" / "bbpd_mismatch" / f"{corner}_sample_{number}" / "run.log"
        if not path.is_file():
            raise FileNotFoundError(f"no run log for sample {number} at {corner}: {path}")
        logs.append(path)
    return logs


def report(folder, corner, count):
    samples = [read_sample(path.read_text()) for path in run_logs(folder, corner, count)]
    result = summary(samples)
    lines = [f"sample {number}: offset_mv = {sample['offset_mv']:.4f}, "
             f"offset_off_mv = {sample['offset_off_mv']:.4f}, iterations = {sample['iterations']}"
             for number, sample in enumerate(samples, 1)]
    lines += [f"{name} = {value:.4f}" for name, value in result.items() if name != "iterations"]
    lines.append(f"iterations = {result['iterations']}")
    return "\n".join(lines)
