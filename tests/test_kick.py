import numpy as np
import pytest

from lowland.kick import BLOCKS, lags, measure, period_change, phase_lost, worst

PS = 1e-12
NS = 1e-9


def runs(kicks, period=1 * NS, cycles=16, start=3, count=None, spread=(1.0,)):
    """Crossings of a held ring and of one whose first cycles after each sample
    are longer by kick times the shares in spread, with samples 70 ps before a crossing."""
    count = count or start + cycles * len(kicks) + 2
    held = (np.arange(count) + 0.25) * period
    lengthening = np.zeros(count)
    samples = []
    for number, size in enumerate(kicks):
        crossing = start + cycles * number
        samples.append(held[crossing] - 70 * PS)
        for offset, share in enumerate(spread):
            lengthening[crossing + offset] += size * share
    return held, held + np.cumsum(lengthening), np.array(samples)


# phase lost

def test_a_known_kick_each_period():
    held, sampled, samples = runs([6 * PS, 6 * PS, 6 * PS], spread=(0.75, 0.25))
    assert phase_lost(held, sampled, samples, 16) == pytest.approx([6 * PS] * 3, abs=1e-3 * PS)


def test_a_ring_sped_up_by_the_sample_loses_negative_phase():
    held, sampled, samples = runs([-4 * PS, -4 * PS])
    assert phase_lost(held, sampled, samples, 16) == pytest.approx([-4 * PS] * 2, abs=1e-3 * PS)


def test_a_kick_on_the_first_and_second_cycle_counts_whole():
    held, sampled, samples = runs([21 * PS], spread=(0.5, 0.5))
    assert phase_lost(held, sampled, samples, 16) == pytest.approx([21 * PS], abs=1e-3 * PS)


def test_unequal_kicks_in_both_orders():
    for kicks in ([2 * PS, 9 * PS], [9 * PS, 2 * PS]):
        held, sampled, samples = runs(kicks)
        assert phase_lost(held, sampled, samples, 16) == pytest.approx(kicks, abs=1e-3 * PS)


def test_no_sample_effect_loses_nothing():
    held, _, samples = runs([0.0, 0.0])
    assert phase_lost(held, held.copy(), samples, 16) == pytest.approx([0, 0], abs=1e-6 * PS)


def test_a_record_too_short_after_the_last_sample_fails():
    held, sampled, samples = runs([6 * PS, 6 * PS], count=3 + 16 + 10)
    with pytest.raises(ValueError, match="ends less than"):
        phase_lost(held, sampled, samples, 16)


def test_samples_closer_than_a_period_fail():
    held, sampled, samples = runs([6 * PS, 6 * PS], cycles=8)
    with pytest.raises(ValueError, match="inside the period"):
        phase_lost(held, sampled, samples, 16)


def test_a_sample_before_every_crossing_fails():
    held, sampled, _ = runs([6 * PS])
    with pytest.raises(ValueError, match="no crossing before"):
        phase_lost(held, sampled, [0.1 * NS], 16)


# pairing and garbled input

def test_a_record_one_cycle_off_does_not_pair():
    held, sampled, samples = runs([6 * PS])
    with pytest.raises(ValueError, match="do not pair"):
        lags(held, sampled[1:])


def test_garbled_crossings_fail():
    held, sampled, samples = runs([6 * PS])
    broken = sampled.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        phase_lost(held, broken, samples, 16)
    with pytest.raises(ValueError, match="do not increase"):
        phase_lost(held, sampled[::-1], samples, 16)
    with pytest.raises(ValueError):
        phase_lost(held, [], samples, 16)
    with pytest.raises(ValueError):
        phase_lost(held, sampled, [], 16)


# per-cycle periods

def test_period_change_shows_the_cycles_that_carry_the_kick():
    held, sampled, samples = runs([8 * PS], spread=(0.75, 0.25))
    change = period_change(held, sampled, samples[0], 4)
    # cycle 0 holds the sample and ends on the first crossing after it
    assert change == pytest.approx([6 * PS, 2 * PS, 0, 0], abs=1e-3 * PS)


def test_period_change_past_the_record_fails():
    held, sampled, samples = runs([8 * PS])
    with pytest.raises(ValueError):
        period_change(held, sampled, samples[0], 40)


# worst

def test_worst_keeps_the_sign_in_both_orders():
    assert worst([1 * PS, -5 * PS, 3 * PS]) == pytest.approx(-5 * PS)
    assert worst([3 * PS, -5 * PS, 1 * PS]) == pytest.approx(-5 * PS)
    assert worst([2 * PS, 7 * PS]) == pytest.approx(7 * PS)
    assert worst([7 * PS, 2 * PS]) == pytest.approx(7 * PS)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, np.inf])


# the bench itself

def test_the_bench_refuses_a_netlist_without_the_detector(tmp_path):
    cells = {name: f".subckt {name}\n.ends" for name in BLOCKS if name != "bbpd"}
    with pytest.raises(RuntimeError, match="bbpd"):
        measure(tmp_path, "", cells, 1.8, 27.0)
