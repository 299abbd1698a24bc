import re
from pathlib import Path

import numpy as np


def read_table(path):
    """The header's names and the rows, as numbers, of a table that wrdata wrote with wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line of vector names")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: a value is not finite")
    return header, data


def read_wrdata(path):
    header, data = read_table(path)

    # a repeated name means wrdata ran without wr_singlescale
    names = ["time"] + header[1:]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {header}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")

    return dict(zip(names, data.T))


def crossings(time, value, level, edge):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _series(time, value)

    above = value > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    before = value[index] - level
    after = value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def cubic_crossings(time, value, level, edge):
    """Crossings on the cubic through the four samples around each one. A straight line between
    samples 20 ps apart scatters a ring's periods by about 0.15 ps, a quarter of a 0.1% tolerance."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _series(time, value)
    if len(time) < 4:
        raise ValueError("a cubic crossing needs four or more samples")

    above = value > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    start = np.clip(index - 1, 0, len(time) - 4)
    stencil = start[:, None] + np.arange(4)
    offsets = time[stencil] - time[index, None]
    values = value[stencil] - level

    def cubic(at):
        total = np.zeros(len(index))
        for j in range(4):
            weight = np.ones(len(index))
            for m in range(4):
                if m != j:
                    weight *= (at - offsets[:, m]) / (offsets[:, j] - offsets[:, m])
            total += values[:, j] * weight
        return total

    # bisection keeps the root inside its own sample interval, where the cubic changes sign
    low = np.zeros(len(index))
    high = time[index + 1] - time[index]
    for _ in range(60):
        middle = (low + high) / 2
        below = cubic(middle) <= 0 if edge == "rise" else cubic(middle) > 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return time[index] + (low + high) / 2


def settling_cycles(periods, tolerance, tail):
    """Periods ahead of the first one from which every period stays within tolerance (a fraction)
    of the settled period, and that period. The settled period is the mean of the last tail
    periods, which must span less than the tolerance themselves."""
    tail = _whole(tail, "tail", 2)
    periods = np.asarray(periods, dtype=float)
    if not 0 < tolerance < 1:
        raise ValueError(f"the tolerance must be a fraction between 0 and 1, not {tolerance!r}")
    if periods.ndim != 1 or len(periods) < 2 * tail:
        raise ValueError(f"need {2 * tail} or more periods, got {periods.size}")
    if not np.isfinite(periods).all() or np.any(periods <= 0):
        raise ValueError("periods must be finite and positive")

    last = periods[-tail:]
    settled = last.mean()
    span = (last.max() - last.min()) / settled
    if not span < tolerance:
        raise ValueError(f"the last {tail} periods span {span * 100:.4f}% of their mean, not under "
                         f"{tolerance * 100:g}%, so the run ends before it settles")

    outside = np.flatnonzero(np.abs(periods - settled) > tolerance * settled)
    count = int(outside[-1]) + 1 if len(outside) else 0
    return count, float(settled)


def band_settling(edges, change, tolerance, tail):
    """Whole cycles and time from a band change until every later period stays settled, from the
    rising edges of the ring, and the settled period."""
    tail = _whole(tail, "tail", 2)
    edges = _edges(edges)
    after = edges[edges > change]
    if len(after) < 2 * tail + 1:
        raise ValueError(f"{len(after)} edges after the band change, {2 * tail + 1} or more needed")
    count, settled = settling_cycles(np.diff(after), tolerance, tail)
    return count, float(after[count] - change), settled


def lock_error(ref_edges, fb_edges, cycles=16):
    cycles = _whole(cycles, "cycles", 2)
    if cycles % 2:
        raise ValueError("cycles must be even to split into two halves")
    ref, fb = _edges(ref_edges), _edges(fb_edges)
    if len(ref) < cycles or len(fb) < cycles:
        raise ValueError(f"need {cycles} edges of ref and fb, got {len(ref)} and {len(fb)}")

    ref = ref[-cycles:]
    period = (ref[-1] - ref[0]) / (cycles - 1)
    error = _nearest(fb, ref) - ref
    if np.any(np.abs(error) > period / 2):
        raise ValueError("a reference edge has no fb edge within half a period")

    half = cycles // 2
    drift = abs(error[half:].mean() - error[:half].mean())
    return float(np.abs(error).max() * 1e12), float(drift * 1e12)


def error_slope(errors, cycles):
    """Least-squares slope of the last cycles errors, per cycle, in the errors' unit."""
    cycles = _whole(cycles, "cycles", 2)
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < cycles:
        raise ValueError(f"need {cycles} errors, got {errors.size}")
    if not np.isfinite(errors).all():
        raise ValueError("an error is not finite")
    return float(np.polyfit(np.arange(cycles), errors[-cycles:], 1)[0])


def phase_errors(ref_edges, fb_edges):
    ref, fb = _edges(ref_edges), _edges(fb_edges)
    if len(ref) < 2 or len(fb) < 2:
        raise ValueError(f"need two or more edges of ref and fb, got {len(ref)} and {len(fb)}")

    period = (ref[-1] - ref[0]) / (len(ref) - 1)
    error = _nearest(fb, ref) - ref
    if np.any(np.abs(error) > period / 2):
        raise ValueError("a reference edge has no fb edge within half a period")
    return error


def step_response(errors, step_index):
    errors = np.asarray(errors, dtype=float)
    step_index = _whole(step_index, "step_index", 1)
    if errors.ndim != 1 or not np.isfinite(errors).all():
        raise ValueError("phase errors must be a finite list")
    if len(errors) < step_index + 2:
        raise ValueError(f"need two or more errors after edge {step_index}, got {len(errors) - step_index}")
    return errors[step_index:] - errors[:step_index].mean()


def model_error_pct(measured, model, step):
    measured, model = np.asarray(measured, dtype=float), np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.shape != model.shape or len(measured) < 10:
        raise ValueError(f"need ten or more cycles of response from both, got {measured.shape} and {model.shape}")
    if not (np.isfinite(measured).all() and np.isfinite(model).all()):
        raise ValueError("responses must be finite")
    if not step or not np.isfinite(step):
        raise ValueError(f"the step must be finite and not zero, not {step!r}")
    return float(np.abs(measured - model).max() / abs(step) * 100)


def spur_dbc(out_edges, ref_edges, n, cycles=16):
    n = _whole(n, "n", 1)
    cycles = _whole(cycles, "cycles", 1)
    out, ref = _edges(out_edges), _edges(ref_edges)
    if len(ref) < cycles + 1:
        raise ValueError(f"need {cycles + 1} reference edges, got {len(ref)}")

    start, stop = ref[-cycles - 1], ref[-1]
    ref_period = (stop - start) / cycles
    period = ref_period / n
    edges = out[(out >= start) & (out < stop)]
    if len(edges) != n * cycles:
        raise ValueError(f"{len(edges)} output edges in {cycles} reference periods, expected {n * cycles}")

    # take each phase sample at its ideal instant: using the measured edge time
    # biases the sidebands by a factor (1 +/- 1/n), about 0.5 dB at n = 16
    ideal = edges[0] + np.arange(len(edges)) * period
    sample = np.exp(2j * np.pi * (edges - ideal) / period)
    tone = np.exp(2j * np.pi * ideal / ref_period)

    upper = abs(np.sum(sample / tone))
    lower = abs(np.sum(sample * tone))
    return float(20 * np.log10(max(upper, lower) / abs(np.sum(sample))))


def timing_error_ps(time, raw, a, b, start, stop, vdd):
    time, raw, a, b = _series(time, raw, a, b)
    if not start < stop:
        raise ValueError("the window must have start before stop")

    rise = _within(crossings(time, raw, vdd / 2, "rise"), start, stop)
    fall = _within(crossings(time, raw, vdd / 2, "fall"), start, stop)
    if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
        raise ValueError(f"expected one pulse in the window, found {len(rise)} rising and {len(fall)} falling edges")
    centre = (rise[0] + fall[0]) / 2

    cross = np.concatenate([crossings(time, a - b, 0.0, edge) for edge in ("rise", "fall")])
    cross = _within(cross, start, stop)
    if len(cross) == 0:
        raise ValueError("a and b do not cross in the window")
    return float((centre - cross[np.argmin(np.abs(cross - centre))]) * 1e12)


def mean_power_mw(time, current, vdd, start, stop):
    time, current = _series(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start} to {stop} is empty or outside the data")

    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    charge = np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2)
    return float(vdd * charge / (stop - start) * 1e3)


def _series(time, *values):
    time = np.asarray(time, dtype=float)
    values = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("time must be a list of two or more samples")
    if any(value.shape != time.shape for value in values):
        raise ValueError("every waveform must have one value per time sample")
    if not all(np.isfinite(array).all() for array in [time, *values]):
        raise ValueError("waveforms must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return (time, *values)


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.isfinite(edges).all():
        raise ValueError("edge times must be a finite list")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times do not increase")
    return edges


def _nearest(edges, times):
    after = np.clip(np.searchsorted(edges, times), 1, len(edges) - 1)
    before = after - 1
    closer = np.abs(edges[after] - times) < np.abs(edges[before] - times)
    return np.where(closer, edges[after], edges[before])


def _within(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def _whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def printed_list(log, name, required=True):
    for line in log.read_text().splitlines():
        if line.startswith(name + ":"):
            return np.array([float(word) for word in line.split(":", 1)[1].split()])
    if required:
        raise ValueError(f"{log} has no {name} line")
    return None


def resume_time(log):
    """Where the runs take over from the preroll, which is time zero in their tables."""
    match = re.search(r"^runs resume at ([0-9.]+) ns", log.read_text(), re.M)
    if not match:
        raise ValueError(f"{log} does not say where the runs resume")
    return float(match.group(1)) * 1e-9
