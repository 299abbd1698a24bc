#!/usr/bin/env python3
"""Write tests/cases/model_params_{corner}.txt from the model bench, run at each corner in turn."""

import argparse
import subprocess
import sys
from pathlib import Path

from lowland import ROOT
from lowland.params import figures, header, read_params, source_commit

CORNERS = ("tt", "ss", "ff")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/model-params", help="folder for the bench runs")
    options = parser.parse_args()

    commit = source_commit()
    missing = []
    for corner in filter(None, options.corners.split(",")):
        folder = Path(options.out) / corner
        command = f"signoff sim signoff/pll.toml model --corner {corner} --out {folder}"
        print(f"{corner}: {command}", flush=True)
        result = subprocess.run(command.split(), cwd=ROOT, capture_output=True, text=True)
        run = ROOT / folder / "spec" / "model" / corner
        params_file = run / "model_params.txt"
        if not params_file.is_file():
            print(result.stdout + result.stderr)
            sys.exit(f"{corner}: the bench wrote no {params_file}")
        params = read_params(params_file)
        target = ROOT / "tests" / "cases" / f"model_params_{corner}.txt"
        lines = header(corner, command, commit, params["vdd"])
        lines += [f"{name} = {value:.9g}" for name, value in params.items()]
        target.write_text("\n".join(lines) + "\n")
        print(f"{corner}: wrote {target.relative_to(ROOT)}")

        values, summary = figures(run / "command.log")
        for line in summary:
            print(f"{corner}: {line}")
        for name, value in values.items():
            print(f"{corner}: {name} = {value}")
            if value is None:
                missing.append(f"{corner} {name}")
        for name in ("vctrl_min_v", "vctrl_max_v", "pfd_offset_s", "icp_up_a", "icp_dn_a"):
            print(f"{corner}: {name} = {params[name]:.6g}")
    if missing:
        sys.exit("figures missing: " + ", ".join(missing))


if __name__ == "__main__":
    main()
