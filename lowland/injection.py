import numpy as np

from lowland.measure import crossings


def falling_crossings(time, a, b):
    """Instants where a falls through b, the ring's stable injection point."""
    time, a, b = _series(time, a, b)
    difference = a - b
    index = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    before, after = difference[index], difference[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def pulse_centre(time, pulse, vdd):
    """Centre of the one pulse in the record, between its half-supply crossings."""
    time, pulse = _series(time, pulse)
    above = pulse > vdd / 2
    rise = np.flatnonzero(~above[:-1] & above[1:])
    fall = np.flatnonzero(above[:-1] & ~above[1:])
    if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
        raise ValueError(f"expected one pulse, found {len(rise)} rising and {len(fall)} falling edges")
    edges = []
    for index in (rise[0], fall[0]):
        before, after = pulse[index] - vdd / 2, pulse[index + 1] - vdd / 2
        edges.append(time[index] + (time[index + 1] - time[index]) * before / (before - after))
    return 0.5 * (edges[0] + edges[1]), edges[1] - edges[0]


def timing_error(centre, crossings):
    """Pulse centre less the nearest crossing, and that crossing's index."""
    crossings = increasing(crossings, 1)
    index = int(np.argmin(np.abs(crossings - centre)))
    return float(centre - crossings[index]), index


def phase_shift(reference, shifted, first, count):
    """Mean lag of shifted against reference over count crossings from index first.

    Both lists must hold the same crossings, so no pair may differ by half a
    period or more.
    """
    reference, shifted = increasing(reference, 2), increasing(shifted, 2)
    if count < 1 or first < 0 or first + count > min(len(reference), len(shifted)):
        raise ValueError(f"crossings {first} to {first + count - 1} are not in both records")
    period = np.median(np.diff(reference))
    lag = shifted[first:first + count] - reference[first:first + count]
    if np.any(np.abs(lag) >= period / 2):
        raise ValueError("a crossing moved by half a period or more, so the records do not pair")
    return float(np.mean(lag))


def drift(reference, shifted, start, count):
    """Step and slope of the lag over count crossings after start, by a line fit.

    The step is the lag extrapolated back to start.
    """
    reference, shifted = increasing(reference, 2), increasing(shifted, 2)
    first = int(np.searchsorted(reference, start))
    if count < 2 or first + count > min(len(reference), len(shifted)):
        raise ValueError(f"fewer than {count} crossings after {start}")
    times = reference[first:first + count]
    lag = shifted[first:first + count] - times
    slope, step = np.polyfit(times - start, lag, 1)
    return float(step), float(slope)


def rising_zero(errors, values):
    """Where values rise through zero, by linear interpolation along errors.

    Exactly one rising sign change is allowed, so a sweep that misses the
    null, or one with a second crossing, fails.
    """
    errors, values = _sweep(errors, values)
    index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    falls = np.flatnonzero((values[:-1] >= 0) & (values[1:] < 0))
    if len(index) != 1 or len(falls):
        raise ValueError(f"expected one rising sign change, found {len(index)} rising and {len(falls)} falling")
    i = index[0]
    return float(errors[i] + (errors[i + 1] - errors[i]) * -values[i] / (values[i + 1] - values[i]))


def vote(time, sample, late, vdd, wait=1.2e-9):
    """The detector's vote on the one sample in the record: 1 when late is high wait after sample rises.

    None means late is still between 20% and 80% of the supply, so the sample fell on the null.
    """
    time, sample, late = _series(time, sample, late)
    rises = crossings(time, sample, vdd / 2, "rise")
    if len(rises) != 1:
        raise ValueError(f"expected one sample edge, found {len(rises)}")
    edge = rises[0]
    if edge + wait > time[-1]:
        raise ValueError(f"the record ends less than {wait} after the sample edge")
    level = np.interp(edge + wait, time, late)
    if 0.2 * vdd < level < 0.8 * vdd:
        return None
    return int(level > vdd / 2)


def rising_zero_near(errors, values, near):
    """The rising zero of values nearest near. A sweep wide enough for the long periods of the
    low bands can also hold a falling zero far from the null, which is left out."""
    errors, values = _sweep(errors, values)
    index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if not len(index):
        raise ValueError("the values never rise through zero")
    zeros = errors[index] + (errors[index + 1] - errors[index]) * -values[index] / (values[index + 1] - values[index])
    return float(zeros[np.argmin(np.abs(zeros - near))])


def decision_bracket(errors, decisions):
    """The pair of neighbouring errors between which the decision turns from 1 to 0.

    A pulse early on the ring gives 1 (a above b when the detector decides).
    """
    errors, decisions = _sweep(errors, decisions)
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    turns = np.flatnonzero(decisions[:-1] != decisions[1:])
    if len(turns) != 1 or decisions[turns[0]] != 1:
        raise ValueError(f"expected one change from 1 to 0, found decisions {decisions.astype(int).tolist()}")
    return float(errors[turns[0]]), float(errors[turns[0] + 1])


def decision_null(errors, decisions):
    low, high = decision_bracket(errors, decisions)
    return 0.5 * (low + high)


def gain(errors, shifts, null, span):
    """Least-squares slope of shift against error within span of the null."""
    errors, shifts = _sweep(errors, shifts)
    inside = np.abs(errors - null) <= span
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points within {span} of the null")
    return float(np.polyfit(errors[inside], shifts[inside], 1)[0])


def secant_gain(errors, shifts, null, span):
    """Slope of shift against error between null - span and null + span, read off the sweep
    by interpolation, so that no point moves in or out of the fit with the null."""
    errors, shifts = _sweep(errors, shifts)
    if not span > 0:
        raise ValueError(f"the span must be positive, not {span}")
    if not (errors[0] <= null - span and null + span <= errors[-1]):
        raise ValueError(f"the sweep does not reach {span} on both sides of the null")
    return float((np.interp(null + span, errors, shifts) - np.interp(null - span, errors, shifts)) / (2 * span))


def narrow_bracket(bracket, error, decision):
    """The bracket (error voted 1, error voted 0) after one more vote, which counts only
    inside it: a trial that lands outside, as a pulse can miss its aim by a few ps, would
    widen it. None, a sample on the null, closes it there."""
    low, high = bracket
    if decision not in (0, 1, None):
        raise ValueError(f"a decision is 0, 1 or None, not {decision!r}")
    if not low < error < high:
        return low, high
    if decision is None:
        return error, error
    return (error, high) if decision else (low, error)


def share_removed(errors, shifts, null, offset):
    """Share of an error of offset from the null that one pulse removes."""
    errors, shifts = _sweep(errors, shifts)
    if offset == 0:
        raise ValueError("the share is taken at a non-zero offset")
    where = null + offset
    if not errors[0] <= where <= errors[-1]:
        raise ValueError(f"offset {offset} from the null lies outside the sweep")
    return float(np.interp(where, errors, shifts) / offset)


def fine_step(delays, codes):
    """Mean delay per fine code between the lowest and highest code."""
    delays = np.asarray(delays, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if delays.shape != codes.shape or len(delays) < 2 or not np.isfinite(delays).all():
        raise ValueError("one finite delay is needed for each of two or more codes")
    low, high = np.argmin(codes), np.argmax(codes)
    step = (delays[high] - delays[low]) / (codes[high] - codes[low])
    if not step > 0:
        raise ValueError(f"the delay does not grow with the fine code ({step})")
    return float(step)


def gap_in_steps(gap, step):
    if not step > 0 or not np.isfinite(gap):
        raise ValueError(f"cannot express a gap of {gap} in steps of {step}")
    return abs(gap) / step


def _sweep(errors, values):
    errors = np.asarray(errors, dtype=float)
    values = np.asarray(values, dtype=float)
    if errors.ndim != 1 or errors.shape != values.shape or len(errors) < 2:
        raise ValueError("a sweep needs two or more points with one value each")
    if not (np.isfinite(errors).all() and np.isfinite(values).all()):
        raise ValueError("a sweep point is not finite")
    order = np.argsort(errors, kind="stable")
    errors, values = errors[order], values[order]
    if np.any(np.diff(errors) <= 0):
        raise ValueError("two sweep points share one error")
    return errors, values


def _series(time, *values):
    time = np.asarray(time, dtype=float)
    values = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or len(time) < 2 or any(value.shape != time.shape for value in values):
        raise ValueError("every waveform needs one value for each of two or more time samples")
    if not all(np.isfinite(array).all() for array in [time, *values]):
        raise ValueError("waveforms must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return (time, *values)


def increasing(times, least, what="crossings"):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < least or not np.isfinite(times).all():
        raise ValueError(f"need a finite list of at least {least} {what}")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{what} do not increase")
    return times
