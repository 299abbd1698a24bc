import numpy as np

from lowland.injection import increasing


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
