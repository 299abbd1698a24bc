from pathlib import Path

import numpy as np

from lowland import injection, openloop
from lowland.deck import DIVIDE, REF_PERIOD, code_ties, reference_buffer
from lowland.injection import increasing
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


def lags(held, sampled):
    """Lag of each crossing of the sampled run behind the same crossing of the held run.

    Both runs must start from one state, so that crossing k of one pairs with
    crossing k of the other; a lag of half a period or more breaks the pairing.
    """
    held, sampled = increasing(held, 3, "instants"), increasing(sampled, 3, "instants")
    count = min(len(held), len(sampled))
    period = np.median(np.diff(held))
    lag = sampled[:count] - held[:count]
    if np.any(np.abs(lag) >= period / 2):
        raise ValueError("a crossing moved by half a period or more, so the records do not pair")
    return lag


def phase_lost(held, sampled, samples, cycles):
    """Phase that the sampled run loses on the held one in each reference period, in seconds.

    A reference period runs from the last crossing before one sample to the
    crossing cycles later, which lies before the next sample. A positive value
    means the samples slow the ring.
    """
    lag = lags(held, sampled)
    samples = increasing(samples, 1, "instants")
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("a reference period needs one ring cycle or more")
    lost = []
    for index, sample in enumerate(samples):
        before = int(np.searchsorted(held, sample)) - 1
        after = before + cycles
        if before < 0:
            raise ValueError(f"no crossing before the sample at {sample}")
        if after >= len(lag):
            raise ValueError(f"the record ends less than {cycles} cycles after the sample at {sample}")
        if index + 1 < len(samples) and held[after] >= samples[index + 1]:
            raise ValueError(f"the sample at {samples[index + 1]} falls inside the period of the one before")
        lost.append(lag[after] - lag[before])
    return np.array(lost)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values) or not np.isfinite(values).all():
        raise ValueError("need one or more finite values")
    return float(values[np.argmax(np.abs(values))])


def period_change(held, sampled, sample, cycles):
    """Each ring period of the sampled run less the same period of the held run, for cycles
    periods from the last crossing before the sample."""
    lag = lags(held, sampled)
    before = int(np.searchsorted(increasing(held, 3, "instants"), sample)) - 1
    if before < 0 or before + cycles >= len(lag) or cycles < 1:
        raise ValueError(f"{cycles} cycles from the sample at {sample} are not in both records")
    return np.diff(lag[before:before + cycles + 1])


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
            reference_buffer(self.vdd, f"pwl({held_points([])})", net="dref"),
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

    lost = phase_lost(held, sampled, samples, CYCLES)
    lag = lags(held, sampled)
    changes = [period_change(held, sampled, sample, SHOWN) for sample in samples]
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
        "kick_ps": worst(lost) * 1e12,
        "kick_size_ps": abs(worst(lost)) * 1e12,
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
