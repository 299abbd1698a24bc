#!/usr/bin/env python3
"""Detector kick bench of lowland-clock on transistors.

The ring runs free in N = 16's band with injection off, the detector sampling once
a reference period in one run and never in the other; kick_ps is the worst phase
that the sampled ring loses on the held one in a reference period.
"""

import argparse
import resource
from pathlib import Path

import numpy as np

from lowland import injection, kick, openloop
from lowland.corner import corner_setup
from lowland.deck import DIVIDE, REF_PERIOD, code_ties
from lowland.measure import crossings
from lowland.ngspice import Bench

BLOCKS = openloop.BLOCKS
STEP = 20e-12
# the ring settles from its initial state within the inject bench's pre-roll
SETTLE = 24e-9
SAMPLES = 4
CYCLES = DIVIDE
SHOWN = 4
PROBE_EDGE = 20e-9


def dref_driver(vdd, points):
    """dref from a 50 ohm source through one kit inverter, as the reference pad's receiver."""
    return "\n".join([
        f"vbench vbench 0 {vdd}",
        f"vdrefsrc vbench drefsrc pwl({points})",
        "rdrefsrc drefsrc drefin 50",
        "xdrefp dref drefin vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ as the reference receiver",
        "xdrefn dref drefin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ half the pfet, for mobility",
    ])


def held_points(edges):
    """The source's points for edges, every one at ground, so that both runs share their breakpoints."""
    return openloop.source_points(0, edges)


class KickBench:
    def __init__(self, open_loop, band, vctrl):
        self.open_loop = open_loop
        self.bench = open_loop.bench
        self.vdd = open_loop.vdd
        self.body = "\n".join([
            open_loop.supply(), open_loop.loads(),
            dref_driver(self.vdd, held_points([])),
            code_ties(band, 0, 0, CYCLES, self.vdd),
            f"vforce vctrl 0 {vctrl}",
        ])
        self.probes = ["v(a)", "v(b)", "v(sample)", "v(xpulse.raw)"]

    def run(self, name, sources, stop):
        variants = [[f"@vdrefsrc[pwl] = [ {points} ]"] for points in sources]
        return self.bench.run(name, self.body, self.probes, stop, step=STEP,
                              ics=f".ic v(a)=0 v(b)={self.vdd}", variants=variants)


def measure_kick(workdir, header, cells, vdd, temp):
    bench = Bench(workdir, header, "\n".join(cells[name] for name in BLOCKS), vdd, temp)
    open_loop = openloop.OpenLoop(bench, DIVIDE, {})
    target = DIVIDE / REF_PERIOD
    band = open_loop.pick_band(target)
    vctrl, _ = open_loop.predict_vctrl(band, target)
    deck = KickBench(open_loop, band, vctrl)

    # quiet crossings and the pulse generator's delay from dref to the pulse's centre
    stop = SETTLE + (SAMPLES + 1) * CYCLES * 1.1e-9
    quiet, probe = deck.run("probe", [held_points([]), openloop.source_points(vdd, [PROBE_EDGE])], stop)
    held = injection.falling_crossings(quiet["time"], quiet["v(a)"], quiet["v(b)"])
    centre, _ = injection.pulse_centre(probe["time"], probe["v(xpulse.raw)"], vdd)
    delay = centre - PROBE_EDGE

    # one sample a reference period, its pulse centred on the quiet ring's crossing as in lock
    first = int(np.searchsorted(held, SETTLE))
    targets = [first + CYCLES * index for index in range(SAMPLES)]
    if targets[-1] + CYCLES + 1 >= len(held):
        raise RuntimeError("the probe run is too short for the samples")
    edges = [held[index] - delay for index in targets]
    stop = held[targets[-1] + CYCLES + 1] + 0.2e-9
    held_run, sampled_run = deck.run("kick", [held_points(edges), openloop.source_points(vdd, edges)], stop)

    held = injection.falling_crossings(held_run["time"], held_run["v(a)"], held_run["v(b)"])
    sampled = injection.falling_crossings(sampled_run["time"], sampled_run["v(a)"], sampled_run["v(b)"])
    samples = crossings(sampled_run["time"], sampled_run["v(sample)"], vdd / 2, "rise")
    if len(samples) != SAMPLES:
        raise RuntimeError(f"expected {SAMPLES} samples, found {len(samples)}")
    if len(crossings(held_run["time"], held_run["v(sample)"], vdd / 2, "rise")):
        raise RuntimeError("the held run sampled")

    lost = kick.phase_lost(held, sampled, samples, CYCLES)
    lag = kick.lags(held, sampled)
    changes = [kick.period_change(held, sampled, sample, SHOWN) for sample in samples]
    periods = []
    for sample in samples:
        before = int(np.searchsorted(held, sample)) - 1
        periods.append((np.diff(held[before:before + SHOWN + 1]), np.diff(sampled[before:before + SHOWN + 1])))

    # where each sample fell on the sampled ring, before its next crossing
    leads = [sampled[np.searchsorted(sampled, sample)] - sample for sample in samples]
    return {
        "band": band,
        "vctrl_v": vctrl,
        "period_ps": float(np.mean(np.diff(held[first:]))) * 1e12,
        "sample_lead_ps": float(np.mean(leads)) * 1e12,
        "lag_before_ps": float(lag[int(np.searchsorted(held, samples[0])) - 1]) * 1e12,
        "kick_ps": kick.worst(lost) * 1e12,
        "kick_size_ps": abs(kick.worst(lost)) * 1e12,
        "kick_mean_ps": float(np.mean(lost)) * 1e12,
        "lost": lost,
        "changes": changes,
        "periods": periods,
    }


def measure(workdir, header, cells, vdd, temp):
    missing = [name for name in BLOCKS if name not in cells]
    if missing:
        raise RuntimeError(f"cells missing from the netlist: {missing}")
    return measure_kick(Path(workdir), header, cells, vdd, temp)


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
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
