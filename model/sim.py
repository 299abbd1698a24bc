"""Phase-step response of the model, for the comparison with the transistor loop."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

loop = fit.model_loop()

REF_PERIOD_PS = 16000.0
SETTLE_CYCLES = 200
MEAN_CYCLES = 20


def step_response(params, divide, step_ps, cycles, workdir, band=None):
    """Per-reference-cycle phase error (fb less ref, ps) after the reference is delayed by step_ps.

    The model starts in lock at the band and lock voltage that model/loop.py
    gives for this N (or at the band given), with injection disabled, and
    settles for SETTLE_CYCLES first. The first value is at the first delayed
    reference edge, and the settled error before the step is subtracted, so a
    positive step starts the list near -step_ps.
    """
    errors = phase_errors(params, divide, step_ps, cycles, workdir, band)
    settled = np.mean(errors[SETTLE_CYCLES - MEAN_CYCLES:SETTLE_CYCLES])
    return [float(value - settled) for value in errors[SETTLE_CYCLES:]]


def phase_errors(params, divide, step_ps, cycles, workdir, band=None):
    """fb less ref (ps) at every reference edge of the step bench, the SETTLE_CYCLES before the step included."""
    if cycles < 1 or divide < 2:
        raise ValueError("cycles must be at least 1 and divide at least 2")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params_file = workdir / "step_params.txt"
    fit.write_params(params_file, params)

    ring = loop.Ring(params)
    target = divide * loop.REF_FREQUENCY
    if band is None:
        band, vctrl, _ = loop.lock_point(ring, divide)
    else:
        vctrl = ring.lock_voltage(band, target)
        if vctrl is None:
            raise ValueError(f"band {band} cannot run at {target / 1e6:.1f} MHz")

    # the first fb edge falls on the first reference edge
    first_ps = REF_PERIOD_PS
    delay = loop.need(params, "divider_delay_s")
    start_phase = divide - ring.frequency(band, vctrl) * (first_ps * 1e-12 - delay)

    binary = workdir / "tb_step.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "pll_model.sv"),
                               str(ROOT / "model" / "tb_step.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError("iverilog failed on the step bench:\n" + compiled.stdout + compiled.stderr)
    arguments = ["vvp", "-n", str(binary), f"+params={params_file}", f"+band={band}", f"+divide={divide}",
                 f"+step_ps={step_ps}", f"+held={SETTLE_CYCLES}", f"+stepped={cycles}",
                 f"+first_ps={first_ps}", f"+vctrl0={vctrl:.9g}", f"+phase0={start_phase:.12g}"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    (workdir / "step.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise RuntimeError(f"the step bench failed; see {workdir / 'step.log'}")
    errors = edge_errors(result.stdout)
    if len(errors) != SETTLE_CYCLES + cycles:
        raise RuntimeError(f"{len(errors)} reference edges in the step bench, expected {SETTLE_CYCLES + cycles}")
    return [float(value) for value in errors]


def edge_errors(text):
    """fb less ref (ps) at every reference edge, from "ref t" and "fb t" lines."""
    edges = {"ref": [], "fb": []}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in edges:
            try:
                edges[words[0]].append(float(words[1]))
            except ValueError:
                raise RuntimeError(f"unreadable edge line: {line!r}") from None
    ref, fb = np.array(edges["ref"]), np.array(edges["fb"])
    if len(ref) == 0 or len(fb) == 0:
        raise RuntimeError("no ref or fb edges in the step bench's output")
    errors = []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > REF_PERIOD_PS / 2:
            raise RuntimeError(f"the reference edge at {edge} ps has no fb edge within half a period")
        errors.append(nearest - edge)
    return errors
