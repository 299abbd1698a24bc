#!/usr/bin/env python3
"""Model bench: fit every block at the corner, then run the model around the logic.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR and
prints its figures as "name = number".
"""

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

loop = fit.model_loop()

WORKERS = 2
LOCK_DIVIDES = (12, 16, 18)
ABSENCES_NS = (2000.0, 100000.0)
RETURN_PHASES = 8
REF_PERIOD_PS = 16000.0
LIMIT_US = 60


def compile_lock_bench(workdir):
    sources = [ROOT / "model" / "pll_model.sv", *sorted((ROOT / "rtl").glob("*.sv")), ROOT / "model" / "tb_lock.sv"]
    if not (ROOT / "rtl" / "lowland_ctrl.sv").exists():
        raise RuntimeError("rtl/lowland_ctrl.sv is missing, so the model has no logic to close around")
    binary = workdir / "tb_lock.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("iverilog failed on the lock bench:\n" + result.stdout + result.stderr)
    return binary


def run_lock(binary, params_file, log, divide=16, absence_ns=0.0, phases=RETURN_PHASES):
    """One lock bench run: cold lock, then phases absences of absence_ns if it is set. Returns its log."""
    arguments = ["vvp", "-n", str(binary), f"+params={params_file}", f"+divide={divide}",
                 f"+limit_us={LIMIT_US}"]
    if absence_ns:
        arguments += [f"+absence_ns={absence_ns}", f"+phases={phases}"]
    with open(log, "w") as output:
        result = subprocess.run(arguments, stdout=output, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0 or "$finish called" not in text:
        raise RuntimeError(f"the lock bench failed; see {log}")
    return text


def events(text):
    """First time (ps) of each event name in a lock bench log."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "event" and words[1] not in found:
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise RuntimeError(f"unreadable event line: {line!r}") from None
    return found


def lock_time_us(found):
    if "locked" not in found or "release" not in found:
        return None
    return (found["locked"] - found["release"]) * 1e-6


def relock_time_us(found):
    if "relocked" not in found or "return" not in found:
        return None
    return (found["relocked"] - found["return"]) * 1e-6


def relocks(text):
    """(absence in ns, return phase in ps, relock time in us or None) for every return in a log.

    A return that a timeout or the end of the log leaves without a rise of `locked` gives None.
    """
    found, pending = [], None
    for line in text.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != "event" or words[1] not in ("return", "relocked", "timeout"):
            continue
        try:
            at = float(words[2])
            if words[1] == "return":
                if pending:
                    found.append(pending[:2] + (None,))
                fields = dict(zip(words[3::2], words[4::2]))
                pending = (float(fields["absence_ns"]), float(fields["return_ps"]), at)
            elif pending and words[1] == "relocked":
                found.append(pending[:2] + ((at - pending[2]) * 1e-6,))
                pending = None
            elif pending:
                found.append(pending[:2] + (None,))
                pending = None
        except (KeyError, ValueError):
            raise RuntimeError(f"unreadable event line: {line!r}") from None
    if pending:
        found.append(pending[:2] + (None,))
    return found


def worst(values):
    """Largest (value, label), or None when any value is missing or there are none."""
    if not values or any(value is None for value, _ in values):
        return None
    return max(values, key=lambda item: item[0])


def fit_points(folder):
    """Time points that each ngspice session of the fit wrote, from its data files."""
    points = {}
    for data in sorted(Path(folder).glob("*.txt")):
        with open(data) as table:
            points[data.stem] = sum(1 for _ in table) - 1
    return points


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    bench_module = fit.transistor_loop()
    cells, _ = bench_module.split_subckts(netlist)
    missing = [block for block in bench_module.BLOCKS if block not in cells]
    if missing:
        sys.exit(f"cells missing from the netlist: {missing}")
    bench = bench_module.Bench(workdir / "fit", header, "\n".join(cells[b] for b in bench_module.BLOCKS), vdd, temp)
    transistor_loop = bench_module.Loop(bench)

    # fit
    params = fit.fit_all(transistor_loop, WORKERS)
    params_file = workdir / "model_params.txt"
    fit.write_params(params_file, params,
                     f"signoff sim signoff/pll.toml model --corner {corner}, bench model; "
                     "source: model fitted to schematic benches")
    for name, value in params.items():
        print(f"fit_{name} = {value:.6g}")

    # loop gain over N
    rows, least = loop.analyse(params)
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
