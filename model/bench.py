#!/usr/bin/env python3
"""Model bench: fit every block at the corner, then run the model around the logic.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR and
prints its figures as "name = number".
"""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lowland import model
from lowland.deck import BLOCKS
from lowland.fit import fit_all
from lowland.locking import (LIMIT_US, RETURN_PHASES, compile_lock_bench, events, fit_points, lock_time_us, relocks,
                             run_lock, settled_ratio, worst)
from lowland.ngspice import Bench, split_subckts
from lowland.params import write_params
from lowland.presets import Loop

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jitter  # noqa: E402

WORKERS = 2
LOCK_DIVIDES = (12, 16, 18)
ABSENCES_NS = (2000.0, 100000.0)
REF_PERIOD_PS = 16000.0


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    cells, _ = split_subckts(netlist)
    missing = [block for block in BLOCKS if block not in cells]
    if missing:
        sys.exit(f"cells missing from the netlist: {missing}")
    bench = Bench(workdir / "fit", header, "\n".join(cells[b] for b in BLOCKS), vdd, temp)
    transistor_loop = Loop(bench)

    # fit
    params = fit_all(transistor_loop, WORKERS)
    params_file = workdir / "model_params.txt"
    write_params(params_file, params,
                     f"signoff sim signoff/pll.toml model --corner {corner}, bench model; "
                     "source: model fitted to schematic benches")
    for name, value in params.items():
        print(f"fit_{name} = {value:.6g}")

    # loop gain over N
    rows, least = model.analyse(params)
    for row in rows:
        print(f"loop N = {row['divide']}: band {row['band']}, vctrl {row['vctrl']:.4f} V, "
              f"Kvco {row['kvco'] / 1e6:.1f} MHz/V, Icp {row['icp'] * 1e6:.2f} uA, "
              f"crossover {row['crossover'] / 1e6:.3f} MHz, margin {row['margin']:.2f} deg, "
              f"closed-loop bandwidth {row['bandwidth'] / 1e6:.3f} MHz")
    print(f"pm_deg = {least['pm_deg']:.2f}")
    print(f"bw_min_mhz = {least['bw_min_hz'] / 1e6:.3f}")
    print(f"bw_max_mhz = {least['bw_max_hz'] / 1e6:.3f}")

    points = fit_points(workdir / "fit")
    print("fit time points: " + ", ".join(f"{name} {count}" for name, count in points.items())
          + f"; {sum(points.values())} in all")

    # the specification sets jitter at the typical corner only
    if corner == "tt":
        estimate = jitter.Estimate(workdir / "jitter", header, cells, vdd, temp, params).run()
        estimate.write_curves(workdir / "jitter" / "phase_noise.txt")
        print("\n".join(estimate.report()))
    else:
        print(f"jitter estimate: not made at {corner}; the specification sets jitter at tt")
    fitted = resource.getrusage(resource.RUSAGE_CHILDREN)

    # lock and relock around the logic, the long absences first to share the workers evenly
    binary = compile_lock_bench(workdir)
    jobs = [(divide, absence) for absence in sorted(ABSENCES_NS, reverse=True) for divide in LOCK_DIVIDES]

    def one(job):
        divide, absence = job
        log = workdir / f"lock_n{divide}_a{absence:.0f}.log"
        return job, run_lock(binary, params_file, log, divide, absence)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(one, jobs))

    locks, returns = [], []
    for divide in LOCK_DIVIDES:
        label = f"lock N = {divide}"
        runs = [results[(divide, absence)] for absence in ABSENCES_NS]
        times = [lock_time_us(events(text)) for text in runs]
        value = None if None in times else max(times)
        # a lock at another ratio than the one written is no lock at this N
        ratio = settled_ratio(runs[0]) if value is not None else None
        if ratio is not None and abs(ratio - divide) > 0.01 * divide:
            print(f"{label}: settled at {ratio:.3f} times the reference")
            value = None
        locks.append((value, label))
        settled = [line for line in runs[0].splitlines() if line.startswith("event settled")]
        if settled:
            print(f"{label}, {settled[0][len('event '):]}")
        print(f"{label}: " + (f"{value:.3f} us" if value is not None else f"no lock within {LIMIT_US} us"))
        for text, absence in zip(runs, ABSENCES_NS):
            found = relocks(text)
            for index in range(RETURN_PHASES):
                phase = index * REF_PERIOD_PS / RETURN_PHASES
                value = next((time for length, shift, time in found
                              if length == absence and abs(shift - phase) < 0.5), None)
                label = f"relock N = {divide} after {absence / 1000:.0f} us, return {phase:.0f} ps"
                returns.append((value, label))
                print(f"{label}: " + (f"{value:.3f} us" if value is not None else f"no lock within {LIMIT_US} us"))

    # a run that never locks leaves its figure unprinted, so its row fails
    failures = [label for value, label in locks + returns if value is None]
    if failures:
        print("not locked: " + "; ".join(failures))
    for name, values in (("lock_time_us", locks), ("relock_time_us", returns)):
        found = worst(values)
        if found:
            print(f"worst {name[:-8]}: {found[1]}")
            print(f"{name} = {found[0]:.3f}")

    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min_icarus = {(done.ru_utime + done.ru_stime - fitted.ru_utime - fitted.ru_stime) / 60:.2f}")

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(u.ru_utime + u.ru_stime for u in usage) / 60:.2f}")


if __name__ == "__main__":
    main()
