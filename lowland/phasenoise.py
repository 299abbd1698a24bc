"""Phase-noise transfers of the injection-locked loop and the jitter they integrate to.

The realignment and upconversion transfers follow Kumar and Singh, "A
Low-Phase-Noise Self-Aligned Sub-Harmonically Injection-Locked PLL Using
Aperture Phase Detector-Based DLL Windowing Technique" (IEEE Access),
section III, equations 21 and 22. Phase noise L(f) is single-sided in
dBc/Hz (L = S_phi / 2), frequencies are in Hz and jitter is in seconds.
"""

import math

import numpy as np

POINTS_PER_DECADE = 200


def upconversion(frequency, delta, period):
    """H_up(j 2 pi f) / N, from reference timing to output timing."""
    check_injection(delta, period)
    f = np.asarray(frequency, dtype=float)
    if delta == 0:
        return np.zeros(f.shape, dtype=complex)
    s = 2j * np.pi * f
    # np.sinc(x) is sin(pi x) / (pi x), so f T gives sin(w T / 2) / (w T / 2)
    return delta * np.exp(-s * period / 2) * np.sinc(f * period) / (1 + (delta - 1) * np.exp(-s * period))


def realignment(frequency, delta, period):
    """H_rl(j 2 pi f) of an injection that removes a fraction delta of the phase error every period."""
    return 1 - upconversion(frequency, delta, period)


def check_injection(delta, period):
    if not 0 <= delta <= 1:
        raise ValueError(f"the realignment fraction {delta} lies outside 0 to 1")
    if not period > 0 or not math.isfinite(period):
        raise ValueError(f"the injection period {period} s is not positive")


def transfers(open_gain, realign, upconverted):
    """Transfers of each noise group to the output's timing, with G already divided by N."""
    gain, realign, upconverted = (np.asarray(values, dtype=complex) for values in (open_gain, realign, upconverted))
    if not gain.shape == realign.shape == upconverted.shape:
        raise ValueError(f"transfer arrays of shapes {gain.shape}, {realign.shape} and {upconverted.shape} differ")
    loop = gain * realign
    closed = 1 + loop
    return {"ring": realign / closed,
            "loop": loop / closed,
            "reference": (loop + upconverted) / closed,
            "injection": upconverted / closed}


def coherent(amplitudes):
    """Power density of correlated sources, |sum of amplitudes|^2."""
    return np.abs(sum(stacked(amplitudes, complex))) ** 2


def independent(densities):
    """Power density of uncorrelated sources, the sum of their densities."""
    values = stacked(densities, float)
    if np.any(values < 0):
        raise ValueError("a power density is negative")
    return values.sum(axis=0)


def stacked(arrays, kind):
    arrays = [np.asarray(values, dtype=kind) for values in arrays]
    if not arrays:
        raise ValueError("no sources to add")
    if len({values.shape for values in arrays}) > 1:
        raise ValueError(f"sources of shapes {sorted({values.shape for values in arrays})} differ")
    values = np.array(arrays)
    if not np.all(np.isfinite(values)):
        raise ValueError("a source is not finite")
    return values


def dbc(density):
    """10 log10 of a linear L in 1/Hz."""
    values = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("phase noise in dBc needs a positive, finite density")
    return 10 * np.log10(values)


def linear(level):
    """Linear L in 1/Hz from dBc/Hz."""
    values = np.asarray(level, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a phase-noise level is not finite")
    return 10 ** (values / 10)


def integrated_jitter(frequency, phase_noise_dbc, carrier, low, high):
    """rms jitter in seconds of L(f) from low to high.

    L is interpolated linearly in dBc against log f, which is a straight
    power law between the given points.
    """
    frequency = np.asarray(frequency, dtype=float)
    level = np.asarray(phase_noise_dbc, dtype=float)
    if frequency.ndim != 1 or frequency.shape != level.shape or len(frequency) < 2:
        raise ValueError("frequency and phase noise must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(level)):
        raise ValueError("the phase-noise record holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the offset frequencies must be positive and strictly increasing")
    if not carrier > 0 or not math.isfinite(carrier):
        raise ValueError(f"the carrier {carrier} Hz is not positive")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"the band {low:g} to {high:g} Hz does not lie inside the record, "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")

    decades = math.log10(high / low)
    points = max(2, math.ceil(POINTS_PER_DECADE * decades) + 1)
    fine = np.logspace(math.log10(low), math.log10(high), points)
    density = linear(np.interp(np.log10(fine), np.log10(frequency), level))
    power = np.trapezoid(density, fine)
    return math.sqrt(2 * power) / (2 * math.pi * carrier)


def shares(jitters):
    """Each source's share of the total squared jitter, in percent."""
    values = {name: float(value) for name, value in jitters.items()}
    if not all(math.isfinite(value) and value >= 0 for value in values.values()):
        raise ValueError("a jitter is negative or not finite")
    squares = {name: value ** 2 for name, value in values.items()}
    total = sum(squares.values())
    if not total > 0:
        raise ValueError("the jitters add up to nothing")
    return {name: 100 * value / total for name, value in squares.items()}
