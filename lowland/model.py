"""Phase margin and bandwidth of the frequency loop from the fitted block parameters, and the
model's phase-step run in Icarus.

The open-loop gain, injection disabled, is

    G(s) = Icp * Z(s) * Kvco / (N s) * exp(-s Tref / 2) / (1 + s tau_ring)

with Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)), Cs = C1 C2 / (C1 + C2),
Icp the mean of the up and down currents, cut by the fitted ratio where the
logic sets pump_low (N of 14 or less), Kvco in Hz/V at the band and lock
voltage of each N, exp(-s Tref / 2) the PFD's sampling lag and tau_ring the
settling of the ring's frequency after a vctrl step.
"""

import math
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from lowland import ROOT
from lowland.params import write_params

REF_FREQUENCY = 62.5e6
DIVIDES = tuple(range(12, 19))
BANDS = range(16)
SHAPE_POINTS = ("bottom", "low", "high", "top")
PUMP_LOW_MAX_DIVIDE = 14
REF_PERIOD_PS = 16000.0
SETTLE_CYCLES = 200
MEAN_CYCLES = 20


class Ring:
    """f(band, vctrl) as pll_model.sv computes it."""

    def __init__(self, params):
        self.mid = need(params, "ring_mid_v")
        self.swing = need(params, "ring_shape_swing_v")
        self.bottom = need(params, "ring_bottom_v")
        self.top = need(params, "ring_top_v")
        self.vdd = need(params, "vdd")
        if not 0 < self.bottom < self.mid - self.swing < self.mid < self.mid + self.swing < self.top < self.vdd:
            raise ValueError(f"the ring's fit points {self.bottom:g}, {self.mid - self.swing:g}, {self.mid:g}, "
                             f"{self.mid + self.swing:g} and {self.top:g} V do not rise inside the supply")
        mid = {band: need(params, f"ring_f_b{band:02d}_mid_hz") for band in (0, 1, 2, 4, 8, 15)}
        self.base = 1 / mid[0]
        self.steps = [1 / mid[1 << bit] - self.base for bit in range(4)]
        total = sum(self.steps)
        self.bend = (1 / mid[15] - self.base - total) / total ** 2

        measured = {}
        for band in BANDS:
            names = [f"ring_f_b{band:02d}_{where}_hz" for where in SHAPE_POINTS]
            if not any(name in params for name in names):
                continue
            if f"ring_f_b{band:02d}_mid_hz" not in params:
                raise ValueError(f"band {band} has a shape but no mid point")
            centre = need(params, f"ring_f_b{band:02d}_mid_hz")
            measured[band] = self._fit(band, *(need(params, name) / centre for name in names))
        if 0 not in measured or 15 not in measured:
            raise ValueError("the ring's shape needs bands 0 and 15")
        known = sorted(measured)
        self.coefficients = [np.interp(list(BANDS), known, [measured[b][k] for b in known]) for k in range(4)]

    def _fit(self, band, bottom, low, high, top):
        """Slope and curvature within the swing, and the curvature of each outer piece.

        Each outer piece meets the inner quadratic with its value and slope and
        passes through the end point.
        """
        swing, below, above = self.swing, self.mid - self.swing - self.bottom, self.top - self.mid - self.swing
        slope = (high - low) / (2 * swing)
        curve = (high + low - 2) / (2 * swing ** 2)
        low_slope, high_slope = slope - 2 * curve * swing, slope + 2 * curve * swing
        low_curve = (bottom - low + low_slope * below) / below ** 2
        high_curve = (top - high - high_slope * above) / above ** 2
        ends = (low_slope - 2 * low_curve * below, high_slope + 2 * high_curve * above)
        if not bottom > 0 or min(low_slope, high_slope, *ends) <= 0:
            raise ValueError(f"band {band}'s fitted frequencies do not rise with vctrl from "
                             f"{self.bottom:g} to {self.top:g} V")
        return slope, curve, low_curve, high_curve

    def period(self, band):
        total = sum(step for bit, step in enumerate(self.steps) if (band >> bit) & 1)
        return self.base + total + self.bend * total ** 2

    def inside(self, vctrl):
        return self.bottom <= vctrl <= self.top

    def _shape(self, band, vctrl):
        """Frequency over the band's mid frequency, and its slope in 1/V."""
        slope, curve, low_curve, high_curve = (values[band] for values in self.coefficients)
        x = min(max(vctrl, self.bottom), self.top) - self.mid
        swing = self.swing
        if x < -swing:
            u = x + swing
            low_slope = slope - 2 * curve * swing
            value = 1 - slope * swing + curve * swing ** 2 + low_slope * u + low_curve * u ** 2
            gain = low_slope + 2 * low_curve * u
        elif x > swing:
            u = x - swing
            high_slope = slope + 2 * curve * swing
            value = 1 + slope * swing + curve * swing ** 2 + high_slope * u + high_curve * u ** 2
            gain = high_slope + 2 * high_curve * u
        else:
            value = 1 + slope * x + curve * x ** 2
            gain = slope + 2 * curve * x
        return value, (gain if self.inside(vctrl) else 0.0)

    def frequency(self, band, vctrl):
        return self._shape(band, vctrl)[0] / self.period(band)

    def kvco(self, band, vctrl):
        return self._shape(band, vctrl)[1] / self.period(band)

    def lock_voltage(self, band, target):
        """vctrl at which the band runs at target, or None where the band does not reach it."""
        below, above = self.frequency(band, self.bottom) - target, self.frequency(band, self.top) - target
        if below * above > 0:
            return None
        return brentq(lambda v: self.frequency(band, v) - target, self.bottom, self.top, xtol=1e-7)


def need(params, name):
    if name not in params:
        raise ValueError(f"parameter {name} is missing")
    value = float(params[name])
    if not math.isfinite(value):
        raise ValueError(f"parameter {name} is not finite")
    return value


def lock_point(ring, divide):
    """Band whose lock voltage for N x 62.5 MHz lies nearest the preset, with that voltage and Kvco."""
    target = divide * REF_FREQUENCY
    options = [(band, ring.lock_voltage(band, target)) for band in BANDS]
    options = [(band, vctrl) for band, vctrl in options if vctrl is not None]
    if not options:
        raise ValueError(f"no band reaches {target / 1e6:.1f} MHz inside the vctrl range")
    band, vctrl = min(options, key=lambda option: abs(option[1] - ring.mid))
    return band, vctrl, ring.kvco(band, vctrl)


def pump_current(params, divide):
    """Mean of the up and down currents in the pump setting that the logic picks for this N."""
    icp = 0.5 * (need(params, "icp_up_a") + need(params, "icp_dn_a"))
    ratio = need(params, "icp_low_ratio")
    if not 0 < ratio <= 1:
        raise ValueError(f"icp_low_ratio {ratio} is not a cut of the pump current")
    return icp * ratio if divide <= PUMP_LOW_MAX_DIVIDE else icp


def filter_impedance(params, frequency):
    """Z(j 2 pi f) of the loop filter, R in series with C1, both across C2."""
    r = need(params, "filter_r_ohm")
    c1 = need(params, "filter_c1_f")
    c2 = need(params, "filter_c2_f")
    if min(r, c1, c2) <= 0:
        raise ValueError("loop elements must be positive")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))


def open_loop(params, divide, kvco, frequency):
    """G(j 2 pi f) for an array of frequencies in Hz."""
    impedance = filter_impedance(params, frequency)
    icp = pump_current(params, divide)
    pole = need(params, "ring_pole_s")
    if icp <= 0 or pole < 0 or kvco <= 0 or divide <= 0:
        raise ValueError("loop elements must be positive")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    lag = np.exp(-s / (2 * REF_FREQUENCY))
    return icp * impedance * kvco / (divide * s) * lag / (1 + s * pole)


def open_loop_phase(params, divide, kvco, frequency):
    """Unwrapped phase of G in degrees (two integrators, the zero, the poles and the lag)."""
    r = need(params, "filter_r_ohm")
    c1 = need(params, "filter_c1_f")
    c2 = need(params, "filter_c2_f")
    pole = need(params, "ring_pole_s")
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    series = c1 * c2 / (c1 + c2)
    radians = (-np.pi + np.arctan(w * r * c1) - np.arctan(w * r * series)
               - w / (2 * REF_FREQUENCY) - np.arctan(w * pole))
    return np.degrees(radians)


def margins(params, divide, kvco):
    """Crossover (Hz), phase margin (degrees) and closed-loop -3 dB bandwidth (Hz)."""
    def log_gain(log_f):
        return math.log(abs(open_loop(params, divide, kvco, 10 ** log_f)))

    low, high = 3.0, 10.0
    if log_gain(low) < 0 or log_gain(high) > 0:
        raise ValueError(f"the open loop does not cross unity between 1 kHz and 10 GHz at N = {divide}")
    crossover = 10 ** brentq(log_gain, low, high, xtol=1e-9)
    margin = 180 + float(open_loop_phase(params, divide, kvco, crossover))

    def closed_excess(log_f):
        gain = open_loop(params, divide, kvco, 10 ** log_f)
        return abs(gain / (1 + gain)) - 1 / math.sqrt(2)

    grid = np.linspace(low, 9.0, 1401)
    values = np.array([closed_excess(x) for x in grid])
    above = np.flatnonzero(values >= 0)
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise ValueError(f"no closed-loop -3 dB point at N = {divide}")
    last = above[-1]
    bandwidth = 10 ** brentq(closed_excess, grid[last], grid[last + 1], xtol=1e-9)
    return crossover, margin, bandwidth


def analyse(params, divides=DIVIDES):
    """Per-N figures and the worst of each over N."""
    ring = Ring(params)
    rows = []
    for divide in divides:
        band, vctrl, kvco = lock_point(ring, divide)
        # the model holds the ring flat beyond its fitted points, so a lock point there has no loop to judge
        if not ring.inside(vctrl) or kvco <= 0:
            raise ValueError(f"N = {divide} has no working loop: band {band} would lock at {vctrl:.3f} V, "
                             f"where the fitted ring (from {ring.bottom:.3f} to {ring.top:.3f} V) gives "
                             f"Kvco {kvco / 1e6:.1f} MHz/V")
        crossover, margin, bandwidth = margins(params, divide, kvco)
        rows.append({"divide": divide, "band": band, "vctrl": vctrl, "kvco": kvco,
                     "icp": pump_current(params, divide),
                     "crossover": crossover, "margin": margin, "bandwidth": bandwidth})
    return rows, worst(rows)


def worst(rows):
    """Least margin, least crossover and largest closed-loop bandwidth, each with its N."""
    if not rows:
        raise ValueError("no N to judge")
    least_margin = min(rows, key=lambda row: row["margin"])
    least_crossover = min(rows, key=lambda row: row["crossover"])
    widest = max(rows, key=lambda row: row["bandwidth"])
    return {"pm_deg": least_margin["margin"], "pm_divide": least_margin["divide"],
            "bw_min_hz": least_crossover["crossover"], "bw_min_divide": least_crossover["divide"],
            "bw_max_hz": widest["bandwidth"], "bw_max_divide": widest["divide"]}


def step_response(params, divide, step_ps, cycles, workdir, band=None):
    """Per-reference-cycle phase error (fb less ref, ps) after the reference is delayed by step_ps.

    The model starts in lock at the band and lock voltage that lock_point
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
    write_params(params_file, params)

    ring = Ring(params)
    target = divide * REF_FREQUENCY
    if band is None:
        band, vctrl, _ = lock_point(ring, divide)
    else:
        vctrl = ring.lock_voltage(band, target)
        if vctrl is None:
            raise ValueError(f"band {band} cannot run at {target / 1e6:.1f} MHz")

    # the first fb edge falls on the first reference edge
    first_ps = REF_PERIOD_PS
    delay = need(params, "divider_delay_s")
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
