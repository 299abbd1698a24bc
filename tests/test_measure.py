import math

import numpy as np
import pytest

from lowland.measure import (band_settling, crossings, cubic_crossings, error_slope, lock_error, mean_power_mw,
                             model_error_pct, phase_errors, read_wrdata, settling_cycles, spur_dbc, step_response,
                             timing_error_ps)

T_REF = 16e-9
PS = 1e-12


def bessel(order, x):
    if order < 0:
        return (-1) ** order * bessel(-order, x)
    return sum((-1) ** m * (x / 2) ** (2 * m + order) / (math.factorial(m) * math.factorial(m + order))
               for m in range(30))


def db(ratio):
    return 20 * math.log10(ratio)


def clock(phase, n, periods=20):
    # phase in radians, positive when an edge is late
    ref = 40e-9 + np.arange(periods + 1) * T_REF
    k = np.arange(n * (periods + 1))
    period = T_REF / n
    out = ref[0] + (k + 0.3) * period + phase(k) * period / (2 * np.pi)
    return out, ref


# read_wrdata

WRDATA = """\
 time            v(ref)          v(fb)           i(vdd)         
 0.00000000e+00  0.00000000e+00  1.80000000e+00 -1.20000000e-03 
 1.00000000e-13  1.80000000e-02  1.79982002e+00 -1.25000000e-03 
 3.00000000e-13  5.40000000e-02  1.79900000e+00 -1.30000000e-03 
"""


def test_read_wrdata(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(WRDATA)
    data = read_wrdata(path)

    assert list(data) == ["time", "v(ref)", "v(fb)", "i(vdd)"]
    assert data["time"] == pytest.approx([0, 1e-13, 3e-13])
    assert data["v(ref)"] == pytest.approx([0, 0.018, 0.054])
    assert data["i(vdd)"] == pytest.approx([-1.2e-3, -1.25e-3, -1.3e-3])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time v(ref)\n",
    " 0.0 1.0\n 1e-13 1.1\n",
    " time v(ref)\n 0.0 1.0\n 1e-13\n",
    " time v(ref)\n 0.0 1.0\n 1e-13 1.1 2.0\n",
    " time v(ref)\n 0.0 1.0\n 1e-13 nan\n",
    " time v(ref)\n 0.0 1.0\n 1e-13 -inf\n",
    " time v(ref)\n 0.0 1.0\n 1e-13 1.1O\n",
    " time v(ref)\n 0.0 1.0\n 0.0 1.1\n",
    " time v(ref)\n 2e-13 1.0\n 1e-13 1.1\n",
    " time v(ref) time v(fb)\n 0.0 1.0 0.0 0.0\n 1e-13 1.1 1e-13 0.1\n",
])
def test_read_wrdata_refuses_garbled_file(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_wrdata_refuses_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")


# crossings

def triangle():
    time = np.arange(0, 5e-9, 7 * PS)
    value = 1.8 * (1 - np.abs(2 * ((time / 1e-9) % 1) - 1))
    return time, value


def test_crossings_rise_and_fall():
    time, value = triangle()
    assert crossings(time, value, 0.9, "rise") == pytest.approx(np.arange(5) * 1e-9 + 250 * PS, abs=1e-6 * PS)
    assert crossings(time, value, 0.9, "fall") == pytest.approx(np.arange(5) * 1e-9 + 750 * PS, abs=1e-6 * PS)
    assert crossings(time, value, 0.45, "rise")[0] == pytest.approx(125 * PS)
    assert crossings(time, value, 0.45, "fall")[0] == pytest.approx(875 * PS)


def test_crossings_on_a_sample():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    value = [0.0, 0.9, 1.8, 0.9, 0.0, 0.9]
    assert list(crossings(time, value, 0.9, "rise")) == [1.0]
    assert list(crossings(time, value, 0.9, "fall")) == [3.0]


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0, 1, 0], "Rise"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "fall"),
])
def test_crossings_refuses(time, value, edge):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, edge)


# cubic_crossings

def sine(step=20 * PS, period=800 * PS, stop=4e-9):
    time = np.arange(0, stop, step)
    return time, 0.9 + 0.8 * np.sin(2 * np.pi * time / period)


def test_cubic_crossings_of_a_coarse_sine():
    # 0.9 + 0.8 sin crosses 1.3 rising a twelfth of a period after each zero phase, and falling
    # five twelfths after it
    time, value = sine()
    rises = np.arange(5) * 800 * PS + 800 * PS / 12
    falls = np.arange(5) * 800 * PS + 5 * 800 * PS / 12
    assert cubic_crossings(time, value, 1.3, "rise") == pytest.approx(rises, abs=0.01 * PS)
    assert cubic_crossings(time, value, 1.3, "fall") == pytest.approx(falls, abs=0.01 * PS)
    # a straight line between the samples misses by more than 0.05 ps at this level
    assert np.abs(crossings(time, value, 1.3, "rise") - rises).max() > 0.05 * PS


def test_cubic_crossings_of_a_sampled_cubic_are_exact():
    time = np.array([0.0, 0.7, 1.5, 2.0, 3.2, 4.0])
    value = (time - 1.8) ** 3 + 0.25 * (time - 1.8)
    assert cubic_crossings(time, value, 0.0, "rise") == pytest.approx([1.8], abs=1e-9)
    assert len(cubic_crossings(time, value, 0.0, "fall")) == 0
    assert cubic_crossings(time, -value, 0.0, "fall") == pytest.approx([1.8], abs=1e-9)


def test_cubic_crossings_on_a_ramp_and_at_the_ends():
    time, value = triangle()
    assert cubic_crossings(time, value, 0.9, "rise") == pytest.approx(np.arange(5) * 1e-9 + 250 * PS, abs=1e-6 * PS)
    assert cubic_crossings(time, value, 0.9, "fall") == pytest.approx(np.arange(5) * 1e-9 + 750 * PS, abs=1e-6 * PS)
    assert list(cubic_crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], 0.5, "rise")) == pytest.approx([0.5])
    assert list(cubic_crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], 2.5, "rise")) == pytest.approx([2.5])


def test_cubic_crossings_on_a_sample():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    value = [0.0, 0.9, 1.8, 0.9, 0.0, 0.9]
    assert cubic_crossings(time, value, 0.9, "rise") == pytest.approx([1.0], abs=1e-9)
    assert cubic_crossings(time, value, 0.9, "fall") == pytest.approx([3.0], abs=1e-9)


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2, 3], [0, 1, 0, 1], "both"),
    ([0, 1, 2, 3], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "rise"),
    ([0, 2, 1, 3], [0, 1, 0, 1], "rise"),
    ([0, 1, 2, 3], [0, np.nan, 0, 1], "fall"),
])
def test_cubic_crossings_refuse(time, value, edge):
    with pytest.raises(ValueError):
        cubic_crossings(time, value, 0.5, edge)


# settling_cycles and band_settling

P_RING = 800 * PS


def approach(start, cycles=2000, tau=50.0):
    return P_RING * (1 + start * np.exp(-np.arange(cycles) / tau))


@pytest.mark.parametrize("start", [0.02, -0.02])
def test_settling_of_an_exponential_approach(start):
    # 2% falling by e every 50 cycles is inside 0.1% from cycle 50 ln 20 = 149.8 on, and inside
    # 0.2% from 50 ln 10 = 115.1, from above or below
    count, settled = settling_cycles(approach(start), 1e-3, 200)
    assert count == 150 and settled == pytest.approx(P_RING, rel=1e-12)
    assert settling_cycles(approach(start), 2e-3, 200)[0] == 116


def test_settling_counts_to_the_last_period_outside():
    periods = np.full(1000, P_RING)
    periods[:5] *= 1.01
    periods[300:310] *= 1.005
    assert settling_cycles(periods, 1e-3, 200)[0] == 310
    periods[795:800] *= 1.005
    assert settling_cycles(periods, 1e-3, 200)[0] == 800


def test_settling_of_a_settled_series_is_zero():
    periods = P_RING * (1 + 0.00045 * (-1.0) ** np.arange(600))
    assert settling_cycles(periods, 1e-3, 200) == (0, pytest.approx(P_RING))


@pytest.mark.parametrize("periods", [
    approach(0.05, tau=2000.0),
    P_RING * (1 + 1e-5 * np.arange(2000)),
    P_RING * (1 + 0.0006 * (-1.0) ** np.arange(2000)),
])
def test_settling_fails_where_the_run_ends_unsettled(periods):
    with pytest.raises(ValueError, match="settle"):
        settling_cycles(periods, 1e-3, 200)


@pytest.mark.parametrize("periods, tolerance, tail", [
    (np.full(399, P_RING), 1e-3, 200),
    (np.append(np.full(500, P_RING), np.nan), 1e-3, 200),
    (np.append(np.full(500, P_RING), -P_RING), 1e-3, 200),
    (np.full((2, 500), P_RING), 1e-3, 200),
    (np.full(500, P_RING), 0.0, 200),
    (np.full(500, P_RING), 0.1e2, 200),
    (np.full(500, P_RING), 1e-3, 1),
    (np.full(500, P_RING), 1e-3, 20.5),
])
def test_settling_refuses_garbled_input(periods, tolerance, tail):
    with pytest.raises(ValueError):
        settling_cycles(periods, tolerance, tail)


def test_band_settling_counts_from_the_change():
    change = 60e-9
    before = change - 30 * 1.5e-9 + np.arange(30) * 1.5e-9
    periods = approach(0.02)
    after = change + 0.3e-9 + np.concatenate([[0], np.cumsum(periods)])
    count, delay, settled = band_settling(np.concatenate([before, after]), change, 1e-3, 200)
    assert count == 150
    assert delay == pytest.approx(0.3e-9 + periods[:150].sum(), abs=1e-6 * PS)
    assert settled == pytest.approx(P_RING, rel=1e-12)


@pytest.mark.parametrize("edges", [
    60e-9 + np.arange(400) * P_RING,
    np.append(60e-9 + np.arange(1000) * P_RING, np.nan),
    np.append(60e-9 + np.arange(1000) * P_RING, 60e-9),
    np.arange(1000) * P_RING,
])
def test_band_settling_refuses(edges):
    with pytest.raises(ValueError):
        band_settling(edges, 59.9e-9 if edges[0] > 59e-9 else 1e-3, 1e-3, 200)


# lock_error

def locked(window_error):
    ref = 10e-9 + np.arange(24) * T_REF
    error = np.zeros(24)
    error[2] = 3e-9
    error[-len(window_error):] = window_error
    return ref, ref + error


@pytest.mark.parametrize("window_error", [
    [-40 * PS] + [10 * PS] * 15,
    [10 * PS] * 15 + [-40 * PS],
])
def test_lock_error_largest_first_or_last(window_error):
    assert lock_error(*locked(window_error)) == pytest.approx((40, 6.25))


def test_lock_drift_of_a_ramp():
    ref, fb = locked(np.arange(16) * 2 * PS)
    assert lock_error(ref, fb) == pytest.approx((30, 16))
    assert lock_error(ref, fb, cycles=8) == pytest.approx((30, 8))


def test_lock_error_with_extra_fb_edges():
    ref, fb = locked(np.full(16, -5 * PS))
    fb = np.sort(np.concatenate([fb, fb[-16:] + T_REF / 3]))
    assert lock_error(ref, fb) == pytest.approx((5, 0), abs=1e-9)


def test_lock_error_refuses():
    ref, fb = locked(np.zeros(16))
    with pytest.raises(ValueError):
        lock_error(ref[-15:], fb)
    with pytest.raises(ValueError):
        lock_error(ref, np.delete(fb, -5))
    with pytest.raises(ValueError):
        lock_error(ref[::-1], fb)
    with pytest.raises(ValueError):
        lock_error(ref, np.where(np.arange(24) == 20, np.nan, fb))
    with pytest.raises(ValueError):
        lock_error(ref, fb, cycles=15)


# spur_dbc

@pytest.mark.parametrize("step", [25 * PS, -25 * PS])
def test_spur_of_a_sawtooth(step):
    n = 16
    slope = 2 * np.pi * step / T_REF
    out, ref = clock(lambda k: slope * (k % n), n)

    # geometric sums over one period give each sideband by hand
    upper = abs(math.sin(slope / 2) / math.sin(slope / 2 - math.pi / n))
    lower = abs(math.sin(slope / 2) / math.sin(slope / 2 + math.pi / n))
    assert abs(db(upper) - db(lower)) > 0.3
    assert spur_dbc(out, ref, n) == pytest.approx(db(max(upper, lower)), abs=1e-6)
    assert spur_dbc(out, ref, n) == pytest.approx(db(1e9 * abs(step)), abs=0.5)


@pytest.mark.parametrize("n", [12, 16, 18])
@pytest.mark.parametrize("beta", [0.05, 0.3])
def test_spur_of_sinusoidal_pm(n, beta):
    out, ref = clock(lambda k: beta * np.sin(2 * np.pi * k / n + 0.7), n)
    assert spur_dbc(out, ref, n) == pytest.approx(db(bessel(1, beta) / bessel(0, beta)), abs=1e-6)


@pytest.mark.parametrize("second", [0.1, -0.1])
def test_spur_of_two_tones_takes_the_larger_sideband(second):
    n, first = 16, 0.2
    out, ref = clock(lambda k: first * np.sin(2 * np.pi * k / n) + second * np.sin(4 * np.pi * k / n), n)

    def line(harmonic):
        return abs(sum(bessel(harmonic - 2 * l, first) * bessel(l, second) for l in range(-8, 9)))

    assert abs(db(line(1)) - db(line(-1))) > 0.5
    expected = db(max(line(1), line(-1)) / line(0))
    assert spur_dbc(out, ref, n) == pytest.approx(expected, abs=1e-6)


def test_spur_uses_the_last_periods_only():
    n = 16
    out, ref = clock(lambda k: np.where(k < n * 4, 0.3 * np.sin(2 * np.pi * k / n), 0.0), n)
    assert spur_dbc(out, ref, n) < -200


def test_spur_refuses():
    n = 16
    out, ref = clock(lambda k: 0.05 * np.sin(2 * np.pi * k / n), n)
    with pytest.raises(ValueError):
        spur_dbc(np.delete(out, -30), ref, n)
    with pytest.raises(ValueError):
        spur_dbc(out, ref, 15)
    with pytest.raises(ValueError):
        spur_dbc(out, ref[-16:], n)
    with pytest.raises(ValueError):
        spur_dbc(out[::-1], ref, n)
    with pytest.raises(ValueError):
        spur_dbc(np.where(np.arange(len(out)) == 300, np.inf, out), ref, n)
    with pytest.raises(ValueError):
        spur_dbc(out, ref, 0)


# timing_error_ps

CROSS = 10.0003e-9


def blanked_cycle(centre, pulses=1, gap=0.0):
    time = np.arange(0, 20e-9, PS)
    difference = np.sin(2 * np.pi * 1e9 * (time - CROSS))
    a, b = 0.9 + 0.3 * difference + gap, 0.9 - 0.3 * difference

    # unequal edge rates, so only the vdd/2 crossings place the centre
    raw = np.zeros_like(time)
    for shift in np.arange(pulses) * 4e-9:
        rise, fall = centre - 125 * PS + shift, centre + 125 * PS + shift
        raw += 1.8 * np.clip(0.5 + (time - rise) / (40 * PS), 0, 1) * np.clip(0.5 - (time - fall) / (80 * PS), 0, 1)
    return time, raw, a, b


@pytest.mark.parametrize("offset, expected", [
    (12 * PS, 12),
    (-12 * PS, -12),
    (493 * PS, -7),
    (260 * PS, -240),
])
def test_timing_error(offset, expected):
    time, raw, a, b = blanked_cycle(CROSS + offset)
    assert timing_error_ps(time, raw, a, b, 2e-9, 18e-9, 1.8) == pytest.approx(expected, abs=1e-3)


def test_timing_error_refuses():
    time, raw, a, b = blanked_cycle(CROSS)
    with pytest.raises(ValueError):
        timing_error_ps(time, np.zeros_like(raw), a, b, 2e-9, 18e-9, 1.8)
    with pytest.raises(ValueError):
        timing_error_ps(*blanked_cycle(CROSS, pulses=2), 2e-9, 18e-9, 1.8)
    with pytest.raises(ValueError):
        timing_error_ps(time, raw, a, b, 2e-9, CROSS, 1.8)
    with pytest.raises(ValueError):
        timing_error_ps(*blanked_cycle(CROSS, gap=1.0), 2e-9, 18e-9, 1.8)
    with pytest.raises(ValueError):
        timing_error_ps(time, raw, a[:-1], b, 2e-9, 18e-9, 1.8)


# mean_power_mw

def test_mean_power_on_a_nonuniform_grid():
    time = np.linspace(0, 1, 400) ** 3 * 100e-9
    current = 1e-3 + 2e-3 * time / 100e-9
    assert mean_power_mw(time, current, 1.8, 10.3e-9, 77.7e-9) == pytest.approx(1.8 * 1.88)
    assert mean_power_mw(time, np.full_like(time, 2.5e-3), 1.71, 0, 100e-9) == pytest.approx(1.71 * 2.5)


@pytest.mark.parametrize("start, stop", [(50e-9, 50e-9), (60e-9, 40e-9), (-1e-9, 50e-9), (50e-9, 101e-9)])
def test_mean_power_refuses_empty_window(start, stop):
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        mean_power_mw(time, np.ones_like(time), 1.8, start, stop)


def test_mean_power_refuses_garbled_current():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        mean_power_mw(time, np.ones(100), 1.8, 0, 50e-9)
    with pytest.raises(ValueError):
        mean_power_mw(time, np.where(time > 20e-9, np.nan, 1.0), 1.8, 0, 50e-9)


# phase_errors, step_response and model_error_pct

def stepped_loop(pole, step=200 * PS, before=3, after=12, offset=4 * PS):
    ref = 50e-9 + np.arange(before + after) * T_REF
    error = np.full(len(ref), offset)
    error[before:] += step * pole ** np.arange(after)
    return ref, ref + error


def test_phase_errors_of_a_step():
    ref, fb = stepped_loop(0.5)
    error = phase_errors(ref, fb)
    assert error[:3] == pytest.approx([4 * PS] * 3)
    assert error[3:6] == pytest.approx([204 * PS, 104 * PS, 54 * PS])


def test_phase_errors_sign_follows_fb():
    ref, fb = stepped_loop(0.5, step=-200 * PS)
    assert phase_errors(ref, fb)[3] == pytest.approx(-196 * PS)


def test_phase_errors_refuses():
    ref, fb = stepped_loop(0.5)
    with pytest.raises(ValueError):
        phase_errors(ref, fb[:-3])
    with pytest.raises(ValueError):
        phase_errors(ref[::-1], fb)
    with pytest.raises(ValueError):
        phase_errors(ref[:1], fb)
    with pytest.raises(ValueError):
        phase_errors(ref, np.where(np.arange(len(fb)) == 4, np.nan, fb))


def test_step_response_of_a_first_order_decay():
    ref, fb = stepped_loop(0.8)
    response = step_response(phase_errors(ref, fb), 3)
    assert response == pytest.approx(200 * PS * 0.8 ** np.arange(12))
    assert response[1] / response[0] == pytest.approx(0.8)


def test_step_response_refuses():
    with pytest.raises(ValueError):
        step_response([0.0, 0.0, 1.0], 2)
    with pytest.raises(ValueError):
        step_response([0.0, 1.0, np.nan, 0.5], 1)
    with pytest.raises(ValueError):
        step_response([0.0, 1.0, 0.5], 0)
    with pytest.raises(ValueError):
        step_response("garbled", 1)


@pytest.mark.parametrize("first, second", [(0.8, 0.7), (0.7, 0.8)])
def test_model_error_of_two_decays(first, second):
    step = 200 * PS
    cycles = np.arange(12)
    measured, model = step * first ** cycles, step * second ** cycles
    expected = max(abs(first ** k - second ** k) for k in cycles) * 100
    assert model_error_pct(measured, model, step) == pytest.approx(expected)
    assert model_error_pct(measured, model, -step) == pytest.approx(expected)
    assert model_error_pct(measured, measured, step) == 0


def test_model_error_refuses():
    response = 200 * PS * 0.8 ** np.arange(12)
    with pytest.raises(ValueError):
        model_error_pct(response, response[:-1], 200 * PS)
    with pytest.raises(ValueError):
        model_error_pct(response[:9], response[:9], 200 * PS)
    with pytest.raises(ValueError):
        model_error_pct(response, np.where(np.arange(12) == 5, np.nan, response), 200 * PS)
    with pytest.raises(ValueError):
        model_error_pct(response, response, 0.0)


def test_error_slope_of_a_ramp_takes_the_last_cycles():
    errors = [50.0, -40.0] + [10.0 - 0.5 * k for k in range(8)]
    assert error_slope(errors, 8) == pytest.approx(-0.5)
    assert error_slope(errors[::-1][:8], 8) == pytest.approx(0.5)


def test_error_slope_ignores_a_constant_offset():
    assert error_slope([-16.0] * 8, 8) == pytest.approx(0.0, abs=1e-12)
    assert error_slope([3.0 * k + 100.0 for k in range(16)], 16) == pytest.approx(3.0)


@pytest.mark.parametrize("errors, cycles", [([1.0] * 7, 8), ([1.0] * 7 + [math.nan], 8), ([1.0] * 8, 1),
                                            ([1.0] * 8, 8.0), ([[1.0] * 8], 8)])
def test_error_slope_refuses(errors, cycles):
    with pytest.raises(ValueError):
        error_slope(errors, cycles)
