from pathlib import Path

import numpy as np

from lowland import ROOT, injection
from lowland.deck import (DIVIDE, EDGE, FINE_BITS, REF_PERIOD, VCTRL_LOW, code_ties, filter_nodes, line_instance,
                          reference_buffer, serializer_load, ties)
from lowland.measure import crossings
from lowland.ngspice import Bench
from lowland.presets import Loop

BLOCKS = ["ring", "pulsegen", "delayline", "bbpd", "bias", "outbuf"]
STEP = 20e-12
RING_STOP = 30e-9
PREROLL = 24e-9
FIRST_EDGE = 0.1e-9
SWEEP = [-75e-12, -50e-12, -25e-12, 0.0, 25e-12, 50e-12, 75e-12, 100e-12]
BLANKED = [-75e-12, 12.5e-12, 100e-12]
BISECTIONS = 3
OFFSETS = {"m50": -50e-12, "m20": -20e-12, "p20": 20e-12, "p50": 50e-12}
GAIN_SPAN = 25e-12
DIVIDES = (12, 16, 18)
BAND_FIGURES = ("band", "inject_null_ps", "detector_null_ps", "null_gap_ps", "null_gap_steps", "fine_step_ps",
                "delta", "detector_kick_ps")
FINE_CODES = (0, 63)

# the phase shift is read on the second crossing after the pulse, since the first still carries the pulse's own transient
SETTLED = 2
AVERAGED = 1
DRIFT_CROSSINGS = 3


def divider_input(net, vdd_net):
    """Gates of the divider's first cell, with their channels at a rail, as the buffer's load."""
    text = (ROOT / "circuits" / "divider.spice").read_text()
    lines = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[2] != "in":
            continue
        rail = vdd_net if "pfet" in words[5] else "0"
        lines.append(f"xdivin_{words[0][1:]} {rail} {net} {rail} {rail} " + " ".join(words[5:]) + " $ divider input")
    if not lines:
        raise RuntimeError("no device of circuits/divider.spice has its gate on in")
    return "\n".join(lines)


def source_points(vdd, edges):
    """The reference source's pwl points, with the loop bench's edges and half-period high time."""
    points = ["0", "0"]
    for edge in edges:
        points += [f"{edge:.5e}", "0", f"{edge + EDGE:.5e}", f"{vdd}",
                   f"{edge + REF_PERIOD / 2:.5e}", f"{vdd}", f"{edge + REF_PERIOD / 2 + EDGE:.5e}", "0"]
    return " ".join(points)


class OpenLoop(Loop):
    """The ring at a held vctrl with the loads it has in the loop, the delay line and pulse generator at rest."""

    def __init__(self, bench, divide, mid_freqs):
        super().__init__(bench)
        self.divide = divide
        self.mid_freqs = mid_freqs

    def loads(self):
        return "\n".join([
            "xbias vdda 0 pd nbias pbias bias",
            "xring vctrl nbias band3 band2 band1 band0 inj tap a b vdda 0 ring",
            "xbuf tap out vdda 0 outbuf",
            serializer_load("out"),
            divider_input("out", "vdda"),
            "xpulse dref inj_en inj sample vdda 0 pulsegen",
            "xdet sample a b late vdda 0 bbpd",
            "xlaten late_b late 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic input",
            "xlatep late_b late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic input",
            f"venable enable_b 0 {self.vdd}",
            "xenablen inj_en enable_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic driver",
            "xenablep inj_en enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic driver",
        ])

    def pick_band(self, target):
        """The highest band, by a binary search, whose ring runs above target at mid vctrl."""
        band = 0
        for bit in (3, 2, 1, 0):
            trial = band | (1 << bit)
            if trial not in self.mid_freqs:
                [self.mid_freqs[trial]] = self.ring_runs(f"band{trial:02d}", trial, [0.5 * self.vdd])
            if self.mid_freqs[trial] > target:
                band = trial
        return band

    def predict_vctrl(self, band, target):
        """vctrl for target and Kvco there, from three points in the band."""
        points = [0.5 * self.vdd - 0.2, 0.5 * self.vdd, 0.5 * self.vdd + 0.2]
        freqs = self.ring_runs(f"vctrl{band:02d}", band, points, stop=64e-9)
        fit = np.polyfit(points, freqs, 2)
        roots = [r.real for r in np.roots(fit - np.array([0, 0, target]))
                 if abs(r.imag) < 1e-9 and VCTRL_LOW <= r.real <= self.vdd - 0.4]
        if not roots:
            raise RuntimeError(f"band {band} cannot reach {target / 1e6:.1f} MHz: {freqs}")
        vctrl = min(roots, key=lambda r: abs(r - 0.5 * self.vdd))
        return vctrl, np.polyval(np.polyder(fit), vctrl)

    def ring_runs(self, name, band, points, stop=RING_STOP):
        # the frequency is read over the last 60% of at most RING_STOP, which is settled to well under 0.1%
        stop = min(stop, RING_STOP)
        body = "\n".join([
            self.supply(), self.loads(),
            code_ties(band, 0, 0, self.divide, self.vdd),
            ties({"dref": 0}, self.vdd),
            f"vforce vctrl 0 {points[0]}",
        ])
        tables = self.bench.run(name, body, ["v(out)"], stop, ics=f".ic v(a)=0 v(b)={self.vdd}",
                                variants=[[f"vforce dc={vctrl}"] for vctrl in points])
        results = []
        for vctrl, data in zip(points, tables):
            edges = crossings(data["time"], data["v(out)"], self.vdd / 2, "rise")
            edges = edges[edges > 0.4 * stop]
            if len(edges) < 10:
                raise RuntimeError(f"ring does not run in {name} at vctrl = {vctrl}")
            results.append((len(edges) - 1) / (edges[-1] - edges[0]))
        return results

    def settled_state(self, band, vctrl, cells):
        """Node voltages of the free-running ring after PREROLL, the last crossing and the period.

        The delay line is left out here; its nodes sit at rest and the
        operating point finds them.
        """
        body = "\n".join([
            self.supply(), self.loads(),
            code_ties(band, 0, 0, self.divide, self.vdd),
            ties({"dref": 0}, self.vdd),
            f"vforce vctrl 0 {vctrl}",
        ])
        nodes = (top_nodes(body) | instance_nodes(body, cells)) - driven_nodes(body)
        probes = [f"v({node})" for node in sorted(nodes)]
        data = self.bench.run("preroll", body, probes, PREROLL, step=STEP,
                              ics=f".ic v(a)=0 v(b)={self.vdd}")
        values = [f"{probe}={data[probe][-1]:.6f}" for probe in probes]
        falls = injection.falling_crossings(data["time"], data["v(a)"], data["v(b)"])
        if len(falls) < 4:
            raise RuntimeError("the ring does not run in the pre-roll")
        period = float(np.mean(np.diff(falls[-4:])))
        return values, falls[-1] - PREROLL, period

    def rest_state(self, band, vctrl, cells, values):
        """The pre-roll's state with the delay line's rest added, as .ic lines.

        Every run then starts from a fully given state; left to the operating point,
        the delay line took gmin stepping at every run, about 11 s each at ff.
        """
        body = self.sweep_body(band, vctrl)
        known = {value.split("=")[0] for value in values}
        nodes = (top_nodes(body) | instance_nodes(body, cells)) - driven_nodes(body)
        probes = sorted({f"v({node})" for node in nodes} - known)
        data = self.bench.run("rest", body, probes, 2 * STEP, step=STEP, ics=ic_lines(values))
        values = values + [f"{probe}={data[probe][0]:.6f}" for probe in probes]
        return ic_lines(values)

    def sweep_body(self, band, vctrl):
        return "\n".join([
            self.supply(), reference_buffer(self.vdd, f"pwl({source_points(self.vdd, [])})"),
            line_instance(), self.loads(),
            code_ties(band, 0, 0, self.divide, self.vdd),
            f"vforce vctrl 0 {vctrl}",
            ".option klu",
        ])


def ic_lines(values):
    return "\n".join(".ic " + " ".join(values[i:i + 8]) for i in range(0, len(values), 8))


def top_nodes(body):
    """Nets of the bench's own instances, sources left out."""
    nodes = set()
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() != "x":
            continue
        for word in words[1:]:
            if word.startswith("sky130_fd_pr__") or "=" in word:
                break
            nodes.add(word)
    return {node for node in nodes if not _is_cell(node)}


def driven_nodes(body):
    """Nets held by a source, and ground."""
    nodes = {"0"}
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "v":
            nodes.add(words[1])
    return nodes


def instance_nodes(body, cells):
    """Inner nets of every instance of a project cell, as instance.net."""
    nodes = set()
    for line in body.splitlines():
        words = line.split()
        if len(words) < 3 or words[0][0].lower() != "x" or words[-1] not in cells:
            continue
        text = cells[words[-1]]
        ports = set(text.split("\n", 1)[0].split()[2:])
        inner = set(filter_nodes(text)) - ports - {"vdd"}
        nodes |= {f"{words[0]}.{node}" for node in inner}
    return nodes


def _is_cell(word):
    return word in BLOCKS


def bracket_of(errors, votes):
    """Decision bracket over the points where the detector came to a decision."""
    decided = [(error, vote) for error, vote in zip(errors, votes) if vote is not None]
    return injection.decision_bracket([error for error, _ in decided], [vote for _, vote in decided])


class Sweep:
    def __init__(self, open_loop, band, vctrl, state):
        self.open_loop = open_loop
        self.bench = open_loop.bench
        self.vdd = open_loop.vdd
        self.body = open_loop.sweep_body(band, vctrl)
        self.state = state
        self.probes = ["v(a)", "v(b)", "v(xpulse.raw)", "v(sample)", "v(late)"]
        self.runs = 0

    def run(self, name, cases, stop):
        """Each case is (source edge, fine code, injection on); None as edge sends no pulse."""
        variants = []
        for edge, fine, on in cases:
            alters = [f"@vrefsrc[pwl] = [ {source_points(self.vdd, [] if edge is None else [edge])} ]",
                      f"venable dc={0 if on else self.vdd}"]
            alters += [f"vtie_fine{bit} dc={self.vdd * ((fine >> bit) & 1)}" for bit in range(FINE_BITS)]
            variants.append(alters)
        self.runs += len(variants)
        return self.bench.run(name, self.body, self.probes, stop, step=STEP, ics=self.state,
                              variants=variants)


def decision(data, vdd):
    """The detector's vote on its one sample (see lowland.injection.vote)."""
    try:
        return injection.vote(data["time"], data["v(sample)"], data["v(late)"], vdd)
    except ValueError as error:
        raise RuntimeError(str(error)) from None


def measure_injection(workdir, header, cells, vdd, temp, divide, mid_freqs):
    bench = Bench(workdir, header, "\n".join(cells[name] for name in BLOCKS), vdd, temp)
    open_loop = OpenLoop(bench, divide, mid_freqs)

    # ring at N times the reference in its band
    target = divide / REF_PERIOD
    band = open_loop.pick_band(target)
    vctrl, kvco = open_loop.predict_vctrl(band, target)
    values, last, period = open_loop.settled_state(band, vctrl, cells)
    sweep = Sweep(open_loop, band, vctrl, open_loop.rest_state(band, vctrl, cells, values))

    # blanked pulses at both ends of the fine range
    first = sweep.run("line", [(FIRST_EDGE, fine, False) for fine in FINE_CODES], stop=FIRST_EDGE + 3e-9)
    delays, widths = [], []
    for data in first:
        centre, width = injection.pulse_centre(data["time"], data["v(xpulse.raw)"], vdd)
        delays.append(centre - FIRST_EDGE)
        widths.append(width)
    fine_step = injection.fine_step(delays, FINE_CODES)
    delay = delays[0]

    # aim at the first crossing, predicted from the pre-roll, that leaves room for the earliest pulse
    earliest = FIRST_EDGE + delay + min(SWEEP) + 0.2e-9
    target = last + period * np.ceil((earliest - last) / period)
    stop = target + SETTLED * period + 0.25e-9

    # the quiet run gives the reference crossings
    [data] = sweep.run("quiet", [(None, 0, False)], stop)
    quiet = injection.falling_crossings(data["time"], data["v(a)"], data["v(b)"])
    index = int(np.argmin(np.abs(quiet - target)))
    if abs(quiet[index] - target) > 0.1 * period or index + SETTLED >= len(quiet):
        raise RuntimeError("the ring in the sweep deck does not follow its pre-roll")
    target = quiet[index]

    def edge(error):
        return target + error - delay

    def run_points(name, points):
        cases = [(edge(error), 0, on) for error, on in points]
        results = []
        for (error, on), data in zip(points, sweep.run(name, cases, stop)):
            time = data["time"]
            centre, _ = injection.pulse_centre(time, data["v(xpulse.raw)"], vdd)
            actual, nearest = injection.timing_error(centre, quiet)
            if nearest != index:
                raise RuntimeError(f"the pulse aimed {error * 1e12:.0f} ps from crossing {index} fell nearer {nearest}")
            falls = injection.falling_crossings(time, data["v(a)"], data["v(b)"])
            results.append((actual, falls, decision(data, vdd)))
        return results

    # coarse sweep, injection on, and blanked at fewer points
    points = [(error, True) for error in SWEEP] + [(error, False) for error in BLANKED]
    results = run_points("sweep", points)
    on = [result for (_, flag), result in zip(points, results) if flag]
    blanked = [result for (_, flag), result in zip(points, results) if not flag]

    # bisection of both detector nulls, injected and blanked, side by side
    brackets = [list(bracket_of([result[0] for result in on], [result[2] for result in on])),
                list(bracket_of([result[0] for result in blanked], [result[2] for result in blanked]))]
    for step in range(BISECTIONS):
        trials = [0.5 * (low + high) for low, high in brackets]
        results = run_points(f"bisect{step}", [(trials[0], True), (trials[1], False)])
        for bracket, (actual, _, vote) in zip(brackets, results):
            bracket[:] = injection.narrow_bracket(bracket, actual, vote)
        # a trial that left its bracket unchanged is run again at the same aim, and gives the same point
        for points_so_far, result in ((on, results[0]), (blanked, results[1])):
            if all(result[0] != earlier[0] for earlier in points_so_far):
                points_so_far.append(result)
    detector_null = 0.5 * sum(brackets[0])
    detector_blanked = 0.5 * sum(brackets[1])

    # the blanked pulse's own effect on the ring, the detector's kickback and its heavier load while
    # sample is high, is interpolated between the blanked points and taken off the injected ones
    first_after = index + SETTLED
    blanked.sort(key=lambda result: result[0])
    blank_errors = [actual for actual, _, _ in blanked]
    blank_shifts = [injection.phase_shift(quiet, falls, first_after, AVERAGED) for _, falls, _ in blanked]
    kick, slope = injection.drift(quiet, blanked[len(blanked) // 2][1], target, DRIFT_CROSSINGS)
    errors = [actual for actual, _, _ in on]
    shifts = [injection.phase_shift(quiet, falls, first_after, AVERAGED) - np.interp(actual, blank_errors, blank_shifts)
              for actual, falls, _ in on]

    inject_null = injection.rising_zero_near(errors, shifts, detector_null)
    figures = {
        "band": band,
        "vctrl_v": vctrl,
        "kvco_mhz_v": kvco / 1e6,
        "width_ps": widths[0] * 1e12,
        "inject_null_ps": inject_null * 1e12,
        "detector_null_ps": detector_null * 1e12,
        "detector_blanked_null_ps": detector_blanked * 1e12,
        "null_gap_ps": (detector_null - inject_null) * 1e12,
        "blanked_gap_ps": (detector_blanked - inject_null) * 1e12,
        "fine_step_ps": fine_step * 1e12,
        "delta": injection.secant_gain(errors, shifts, inject_null, GAIN_SPAN),
        "detector_kick_ps": kick * 1e12,
        "detector_drift_ps_ns": slope * 1e3,
        "runs": sweep.runs,
    }
    figures["null_gap_steps"] = injection.gap_in_steps(figures["null_gap_ps"], figures["fine_step_ps"])
    # the shares at fixed offsets are printed where the sweep reaches them; a late null in the slow
    # bands at ss leaves the widest out
    for name, offset in OFFSETS.items():
        if min(errors) <= inject_null + offset <= max(errors):
            figures[f"delta_{name}"] = injection.share_removed(errors, shifts, inject_null, offset)
    figures["sweep"] = sorted(zip(errors, shifts))
    return figures


def measure(workdir, header, cells, vdd, temp, divide=DIVIDE, mid_freqs=None):
    """The nulls, the fine step and delta at one corner in the band where N = divide locks,
    as a dict of the printed figures.

    cells maps each block's name to its subcircuit (split_subckts of the netlist). The entry
    sweep holds (timing error, correction) pairs in seconds, from which delta at any error
    within the sweep follows as correction over the error from inject_null_ps.
    """
    missing = [name for name in BLOCKS if name not in cells]
    if missing:
        raise RuntimeError(f"cells missing from the netlist: {missing}")
    return measure_injection(Path(workdir), header, cells, vdd, temp, divide,
                             {} if mid_freqs is None else mid_freqs)


def band_figures(by_divide):
    """The printed figures: N = 16's band unsuffixed, every band with its N as suffix, and
    null_gap_steps the worst of the bands."""
    figures = dict(by_divide[DIVIDE])
    for divide, band in sorted(by_divide.items()):
        for name in BAND_FIGURES:
            figures[f"{name}_n{divide}"] = band[name]
    figures["null_gap_steps"] = max(band["null_gap_steps"] for band in by_divide.values())
    return figures
