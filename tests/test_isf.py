import numpy as np
import pytest

from lowland import isf

PERIOD = 1e-9


def edges_with(kicks, shifts, count=80):
    """Edges of a ring of known period that each kick delays by its shift from then on."""
    times = np.arange(count) * PERIOD
    for (time, _), shift in zip(kicks, shifts):
        times[times > time] += shift
    return times


def test_shifts_read_delays_and_advances():
    kicks = [(10.3e-9, "tap"), (20.75e-9, "a"), (30.5e-9, "b")]
    found, phases = isf.shifts(edges_with(kicks, [2e-12, -3e-12, 0.5e-12]), kicks)
    assert found == pytest.approx([2e-12, -3e-12, 0.5e-12], abs=1e-16)
    # each phase counts from the last edge before the kick, which the earlier kicks moved
    assert phases == pytest.approx([0.3, 0.748, 0.501], abs=1e-6)


def test_shifts_need_edges_around_each_kick():
    kicks = [(1.5e-9, "tap")]
    with pytest.raises(ValueError):
        isf.shifts(edges_with(kicks, [1e-12]), kicks)
    late = [(78.5e-9, "tap")]
    with pytest.raises(ValueError):
        isf.shifts(edges_with(late, [1e-12]), late)


def test_schedule_spreads_every_node_over_the_cycle():
    kicks = isf.schedule(PERIOD, phases=4, spacing=4, settle=10e-9)
    assert len(kicks) == 12
    assert [node for _, node in kicks[:3]] == list(isf.NODES)
    fractions = sorted(((time - 10e-9) / PERIOD) % 1 for time, _ in kicks)
    assert np.diff(fractions) == pytest.approx(np.full(11, 1 / 12))
    assert min(np.diff([time for time, _ in kicks])) > 3 * PERIOD


def test_kick_sources_carry_the_charge():
    text = isf.kick_sources([(5e-9, "a")], charge=2e-15, width=10e-12)
    words = text.split("pwl(")[1].rstrip(")").split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    assert text.startswith("ikick_a 0 a ")
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(2e-15)


def test_periodic_interpolation_wraps():
    phases = [0.9, 0.1, 0.5]
    values = [3.0, 1.0, -1.0]
    assert isf.periodic_interpolate(phases, values, 0.3) == pytest.approx(0.0)
    # across the wrap from 0.9 to 1.1, half way is 1.0
    assert isf.periodic_interpolate(phases, values, 0.0) == pytest.approx(2.0)
    assert isf.periodic_interpolate(phases, values, 1.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        isf.periodic_interpolate([0.25, 1.25], [1.0, 2.0], 0.5)
