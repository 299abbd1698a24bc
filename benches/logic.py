import argparse
import os
import resource
import sys
from pathlib import Path

from lowland import ROOT
from lowland.logic import (BENCH, LOGIC, MODEL, RESET_BENCH, Bench, BenchError, parse_codes, run_carry,
                           run_searched)

CORNERS = ("tt", "ss", "ff")
SEARCH_PHASES = (3, 7, 11)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--only", default="", help="comma-separated case names, while designing")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(folder)
    wanted = set(filter(None, options.only.split(",")))

    def selected(name):
        return not wanted or name in wanted

    try:
        image = bench.build("logic", LOGIC + [MODEL, BENCH])
        reset_image = bench.build("reset", LOGIC + [RESET_BENCH])
    except BenchError as error:
        print(f"error: {error}")
        print("failures = 1")
        return 1

    if selected("reset_test"):
        bench.run("reset_test", reset_image, [])

    corners = [corner for corner in options.corners.split(",") if corner]
    codes = None
    cold_bands = {}
    for corner in corners:
        params = ROOT / "tests" / "cases" / f"model_params_{corner}.txt"
        if not params.is_file():
            bench.errors.append(f"no model parameters for {corner}")
            bench.results.append((f"cold_{corner}", 1, ["no parameter file"]))
            print(f"case cold_{corner}: fail (1): missing {params.relative_to(ROOT)}")
            continue
        arg = f"params={params}"
        for divide in (12, 16, 18):
            if selected("cold"):
                text = bench.run(f"cold_{corner}_n{divide}", image, [arg, "case=cold", f"n={divide}"])
                if divide == 16:
                    try:
                        found = parse_codes(text)
                    except BenchError:
                        found = None
                    if found:
                        cold_bands.setdefault(corner, set()).add(found["band"])
                    if corner == "tt":
                        codes = found
        # a target between two bands gives either, by where fb stands when the count starts
        if selected("cold") and (selected("bandloss") or selected("release")):
            for phase in SEARCH_PHASES:
                text = bench.run(f"cold_{corner}_n16_phase{phase}", image,
                                 [arg, "case=cold", "n=16", f"phase0={phase}"])
                try:
                    cold_bands.setdefault(corner, set()).add(parse_codes(text)["band"])
                except BenchError:
                    pass
        if selected("bandloss"):
            run_searched(bench, f"bandloss_{corner}", image, [arg, "case=bandloss", "gap=2000"], cold_bands.get(corner))
            # the count limit alone, with miss kept from the logic
            if corner == "tt":
                run_searched(bench, "bandloss_tt_count_only", image, [arg, "case=bandloss", "gap=2000", "hide_miss"],
                             cold_bands.get(corner))
        if corner != "tt":
            if selected("reflost"):
                bench.run(f"reflost_2us_{corner}", image, [arg, "case=reflost", "gap=2000", "phases=4"])
            continue

        for divide in (12, 18):
            if selected("nwrite"):
                bench.run(f"nwrite_16_to_{divide}", image, [arg, "case=nwrite", f"to={divide}"])
        if selected("samen"):
            bench.run("nwrite_same_16", image, [arg, "case=samen"])
        if selected("refused"):
            bench.run("refused_n", image, [arg, "case=refused"])
        if selected("pumplow"):
            bench.run("pump_setting", image, [arg, "case=pumplow"])
        if selected("reflost"):
            bench.run("reflost_2us", image, [arg, "case=reflost", "gap=2000", "phases=4"])
            bench.run("reflost_100us", image, [arg, "case=reflost", "gap=100000", "phases=2"])
        if selected("stuck"):
            bench.run("detector_stuck", image, [arg, "case=stuck"])
        if selected("forced"):
            bench.run("forced_codes", image, [arg, "case=forced", "band=7"])
        if selected("release"):
            run_searched(bench, "release_in_lock", image, [arg, "case=release", "at=lock", "band=7"],
                         cold_bands.get(corner))
            # band 0 can't reach 1 GHz inside the pump's range, so it is released from LOCK, and
            # the release from TRACK forces a band that locks
            run_searched(bench, "release_unreachable_in_lock", image, [arg, "case=release", "at=lock", "band=0"],
                         cold_bands.get(corner))
            run_searched(bench, "release_in_track", image, [arg, "case=release", "at=track", "band=7"],
                         cold_bands.get(corner))
        if selected("reset"):
            bench.run("reset_each_state", image, [arg, "case=reset"])
        if selected("carry"):
            run_carry(bench, params, codes)

    failures = sum(failed for _, failed, _ in bench.results)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench took {usage.ru_utime + usage.ru_stime:.0f} CPU seconds in {len(bench.results)} cases")
    print(f"failures = {failures}")
    if bench.errors:
        for error in bench.errors:
            print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
