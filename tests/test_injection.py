from pathlib import Path

import numpy as np
import pytest

from lowland.injection import (decision_bracket, decision_null, drift, falling_crossings, fine_step, gain,
                               narrow_bracket, rising_zero_near, secant_gain,
                               gap_in_steps, phase_shift, pulse_centre, rising_zero, share_removed,
                               timing_error, vote)
from lowland.measure import read_wrdata

PS = 1e-12
NS = 1e-9
CASES = Path(__file__).parent / "cases"


def ring(period=1 * NS, lag=0.0, stop=6 * NS, step=1 * PS):
    # a falls through b at (k + 0.25) periods plus lag
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * (time - lag) / period
    return time, 0.9 + 0.8 * np.cos(phase), 0.9 - 0.8 * np.cos(phase)


def trapezoid(time, start, width, edge, vdd):
    up = np.clip((time - start) / edge + 0.5, 0, 1)
    down = np.clip((time - start - width) / edge + 0.5, 0, 1)
    return vdd * (up - down)


# crossings and pulses

def test_falling_crossings_of_a_known_ring():
    time, a, b = ring(lag=30 * PS)
    assert falling_crossings(time, a, b) == pytest.approx((np.arange(6) + 0.25) * NS + 30 * PS, abs=0.01 * PS)


def test_falling_crossings_with_swapped_nodes_are_the_other_crossing():
    time, a, b = ring()
    assert falling_crossings(time, b, a) == pytest.approx((np.arange(6) + 0.75) * NS, abs=0.01 * PS)


def test_pulse_centre_and_width():
    time = np.arange(0, 3 * NS, 2 * PS)
    centre, width = pulse_centre(time, trapezoid(time, 1 * NS, 240 * PS, 40 * PS, 1.8), 1.8)
    assert centre == pytest.approx(1.12 * NS, abs=0.01 * PS)
    assert width == pytest.approx(240 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("starts", [[], [0.5 * NS, 1.5 * NS]])
def test_pulse_centre_needs_exactly_one_pulse(starts):
    time = np.arange(0, 3 * NS, 2 * PS)
    pulse = sum((trapezoid(time, start, 200 * PS, 40 * PS, 1.8) for start in starts), np.zeros_like(time))
    with pytest.raises(ValueError):
        pulse_centre(time, pulse, 1.8)


def test_pulse_read_from_a_wrdata_case():
    data = read_wrdata(CASES / "inject_pulse.txt")
    centre, width = pulse_centre(data["time"], data["v(xpulse.raw)"], 1.8)
    assert centre == pytest.approx(1.25 * NS, abs=0.01 * PS)
    assert width == pytest.approx(300 * PS, abs=0.01 * PS)
    assert falling_crossings(data["time"], data["v(a)"], data["v(b)"]) == pytest.approx([1.2 * NS], abs=0.01 * PS)


def test_timing_error_sign():
    crossings = np.array([1.25, 2.25, 3.25]) * NS
    assert timing_error(2.28 * NS, crossings) == (pytest.approx(30 * PS), 1)
    assert timing_error(2.22 * NS, crossings) == (pytest.approx(-30 * PS), 1)


# phase shift

def test_phase_shift_of_a_delayed_ring():
    time, a, b = ring()
    quiet = falling_crossings(time, a, b)
    later = falling_crossings(*ring(lag=7 * PS))
    assert phase_shift(quiet, later, 2, 2) == pytest.approx(7 * PS, abs=0.01 * PS)
    assert phase_shift(later, quiet, 2, 2) == pytest.approx(-7 * PS, abs=0.01 * PS)


def test_phase_shift_refuses_unpaired_records():
    quiet = np.arange(6) * NS
    with pytest.raises(ValueError):
        phase_shift(quiet, quiet + 0.6 * NS, 1, 2)
    with pytest.raises(ValueError):
        phase_shift(quiet, quiet, 5, 2)


def test_drift_separates_step_and_slope():
    quiet = 2 * NS + np.arange(5) * NS
    shifted = quiet + 2 * PS + 5e-3 * (quiet - 2 * NS)
    step, slope = drift(quiet, shifted, 2 * NS, 4)
    assert step == pytest.approx(2 * PS, abs=1e-3 * PS)
    assert slope == pytest.approx(5e-3)


# nulls

def test_rising_zero_of_a_line_in_both_orders():
    errors = np.array([-50, -25, 0, 25, 50]) * PS
    shifts = 0.5 * (errors - 12 * PS)
    assert rising_zero(errors, shifts) == pytest.approx(12 * PS)
    assert rising_zero(errors[::-1], shifts[::-1]) == pytest.approx(12 * PS)


@pytest.mark.parametrize("errors, shifts", [
    ([-50, 0, 50], [25, 6, -19]),           # falling: the unstable crossing
    ([-50, 0, 50], [-30, -10, -2]),          # no crossing
    ([-50, 0, 50, 100], [-10, 5, -3, 4]),    # two crossings
    ([-50, 0, 50], [-10, float("nan"), 3]),
    ([-50, 0, 50], [-10, 3]),
    ([0, 0, 50], [-10, 3, 5]),
])
def test_rising_zero_fails_on_bad_sweeps(errors, shifts):
    with pytest.raises(ValueError):
        rising_zero(np.array(errors, dtype=float) * PS, np.array(shifts, dtype=float) * PS)


def test_decision_null_in_both_orders():
    errors = np.array([-25, 0, 25, 50]) * PS
    votes = [1, 1, 0, 0]
    assert decision_bracket(errors, votes) == (pytest.approx(0), pytest.approx(25 * PS))
    assert decision_null(errors[::-1], votes[::-1]) == pytest.approx(12.5 * PS)


@pytest.mark.parametrize("votes", [[0, 0, 1, 1], [1, 1, 1, 1], [1, 0, 1, 0], [1, 0.5, 0, 0]])
def test_decision_bracket_fails_on_wrong_or_garbled_votes(votes):
    with pytest.raises(ValueError):
        decision_bracket(np.array([-25, 0, 25, 50]) * PS, votes)


# gain

def test_gain_is_the_slope_near_the_null():
    errors = np.array([-75, -50, -25, 0, 25, 50, 75]) * PS
    shifts = np.where(np.abs(errors - 10 * PS) < 40 * PS, 0.56 * (errors - 10 * PS), 0.2 * (errors - 10 * PS))
    assert gain(errors, shifts, 10 * PS, 25 * PS) == pytest.approx(0.56)
    with pytest.raises(ValueError):
        gain(errors, shifts, 10 * PS, 5 * PS)


def test_share_removed_on_each_side():
    errors = np.array([-75, -50, -25, 0, 25, 50, 75]) * PS
    offsets = errors - 10 * PS
    shifts = np.where(offsets < 0, 0.6 * offsets, 0.4 * offsets)
    assert share_removed(errors, shifts, 10 * PS, -20 * PS) == pytest.approx(0.6)
    assert share_removed(errors, shifts, 10 * PS, 20 * PS) == pytest.approx(0.4)
    assert share_removed(errors[::-1], shifts[::-1], 10 * PS, 50 * PS) == pytest.approx(0.4)


@pytest.mark.parametrize("offset", [0.0, 80 * PS, -90 * PS])
def test_share_removed_fails_outside_the_sweep(offset):
    errors = np.array([-75, 0, 75]) * PS
    with pytest.raises(ValueError):
        share_removed(errors, 0.5 * errors, 0.0, offset)


# fine step and gap

def test_fine_step_in_both_orders():
    assert fine_step([1.60 * NS, 1.60 * NS + 208.8 * PS], [0, 32]) == pytest.approx(6.525 * PS)
    assert fine_step([1.60 * NS + 208.8 * PS, 1.60 * NS], [32, 0]) == pytest.approx(6.525 * PS)


@pytest.mark.parametrize("delays, codes", [([1.8 * NS, 1.6 * NS], [0, 32]), ([1.6 * NS], [0]),
                                           ([1.6 * NS, float("nan")], [0, 32])])
def test_fine_step_fails_on_bad_delays(delays, codes):
    with pytest.raises(ValueError):
        fine_step(delays, codes)


def test_gap_in_steps():
    assert gap_in_steps(-11.4 * PS, 6.5 * PS) == pytest.approx(1.7538, abs=1e-4)
    assert gap_in_steps(11.4 * PS, 6.5 * PS) == pytest.approx(1.7538, abs=1e-4)
    with pytest.raises(ValueError):
        gap_in_steps(3 * PS, 0.0)


# the detector's vote

def vote_record(level_after, sample_at=2 * NS, latch_at=2.15 * NS, stop=5 * NS, vdd=1.8):
    time = np.arange(0, stop, 5 * PS)
    sample = trapezoid(time, sample_at, 0.5 * NS, 40 * PS, vdd)
    late = np.where(time < latch_at, 0.0, level_after)
    return time, sample, late


@pytest.mark.parametrize("level, expected", [(1.8, 1), (0.0, 0), (0.9, None)])
def test_vote_reads_late_after_the_sample_edge(level, expected):
    assert vote(*vote_record(level), 1.8) == expected


def test_vote_waits_for_the_latch():
    # late rises 1.5 ns after the sample edge: too late for a 1.2 ns wait, in time for a 2 ns one
    record = vote_record(1.8, latch_at=3.5 * NS)
    assert vote(*record, 1.8) == 0
    assert vote(*record, 1.8, wait=2 * NS) == 1


@pytest.mark.parametrize("record", [
    vote_record(1.8, stop=2.8 * NS),
    (np.arange(0, 5 * NS, 5 * PS), np.zeros(1000), np.zeros(1000)),
])
def test_vote_fails_without_a_whole_decision(record):
    with pytest.raises(ValueError):
        vote(*record, 1.8)


def test_secant_gain_is_symmetric_about_the_null():
    errors = np.array([-75, -50, -25, 0, 25, 50, 75, 100]) * PS
    # steeper before the null than after it
    shifts = np.where(errors < 10 * PS, 0.7 * (errors - 10 * PS), 0.4 * (errors - 10 * PS))
    assert secant_gain(errors, shifts, 10 * PS, 25 * PS) == pytest.approx(0.55)
    assert secant_gain(errors, shifts, 10.5 * PS, 25 * PS) == pytest.approx(0.55, abs=0.01)
    assert secant_gain(errors[::-1], shifts[::-1], 10 * PS, 25 * PS) == pytest.approx(0.55)


@pytest.mark.parametrize("null, span", [(60 * PS, 25 * PS), (-60 * PS, 25 * PS), (0.0, 0.0)])
def test_secant_gain_refuses_a_span_outside_the_sweep(null, span):
    errors = np.array([-75, -25, 25, 75]) * PS
    with pytest.raises(ValueError):
        secant_gain(errors, 0.5 * errors, null, span)


def test_narrow_bracket_moves_the_side_of_the_vote():
    assert narrow_bracket((-10 * PS, 20 * PS), 5 * PS, 1) == (5 * PS, 20 * PS)
    assert narrow_bracket((-10 * PS, 20 * PS), 5 * PS, 0) == (-10 * PS, 5 * PS)
    assert narrow_bracket((-10 * PS, 20 * PS), 5 * PS, None) == (5 * PS, 5 * PS)


@pytest.mark.parametrize("error, decision", [(25 * PS, 1), (25 * PS, 0), (-15 * PS, 1), (-15 * PS, 0), (20 * PS, 1)])
def test_narrow_bracket_never_widens(error, decision):
    assert narrow_bracket((-10 * PS, 20 * PS), error, decision) == (-10 * PS, 20 * PS)


def test_narrow_bracket_refuses_a_garbled_decision():
    with pytest.raises(ValueError):
        narrow_bracket((-10 * PS, 20 * PS), 5 * PS, 2)


def test_rising_zero_near_takes_the_null_by_the_detector():
    errors = np.array([-75, -50, -25, 0, 25, 50, 75, 100]) * PS
    # rises through zero at 10 ps, falls again at 85 ps and rises again past 100 ps is not in the sweep
    values = np.array([-40, -30, -17.5, -5, 7.5, 10, 5, -7.5]) * PS
    assert rising_zero_near(errors, values, 14 * PS) == pytest.approx(10 * PS)
    bump = np.array([-40, 5, -5, -5, 7.5, 10, 5, -7.5]) * PS
    assert rising_zero_near(errors, bump, 14 * PS) == pytest.approx(10 * PS)
    assert rising_zero_near(errors, bump, -60 * PS) == pytest.approx(errors[0] + 25 * PS * 40 / 45)


def test_rising_zero_near_refuses_a_sweep_that_never_rises():
    errors = np.array([-25, 0, 25]) * PS
    with pytest.raises(ValueError):
        rising_zero_near(errors, np.array([5, 2, -1]) * PS, 0.0)
    with pytest.raises(ValueError):
        rising_zero_near(errors[:2], np.array([5, 2, -1]) * PS, 0.0)
