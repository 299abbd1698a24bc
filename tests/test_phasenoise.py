import cmath
import math

import numpy as np
import pytest

from lowland.phasenoise import (coherent, dbc, independent, integrated_jitter, linear, realignment, shares,
                                transfers, upconversion)

PS = 1e-12
PERIOD = 16e-9
CARRIER = 1e9


def loop_gain(frequency):
    """A type-II loop crossing near 2 MHz, already divided by N."""
    s = 2j * np.pi * np.asarray(frequency)
    corner = 2 * np.pi * 2e6
    return (corner / s) * (1 + corner / (4 * s))


# integrated jitter

def test_flat_noise_by_hand():
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    jitter = integrated_jitter(frequency, np.full(4, -100.0), CARRIER, 1e3, 1e6)
    assert jitter == pytest.approx(math.sqrt(2 * 1e-10 * 999e3) / (2 * math.pi * CARRIER), rel=1e-9)


def test_first_order_noise_by_hand():
    level, corner = 1e-9, 1e6
    frequency = np.logspace(3, 9, 121)
    noise = dbc(level / (1 + (frequency / corner) ** 2))
    low, high = 1e4, 1e8
    power = level * corner * (math.atan(high / corner) - math.atan(low / corner))
    jitter = integrated_jitter(frequency, noise, CARRIER, low, high)
    assert jitter == pytest.approx(math.sqrt(2 * power) / (2 * math.pi * CARRIER), rel=0.01)


def test_a_slope_between_two_points_is_a_power_law():
    # -20 dB/decade from -80 dBc/Hz at 1 kHz, so L = 1e-8 (1e3 / f)^2
    jitter = integrated_jitter([1e3, 1e6], [-80.0, -140.0], CARRIER, 1e3, 1e6)
    power = 1e-8 * 1e6 * (1 / 1e3 - 1 / 1e6)
    assert jitter == pytest.approx(math.sqrt(2 * power) / (2 * math.pi * CARRIER), rel=1e-3)


@pytest.mark.parametrize("frequency, noise, low, high", [
    ([1e3, 1e4, 1e5], [-90.0, -100.0, -110.0], 5e2, 1e5),
    ([1e3, 1e4, 1e5], [-90.0, -100.0, -110.0], 1e3, 2e5),
    ([1e3, 1e4, 1e4, 1e5], [-90.0, -100.0, -100.0, -110.0], 1e3, 1e5),
    ([1e3, 1e5, 1e4], [-90.0, -110.0, -100.0], 1e3, 1e4),
    ([1e3, 1e4, 1e5], [-90.0, math.nan, -110.0], 1e3, 1e5),
])
def test_a_bad_record_or_band_fails(frequency, noise, low, high):
    with pytest.raises(ValueError):
        integrated_jitter(frequency, noise, CARRIER, low, high)


# realignment and upconversion

def test_no_injection_leaves_the_loop_alone():
    frequency = np.array([0.0, 1e4, 1e6, 1 / PERIOD, 1e9])
    assert np.all(realignment(frequency, 0.0, PERIOD) == 1)
    assert np.all(upconversion(frequency, 0.0, PERIOD) == 0)
    ring = transfers(loop_gain(frequency[1:]), realignment(frequency[1:], 0.0, PERIOD),
                     upconversion(frequency[1:], 0.0, PERIOD))["ring"]
    assert ring == pytest.approx(1 / (1 + loop_gain(frequency[1:])), rel=1e-12)


def test_full_realignment_at_half_the_injection_rate():
    # w T / 2 = pi / 2, so exp(-s T / 2) = -j and the sinc is 2 / pi
    value = realignment([1 / (2 * PERIOD)], 1.0, PERIOD)[0]
    assert value == pytest.approx(1 + 2j / math.pi, abs=1e-12)
    assert abs(value) == pytest.approx(math.sqrt(1 + 4 / math.pi ** 2), rel=1e-12)


def test_full_realignment_at_low_offset():
    frequency = 0.01 / PERIOD
    x = math.pi * frequency * PERIOD
    exact = 1 - cmath.exp(-1j * x) * math.sin(x) / x
    value = realignment([frequency], 1.0, PERIOD)[0]
    assert value == pytest.approx(exact, abs=1e-12)
    assert abs(value) == pytest.approx(x, rel=0.01)


def test_half_realignment_by_hand():
    # exp(-s T) = -1 at f = 1 / 2T, so the denominator is 2 - delta
    value = realignment([1 / (2 * PERIOD)], 0.5, PERIOD)[0]
    assert value == pytest.approx(1 + 1j * 0.5 * (2 / math.pi) / 1.5, abs=1e-12)


def test_injection_tracks_at_dc_and_nulls_at_its_own_rate():
    assert realignment([0.0, 1 / PERIOD], 0.3, PERIOD) == pytest.approx([0, 1], abs=1e-12)
    assert upconversion([0.0, 1 / PERIOD], 0.3, PERIOD) == pytest.approx([1, 0], abs=1e-12)


@pytest.mark.parametrize("delta, period", [(-0.1, PERIOD), (1.1, PERIOD), (0.5, 0.0), (0.5, -PERIOD)])
def test_a_bad_injection_fails(delta, period):
    with pytest.raises(ValueError):
        realignment([1e6], delta, period)


# transfers

def test_ring_and_reference_transfers_add_to_one():
    frequency = np.logspace(3, 9, 61)
    result = transfers(loop_gain(frequency), realignment(frequency, 0.3, PERIOD),
                       upconversion(frequency, 0.3, PERIOD))
    assert result["ring"] + result["reference"] == pytest.approx(np.ones(61), abs=1e-12)
    assert result["reference"] - result["loop"] == pytest.approx(result["injection"], abs=1e-12)


def test_transfers_of_unequal_lengths_fail():
    with pytest.raises(ValueError):
        transfers(np.ones(3), np.ones(3), np.ones(2))


# adding sources

def test_equal_sources_add_by_6_and_3_db():
    amplitude = np.array([1e-6, 3e-7])
    one = dbc(amplitude ** 2)
    assert dbc(coherent([amplitude, amplitude])) - one == pytest.approx([6.02, 6.02], abs=0.01)
    assert dbc(independent([amplitude ** 2, amplitude ** 2])) - one == pytest.approx([3.01, 3.01], abs=0.01)


def test_opposite_sources_cancel_and_quadrature_adds_power():
    amplitude = np.array([1e-6, 3e-7])
    assert np.all(coherent([amplitude, -amplitude]) == 0)
    assert coherent([amplitude, 1j * amplitude]) == pytest.approx(2 * amplitude ** 2, rel=1e-12)


def test_bad_sources_fail():
    with pytest.raises(ValueError):
        coherent([np.ones(3), np.ones(2)])
    with pytest.raises(ValueError):
        independent([np.ones(2), -np.ones(2)])
    with pytest.raises(ValueError):
        coherent([])


# dBc

def test_dbc_round_trip():
    assert dbc(1e-10) == pytest.approx(-100.0, abs=1e-12)
    assert linear(-100.0) == pytest.approx(1e-10, rel=1e-12)


@pytest.mark.parametrize("density", [0.0, -1e-10, math.nan])
def test_dbc_of_nothing_fails(density):
    with pytest.raises(ValueError):
        dbc(density)


# shares

def test_shares_in_both_orders():
    assert shares({"ring": 3 * PS, "reference": 4 * PS}) == pytest.approx({"ring": 36.0, "reference": 64.0})
    assert shares({"reference": 4 * PS, "ring": 3 * PS}) == pytest.approx({"ring": 36.0, "reference": 64.0})


def test_shares_of_no_jitter_fail():
    with pytest.raises(ValueError):
        shares({"ring": 0.0})
