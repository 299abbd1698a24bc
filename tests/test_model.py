import math
import re
import shutil
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from lowland import ROOT, fit, locking, model
from lowland.logic import LOGIC
from lowland.params import header, read_params, write_params

CASES = ROOT / "tests" / "cases"


def ideal_params(**changes):
    """A loop whose ring is exactly linear in band 0 from 0.3 to 1.5 V (1 GHz at 0.9 V, 500 MHz/V)."""
    params = {
        "vdd": 1.8, "filter_r_ohm": 13000.0, "filter_c1_f": 1.0, "filter_c2_f": 1e-18,
        "icp_up_a": 30e-6, "icp_dn_a": 30e-6, "icp_low_ratio": 0.75, "preset_v": 0.9, "preset_r_ohm": 5000.0,
        "vctrl_min_v": 0.0, "vctrl_max_v": 1.8,
        "pfd_reset_s": 0.0, "pfd_offset_s": 0.0, "near_early_s": 230e-12, "near_late_s": 230e-12,
        "divider_delay_s": 500e-12, "null_to_out_s": 500e-12, "null_period_s": 1e-9,
        "null_slope_v_per_s": 8e9, "detector_offset_v": 0.0,
        "line_c00_f00_s": 1.4e-9, "line_c15_f00_s": 4.0e-9, "line_c00_f63_s": 1.6e-9,
        "ring_pole_s": 0.0, "ring_mid_v": 0.9, "ring_shape_swing_v": 0.25, "ring_bottom_v": 0.3, "ring_top_v": 1.5,
        "ring_f_b00_mid_hz": 1.0e9, "ring_f_b01_mid_hz": 0.95e9, "ring_f_b02_mid_hz": 0.9e9,
        "ring_f_b04_mid_hz": 0.8e9, "ring_f_b08_mid_hz": 0.65e9, "ring_f_b15_mid_hz": 0.45e9,
        "ring_f_b00_bottom_hz": 0.7e9, "ring_f_b00_low_hz": 0.875e9, "ring_f_b00_high_hz": 1.125e9,
        "ring_f_b00_top_hz": 1.3e9,
        "ring_f_b15_bottom_hz": 0.33e9, "ring_f_b15_low_hz": 0.40e9, "ring_f_b15_high_hz": 0.50e9,
        "ring_f_b15_top_hz": 0.57e9,
    }
    params.update(changes)
    return params


# model/model.py

def hand_loop():
    # K (1 + s tau) / s^2 crossing at 1/tau = 2 pi x 1 MHz, where |G| = K sqrt(2) tau^2 = 1
    tau = 1 / (2 * math.pi * 1e6)
    gain = 1 / (math.sqrt(2) * tau ** 2)
    divide, kvco, icp = 16, 500e6, 30e-6
    c1 = icp * kvco / (divide * gain)
    return ideal_params(filter_r_ohm=tau / c1, filter_c1_f=c1), divide, kvco


def test_crossover_and_margin_of_a_second_order_loop():
    params, divide, kvco = hand_loop()
    crossover, margin, bandwidth = model.margins(params, divide, kvco)
    # zero at the crossover gives 45 degrees, less the half-period lag of 2 pi x 1 MHz x 8 ns
    lag = math.degrees(2 * math.pi * 1e6 * 8e-9)
    assert crossover == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(45 - lag, abs=0.05)
    # without the lag: wn = 5.283e6 rad/s, zeta = 0.420, so -3 dB at 1.465 MHz; the lag adds peaking
    assert 1.46e6 < bandwidth < 1.7e6


def test_ring_pole_costs_margin():
    params, divide, kvco = hand_loop()
    base = model.margins(params, divide, kvco)[1]
    params["ring_pole_s"] = 4e-9
    lagged = model.margins(params, divide, kvco)[1]
    assert base - lagged == pytest.approx(math.degrees(math.atan(2 * math.pi * 1e6 * 4e-9)), abs=0.2)


def test_gain_scales_crossover():
    params, divide, kvco = hand_loop()
    single = model.margins(params, divide, kvco)[0]
    double = model.margins(params, divide, 2 * kvco)[0]
    assert double > 1.6 * single


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_n_in_both_orders(order):
    rows = [
        {"divide": 12, "crossover": 2.2e6, "margin": 57.0, "bandwidth": 4.1e6},
        {"divide": 18, "crossover": 1.1e6, "margin": 60.0, "bandwidth": 2.9e6},
        {"divide": 16, "crossover": 1.9e6, "margin": 52.5, "bandwidth": 3.3e6},
    ][::order]
    worst = model.worst(rows)
    assert (worst["pm_deg"], worst["pm_divide"]) == (52.5, 16)
    assert (worst["bw_min_hz"], worst["bw_min_divide"]) == (1.1e6, 18)
    assert (worst["bw_max_hz"], worst["bw_max_divide"]) == (4.1e6, 12)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        model.worst([])


@pytest.mark.parametrize("divide, share", [(12, 0.75), (14, 0.75), (15, 1.0), (18, 1.0)])
def test_pump_current_of_each_setting(divide, share):
    params = ideal_params(icp_up_a=32e-6, icp_dn_a=28e-6)
    assert model.pump_current(params, divide) == pytest.approx(30e-6 * share)


@pytest.mark.parametrize("divide, kvco_scale", [(14, 14 / 16 / 0.75), (15, 15 / 16)])
def test_cut_pump_keeps_the_loop_gain(divide, kvco_scale):
    # Icp Kvco / N equal to the N = 16 loop gives the same crossover, with the cut at 14 and without at 15
    params, reference_divide, kvco = hand_loop()
    expected = model.margins(params, reference_divide, kvco)
    assert model.margins(params, divide, kvco * kvco_scale) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("divides", [(14, 15), (15, 14)])
def test_pump_setting_by_n_in_both_orders(divides):
    rows, _ = model.analyse(ideal_params(), divides)
    assert {row["divide"]: row["icp"] for row in rows} == {14: pytest.approx(22.5e-6), 15: pytest.approx(30e-6)}


@pytest.mark.parametrize("ratio", [0.0, -0.75, 1.25, float("nan")])
def test_pump_ratio_out_of_range_fails(ratio):
    with pytest.raises(ValueError):
        model.pump_current(ideal_params(icp_low_ratio=ratio), 12)


def test_pump_ratio_missing_fails():
    params = ideal_params()
    del params["icp_low_ratio"]
    with pytest.raises(ValueError, match="icp_low_ratio"):
        model.pump_current(params, 16)


def test_missing_parameter_fails():
    params, divide, kvco = hand_loop()
    del params["filter_c2_f"]
    with pytest.raises(ValueError, match="filter_c2_f"):
        model.margins(params, divide, kvco)


def test_garbled_parameter_fails():
    params, divide, kvco = hand_loop()
    params["icp_up_a"] = float("nan")
    with pytest.raises(ValueError):
        model.margins(params, divide, kvco)


def test_ring_is_linear_and_locks_where_expected():
    ring = model.Ring(ideal_params())
    assert ring.frequency(0, 0.9) == pytest.approx(1e9)
    assert ring.frequency(0, 1.0) == pytest.approx(1.05e9)
    assert ring.kvco(0, 0.7) == pytest.approx(500e6)
    assert ring.lock_voltage(0, 0.95e9) == pytest.approx(0.8, abs=1e-6)
    # bits add period: band 3 is band 1 and band 2 together, bent by the band 15 point
    steps = [1 / 0.95e9 - 1e-9, 1 / 0.9e9 - 1e-9]
    assert ring.period(3) > ring.period(2) > ring.period(1) > ring.period(0)
    assert ring.period(3) == pytest.approx(1e-9 + sum(steps) + ring.bend * sum(steps) ** 2)


def test_lock_point_takes_the_band_nearest_the_preset():
    ring = model.Ring(ideal_params())
    band, vctrl, kvco = model.lock_point(ring, 16)
    assert (band, vctrl) == (0, pytest.approx(0.9))


def test_lock_point_out_of_range_fails():
    ring = model.Ring(ideal_params())
    with pytest.raises(ValueError):
        model.lock_point(ring, 31)


# the ring's fitted span

def curved_params(**changes):
    """The ideal loop with a ring shaped like the schematic ring at tt, fitted from 0.4 to 1.4 V."""
    ring = {
        "ring_bottom_v": 0.4, "ring_top_v": 1.4,
        "ring_f_b00_mid_hz": 1.508e9, "ring_f_b01_mid_hz": 1.397e9, "ring_f_b02_mid_hz": 1.296e9,
        "ring_f_b04_mid_hz": 1.127e9, "ring_f_b08_mid_hz": 0.887e9, "ring_f_b15_mid_hz": 0.649e9,
        "ring_f_b00_bottom_hz": 1.247e9, "ring_f_b00_low_hz": 1.345e9, "ring_f_b00_high_hz": 1.640e9,
        "ring_f_b00_top_hz": 1.763e9,
        "ring_f_b08_bottom_hz": 0.671e9, "ring_f_b08_low_hz": 0.755e9, "ring_f_b08_high_hz": 1.010e9,
        "ring_f_b08_top_hz": 1.119e9,
        "ring_f_b15_bottom_hz": 0.480e9, "ring_f_b15_low_hz": 0.545e9, "ring_f_b15_high_hz": 0.749e9,
        "ring_f_b15_top_hz": 0.839e9,
    }
    return ideal_params(**dict(ring, **changes))


FIT_POINTS = (("bottom", 0.4), ("low", 0.65), ("mid", 0.9), ("high", 1.15), ("top", 1.4))


def test_ring_meets_its_fitted_points():
    params = curved_params()
    ring = model.Ring(params)
    # bands 0 and 15 fix the period model, so they meet every point; band 8 meets its shape
    for band in (0, 15):
        for where, vctrl in FIT_POINTS:
            assert ring.frequency(band, vctrl) == pytest.approx(params[f"ring_f_b{band:02d}_{where}_hz"], rel=1e-12)
    for where, vctrl in FIT_POINTS:
        expected = params[f"ring_f_b08_{where}_hz"] / params["ring_f_b08_mid_hz"]
        assert ring.frequency(8, vctrl) / ring.frequency(8, 0.9) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("band", [0, 5, 8, 15])
def test_ring_at_a_rail_gives_the_end_frequency_and_no_gain(band):
    ring = model.Ring(curved_params())
    for rail, end in ((0.0, 0.4), (0.3999, 0.4), (1.4001, 1.4), (1.8, 1.4)):
        assert ring.frequency(band, rail) == ring.frequency(band, end)
        assert ring.kvco(band, rail) == 0.0
    assert min(ring.kvco(band, vctrl) for vctrl in np.linspace(0.4, 1.4, 201)) > 0


def test_ring_at_a_rail_in_a_measured_band():
    params = curved_params()
    ring = model.Ring(params)
    assert ring.frequency(0, 0.032) == pytest.approx(1.247e9, rel=1e-12)
    assert ring.frequency(0, 1.75) == pytest.approx(1.763e9, rel=1e-12)
    assert ring.frequency(15, 0.0) == pytest.approx(0.480e9, rel=1e-12)
    assert ring.frequency(15, 1.8) == pytest.approx(0.839e9, rel=1e-12)


def test_ring_inside_the_swing_is_the_three_point_quadratic():
    params = curved_params()
    ring = model.Ring(params)
    low, mid, high = (params[f"ring_f_b00_{where}_hz"] for where in ("low", "mid", "high"))
    for x in (-0.25, -0.1, 0.0, 0.2, 0.25):
        slope = (high - low) / 0.5 + 2 * (high + low - 2 * mid) / (2 * 0.25 ** 2) * x
        assert ring.kvco(0, 0.9 + x) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("band", [0, 3, 8, 15])
def test_ring_frequency_and_gain_meet_at_the_swing(band):
    ring = model.Ring(curved_params())
    for edge in (0.65, 1.15):
        assert ring.frequency(band, edge - 1e-9) == pytest.approx(ring.frequency(band, edge + 1e-9), rel=1e-8)
        assert ring.kvco(band, edge - 1e-9) == pytest.approx(ring.kvco(band, edge + 1e-9), rel=1e-6)


def test_band_does_not_lock_beyond_its_span():
    ring = model.Ring(curved_params())
    # a straight line past band 0's low point would reach 1 GHz near 0.17 V
    assert ring.lock_voltage(0, 1.0e9) is None
    assert 0.4 < ring.lock_voltage(0, 1.3e9) < 0.65
    band, vctrl, kvco = model.lock_point(ring, 16)
    assert band != 0 and 0.4 <= vctrl <= 1.4 and kvco > 0
    # above band 0's top and below band 15's bottom no band locks
    for divide in (7, 29):
        with pytest.raises(ValueError, match="no band reaches"):
            model.lock_point(ring, divide)


def test_analyse_refuses_a_lock_point_beyond_the_span(monkeypatch):
    monkeypatch.setattr(model, "lock_point", lambda ring, divide: (0, 0.032, ring.kvco(0, 0.032)))
    with pytest.raises(ValueError, match="no working loop"):
        model.analyse(curved_params(), (16,))


@pytest.mark.parametrize("name", ["ring_bottom_v", "ring_top_v", "ring_f_b00_bottom_hz", "ring_f_b15_top_hz"])
def test_ring_without_a_fit_point_fails(name):
    params = curved_params()
    del params[name]
    with pytest.raises(ValueError, match=name):
        model.Ring(params)


def test_ring_with_a_band_short_of_its_end_points_fails():
    params = curved_params()
    del params["ring_f_b08_top_hz"]
    with pytest.raises(ValueError, match="ring_f_b08_top_hz"):
        model.Ring(params)


@pytest.mark.parametrize("changes", [
    {"ring_f_b00_top_hz": float("nan")},
    {"ring_f_b00_top_hz": 1.6e9},
    {"ring_f_b15_bottom_hz": 0.6e9},
    {"ring_f_b08_bottom_hz": -0.671e9},
    {"ring_bottom_v": 0.7},
    {"ring_top_v": 1.85},
])
def test_ring_with_a_garbled_fit_point_fails(changes):
    with pytest.raises(ValueError):
        model.Ring(curved_params(**changes))


# a ring whose period is 1/1.5 GHz and the steps of its set bits, with 1 + 0.5 x - 0.2 x^2 in x = vctrl - 0.9 V
SHAPE_STEPS = (0.05e-9, 0.10e-9, 0.22e-9, 0.45e-9)


def shaped_period(band):
    return 1 / 1.5e9 + sum(step for bit, step in enumerate(SHAPE_STEPS) if (band >> bit) & 1)


def shaped_frequency(band, vctrl):
    x = min(max(vctrl, 0.4), 1.4) - 0.9
    return (1 + 0.5 * x - 0.2 * x ** 2) / shaped_period(band)


def shaped_ring_table(stop=None, stall=None, pole=2.5e-9, delay=0.5e-9, step=2e-12):
    """The ring sweep's waveforms for the shaped ring, vctrl reaching it through a pole."""
    vdd = 1.8
    segments = fit.ring_segments(vdd)
    ends = np.cumsum([length for _, _, length in segments])
    time = np.arange(0, stop or ends[-1], step)
    index = np.minimum(np.searchsorted(ends, time, side="right"), len(segments) - 1)
    bands = np.array([band for band, _, _ in segments])[index]
    targets = np.array([vctrl for _, vctrl, _ in segments])[index]
    vctrl, share = np.empty_like(time), 1 - math.exp(-step / pole)
    vctrl[0] = targets[0]
    for k in range(1, len(time)):
        vctrl[k] = vctrl[k - 1] + (targets[k] - vctrl[k - 1]) * share
    x = vctrl - 0.9
    frequency = (1 + 0.5 * x - 0.2 * x ** 2) / np.array([shaped_period(band) for band in range(16)])[bands]
    if stall is not None:
        frequency[index == stall] = 0.0
    phase = np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * step)])
    divided = np.interp(time - delay, time, phase)
    return {"time": time, "v(out)": 0.9 * (1 + np.sin(2 * np.pi * phase)),
            "v(fb)": 0.9 * (1 + np.sin(2 * np.pi * divided / 16)),
            "v(a)": 0.9 + 0.4 * np.cos(2 * np.pi * (phase + 0.1)), "v(b)": np.full_like(time, 0.9)}


def test_ring_fit_of_a_known_shape():
    segments = fit.ring_segments(1.8)
    params = fit.ring_from_table(shaped_ring_table(), segments, 1.8)
    for band, vctrl, _ in segments:
        assert params[fit.segment_name(band, vctrl, 1.8)] == pytest.approx(shaped_frequency(band, vctrl), rel=2e-4)
    assert (params["ring_bottom_v"], params["ring_top_v"]) == (0.4, pytest.approx(1.4))
    assert params["ring_pole_s"] == pytest.approx(2.5e-9, rel=0.1)
    assert params["divider_delay_s"] == pytest.approx(0.5e-9, abs=2e-12)

    # one quadratic through all five points is met by the inner and both outer pieces
    ring = model.Ring(dict(params, vdd=1.8))
    for band in range(16):
        for vctrl in (0.2, 0.45, 0.55, 0.8, 1.0, 1.3, 1.6):
            assert ring.frequency(band, vctrl) == pytest.approx(shaped_frequency(band, vctrl), rel=1e-3)
        for vctrl in (0.45, 0.55, 0.8, 1.0, 1.3):
            gain = (0.5 - 0.4 * (vctrl - 0.9)) / shaped_period(band)
            assert ring.kvco(band, vctrl) == pytest.approx(gain, rel=5e-3)
        assert ring.kvco(band, 0.2) == ring.kvco(band, 1.6) == 0.0


@pytest.mark.parametrize("step", [2e-12, 20e-12])
def test_ring_fit_slope_at_the_null(step):
    # a - b = 0.4 cos(2 pi phase), whose falling crossings have a slope of 0.4 * 2 pi * f
    segments = fit.ring_segments(1.8)
    params = fit.ring_from_table(shaped_ring_table(step=step), segments, 1.8)
    expected = 0.4 * 2 * math.pi * shaped_frequency(8, 0.9)
    assert params["null_slope_v_per_s"] == pytest.approx(expected, rel=0.02)
    assert params["null_period_s"] == pytest.approx(1 / shaped_frequency(8, 0.9), rel=2e-3)


def test_ring_sweep_order_keeps_the_pole_on_band_0():
    # the pole is timed on the first vctrl step, into band 0's low point
    segments = fit.ring_segments(1.8)
    first = next(k for k, (_, vctrl, _) in enumerate(segments) if vctrl != 0.9)
    assert segments[first][:2] == (0, 0.65)
    assert sorted(fit.segment_name(band, vctrl, 1.8) for band, vctrl, _ in segments if band in (0, 8, 15)) == sorted(
        f"ring_f_b{band:02d}_{where}_hz" for band in (0, 8, 15) for where, _ in FIT_POINTS)


@pytest.mark.parametrize("table", [{"stop": 215e-9}, {"stall": 10}])
def test_ring_fit_with_a_missing_point_fails(table):
    segments = fit.ring_segments(1.8)
    with pytest.raises(RuntimeError, match="does not run"):
        fit.ring_from_table(shaped_ring_table(**table), segments, 1.8)


def test_ring_fit_point_that_is_not_a_fit_voltage_fails():
    with pytest.raises(ValueError):
        fit.segment_name(0, 0.5, 1.8)


# block fits

FILTER_LOG = """\
Circuit: lowland-clock model fit: loop filter
dc_current_a = 1.2e-15
filter_r_ohm = 15300.5
filter_c1_f = 3.52e-11
filter_c2_f = 1.53e-12
filter_ctotal_f = 3.673e-11
"""


def test_filter_elements_are_read():
    values = fit.filter_from_log(FILTER_LOG)
    assert values == {"filter_r_ohm": 15300.5, "filter_c1_f": 3.52e-11, "filter_c2_f": 1.53e-12}


def test_filter_without_its_ac_result_fails():
    text = "\n".join(line for line in FILTER_LOG.splitlines() if not line.startswith("filter_c2_f"))
    with pytest.raises(RuntimeError, match="filter_c2_f"):
        fit.filter_from_log(text)


def test_filter_unparsed_value_fails():
    with pytest.raises(RuntimeError):
        fit.filter_from_log(FILTER_LOG.replace("15300.5", "15300.5ohm"))


def test_filter_that_conducts_at_dc_fails():
    with pytest.raises(RuntimeError, match="dc"):
        fit.filter_from_log(FILTER_LOG.replace("1.2e-15", "2e-6"))


def test_filter_whose_parts_disagree_with_the_total_fails():
    with pytest.raises(RuntimeError):
        fit.filter_from_log(FILTER_LOG.replace("3.673e-11", "7.3e-11"))


def pump_table(idle=1e-9, up=30e-6, down=29e-6, low_up=22.5e-6, low_down=22e-6, stop=fit.PUMP_STOP):
    time = np.arange(0, stop, 50e-12)
    current = np.full_like(time, idle)
    for (start, end), value in (((10e-9, 30e-9), up), ((30e-9, 50e-9), -down),
                                ((90e-9, 110e-9), low_up), ((110e-9, 130e-9), -low_down)):
        current[(time >= start) & (time < end)] += value
    return {"time": time, "i(vforce)": current}


def test_pump_currents_in_both_settings():
    result = fit.pump_from_table(pump_table())
    assert result["icp_up_a"] == pytest.approx(30e-6, rel=1e-6)
    assert result["icp_dn_a"] == pytest.approx(29e-6, rel=1e-6)
    assert result["icp_low_ratio"] == pytest.approx(44.5 / 59, rel=1e-6)


def test_pump_up_and_down_swapped_fails():
    with pytest.raises(RuntimeError):
        fit.pump_from_table(pump_table(up=-30e-6, down=-29e-6, low_up=-22.5e-6, low_down=-22e-6))


def test_pump_low_that_cuts_nothing_fails():
    with pytest.raises(RuntimeError, match="cuts nothing"):
        fit.pump_from_table(pump_table(low_up=30e-6, low_down=29e-6))


def test_pump_run_cut_short_fails():
    with pytest.raises(RuntimeError, match="low_down"):
        fit.pump_from_table(pump_table(stop=120e-9))


def range_table(up_limit=1.74, down_limit=0.03, slope=100e-6, vdd=1.8, stop=fit.PUMP_STOP):
    # a pump whose push falls linearly to zero at each limit and reverses beyond it
    table = pump_table(stop=stop)
    time, current = table["time"], table["i(vforce)"]
    for side, level, end in fit.range_levels(vdd):
        inside = (time > end - fit.RANGE_DWELL) & (time <= end)
        current[inside] = slope * (up_limit - level) if side == "up" else -slope * (level - down_limit)
    return table


def test_pump_range_at_both_rails():
    result = fit.pump_range_from_table(range_table(), 1.8)
    assert result["vctrl_max_v"] == pytest.approx(1.74, abs=1e-9)
    assert result["vctrl_min_v"] == pytest.approx(0.03, abs=1e-9)
    result = fit.pump_range_from_table(range_table(up_limit=1.79, down_limit=0.16), 1.8)
    assert (result["vctrl_min_v"], result["vctrl_max_v"]) == (pytest.approx(0.16), pytest.approx(1.79))
    # a pump that stops exactly at a rail
    result = fit.pump_range_from_table(range_table(up_limit=1.8, down_limit=0.0), 1.8)
    assert (result["vctrl_min_v"], result["vctrl_max_v"]) == (0.0, 1.8)


def test_pump_range_with_up_and_down_swapped_fails():
    table = range_table()
    table["i(vforce)"] = -table["i(vforce)"]
    with pytest.raises(RuntimeError):
        fit.pump_range_from_table(table, 1.8)


def test_pump_that_still_drives_at_the_rail_fails():
    with pytest.raises(RuntimeError, match="rail"):
        fit.pump_range_from_table(range_table(up_limit=1.9), 1.8)


@pytest.mark.parametrize("limits", [{"down_limit": 0.3}, {"down_limit": 0.2}, {"up_limit": 1.55}])
def test_pump_range_beyond_the_levels_fails(limits):
    with pytest.raises(RuntimeError, match="outside the measured levels"):
        fit.pump_range_from_table(range_table(**limits), 1.8)


def test_pump_range_run_cut_short_fails():
    with pytest.raises(RuntimeError, match="range window"):
        fit.pump_range_from_table(range_table(stop=fit.RANGE_START + 5e-9), 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_near_edge_in_both_orders(order):
    distance = np.array([100e-12, 150e-12, 200e-12, 250e-12, 300e-12])[::order]
    nears = np.array([True, True, True, False, False])[::order]
    assert fit.near_edge(distance, nears) == pytest.approx(225e-12)


def test_near_edge_not_monotonic_fails():
    with pytest.raises(RuntimeError):
        fit.near_edge(np.array([1e-10, 2e-10, 3e-10, 4e-10]), np.array([True, False, True, False]))


def test_near_edge_outside_the_sweep_fails():
    with pytest.raises(RuntimeError):
        fit.near_edge(np.array([1e-10, 2e-10]), np.array([True, True]))


@pytest.mark.parametrize("order", [1, -1])
def test_injection_null_and_share(order):
    errors = np.array([-200, -100, -60, -30, 0, 30, 60, 100, 200]) * 1e-12
    corrections = 0.5 * (errors - 20e-12)
    result = fit.injection_from_points(errors[::order], corrections[::order])
    assert result["inject_null_s"] == pytest.approx(20e-12)
    assert result["inject_delta"] == pytest.approx(0.5)
    assert result["inject_e0_s"] == pytest.approx(-200e-12)
    assert result["inject_c8_s"] == pytest.approx(90e-12)


def test_injection_null_ignores_the_far_turn():
    # the correction turns back down beyond 150 ps, which is not a second null
    errors = np.array([-200, -100, -60, -30, 0, 30, 60, 100, 200]) * 1e-12
    corrections = np.array([-60, -70, -40, -20, -5, 10, 20, 15, -30]) * 1e-12
    result = fit.injection_from_points(errors, corrections)
    assert result["inject_null_s"] == pytest.approx(10e-12)
    assert result["inject_delta"] == pytest.approx(0.5, rel=0.01)


def test_injection_pushing_away_fails():
    errors = np.array([-200, -100, -60, -30, 0, 30, 60, 100, 200]) * 1e-12
    with pytest.raises(RuntimeError):
        fit.injection_from_points(errors, -0.5 * errors)


def test_injection_with_a_missing_point_fails():
    with pytest.raises(RuntimeError):
        fit.injection_from_points([-1e-10, 0, 1e-10], [-5e-11, 0.0])


# the injection points of the loop bench's sign-off run on f50a2da, kick taken out (ps)
RECORDED_INJECTION = {
    "tt": ([-199.555, -100.179, -59.735, -31.065, 0.168, 29.076, 60.041, 100.401, 200.935],
           [-101.079, -73.645, -46.587, -26.850, -6.915, 9.608, 20.034, 17.726, -43.299]),
    "ss": ([-200.162, -98.774, -60.162, -30.066, -0.072, 29.842, 59.841, 99.840, 199.838],
           [-79.409, -60.900, -41.957, -26.967, -12.890, -0.694, 7.782, 7.514, -34.272]),
    "ff": ([-199.790, -99.312, -59.790, -29.331, 0.181, 30.366, 59.921, 98.808, 196.690],
           [-105.791, -76.075, -46.291, -24.047, -2.844, 15.093, 26.592, 25.048, -38.473]),
}


@pytest.mark.parametrize("corner, null_ps", [("tt", 12.27), ("ss", 32.30), ("ff", 4.97)])
def test_null_points_give_the_full_sweeps_null_and_share(corner, null_ps):
    errors, corrections = (np.array(values) * 1e-12 for values in RECORDED_INJECTION[corner])
    full = fit.injection_from_points(errors, corrections)
    kept = np.isin(np.round(errors * 1e12 / 30) * 30, np.array(fit.NULL_ERRORS) * 1e12)
    assert kept.sum() == len(fit.NULL_ERRORS)
    narrow = fit.injection_from_points(errors[kept][::-1], corrections[kept][::-1])
    assert full["inject_null_s"] * 1e12 == pytest.approx(null_ps, abs=0.01)
    assert narrow["inject_null_s"] == full["inject_null_s"]
    assert narrow["inject_delta"] == pytest.approx(full["inject_delta"], rel=1e-12)


def test_null_points_fail_on_a_null_beyond_them():
    # a null 80 ps late leaves every correction of the narrow sweep negative
    errors = np.array(fit.NULL_ERRORS)
    with pytest.raises(RuntimeError):
        fit.injection_from_points(errors, 0.5 * (errors - 80e-12))


def test_fit_all_hands_its_injection_points_on(monkeypatch):
    seen = []
    for name in ("ring", "filter_elements", "pump", "pfd", "detector", "delay_line"):
        monkeypatch.setattr(fit, name, lambda loop, name=name: {f"{name}_done": 1.0})
    monkeypatch.setattr(fit, "injection", lambda loop, params, errors: seen.append(errors) or {"inject_null_s": 0.0})
    loop = SimpleNamespace(vdd=1.8)
    params = fit.fit_all(loop, workers=1, inject_errors=fit.NULL_ERRORS)
    assert params["ring_done"] == params["delay_line_done"] == 1.0
    fit.fit_all(loop, workers=1)
    assert seen == [fit.NULL_ERRORS, fit.INJECT_ERRORS]


def test_settling_time_of_a_known_exponential():
    # frequency settles from 1.5 GHz to 1.4 GHz with 4 ns; edges by integrating the phase
    time = np.linspace(0, 24e-9, 240001)
    frequency = 1.4e9 + 0.1e9 * np.exp(-time / 4e-9)
    phase = np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    edges = np.interp(np.arange(1, math.floor(phase[-1])), phase, time)
    assert fit.settling_time(edges, 0.0, 24e-9) == pytest.approx(4e-9, rel=0.05)


def test_settling_time_without_a_step_fails():
    edges = np.arange(1, 30) * 1e-9
    with pytest.raises(RuntimeError):
        fit.settling_time(edges, 0.0, 30e-9)


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    write_params(path, {"filter_r_ohm": 13002.3, "icp_up_a": 3.02e-5}, "a comment")
    assert path.read_text().startswith("# a comment\n")
    assert read_params(path) == {"filter_r_ohm": 13002.3, "icp_up_a": 3.02e-5}


def test_params_garbled_line_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("filter_r_ohm = 13k\n")
    with pytest.raises(ValueError):
        read_params(path)
    path.write_text("filter_r_ohm 13000\n")
    with pytest.raises(ValueError):
        read_params(path)


def test_params_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_params(tmp_path / "none.txt")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_recorded_parameter_sets(corner):
    path = CASES / f"model_params_{corner}.txt"
    comments = [line for line in path.read_text().splitlines() if line.startswith("#")]
    assert comments[0].startswith("# generated by model/params.py")
    assert f"--corner {corner} " in comments[1]
    assert re.fullmatch(r"# sources: commit [0-9a-f]{40}", comments[2])
    assert comments[3].startswith(f"# corner {corner},")
    params = read_params(path)
    rows, worst = model.analyse(params)
    assert len(rows) == 7
    assert 0 < worst["pm_deg"] < 90
    assert 0 <= params["vctrl_min_v"] < params["preset_v"] < params["vctrl_max_v"] <= params["vdd"]
    assert abs(params["pfd_offset_s"]) < params["pfd_reset_s"]


def test_generated_header(tmp_path):
    lines = header("ss", "signoff sim signoff/pll.toml model --corner ss --out x", "0" * 40, 1.71)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\nvdd = 1.71\n")
    assert read_params(path) == {"vdd": 1.71}
    assert "1.71 V" in lines[3] and "ss" in lines[3]


def pfd_table(reset=300e-12, early=200e-12, late=260e-12, drop=None, up_a=32e-6, down_a=28e-6, leak=10e-9,
              first_error=0.0):
    vdd, step = 1.8, 1e-12
    start, period = 2e-9, fit.PFD_PERIOD
    time = np.arange(0, start + len(fit.PFD_OFFSETS) * period, step)
    ref, fb, up, near = (np.zeros_like(time) for _ in range(4))
    current = np.full_like(time, leak)
    level = 0.0
    for index, offset in enumerate(fit.PFD_OFFSETS):
        at = start + index * period
        offset += first_error if index == 1 else 0.0
        if index != drop:
            ref[(time >= at) & (time < at + period / 2)] = vdd
        fb[(time >= at + offset) & (time < at + offset + period / 2)] = vdd
        later = at + max(offset, 0.0)
        up[(time >= at) & (time < later + reset)] = vdd
        # the pump pushes up from the reference edge and pulls down from the fb edge, both to the reset
        current[(time >= at) & (time < later + reset)] += up_a
        current[(time >= at + offset) & (time < later + reset)] -= down_a
        level = vdd if -early < offset < late else 0.0
        near[time >= later + 100e-12] = level
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(up)": up, "v(near)": near, "i(vforce)": current}


def test_pfd_reset_and_near_window():
    result = fit.pfd_from_table(pfd_table(), 1.8)
    assert result["pfd_reset_s"] == pytest.approx(300e-12, abs=2e-12)
    # 30 ps steps from 100 ps: early keeps 190 and drops 220, late keeps 250 and drops 280
    assert result["near_early_s"] == pytest.approx(205e-12, abs=1e-12)
    assert result["near_late_s"] == pytest.approx(265e-12, abs=1e-12)


def test_pump_gain_through_the_pfd():
    result = fit.pfd_from_table(pfd_table(), 1.8)
    assert result["icp_up_a"] == pytest.approx(32e-6, rel=1e-3)
    assert result["icp_dn_a"] == pytest.approx(28e-6, rel=1e-3)
    # at zero error up nets 4 uA over the 300 ps reset, 1.2 fC, and the leak 0.16 fC a reference
    # period, so the loop settles where down takes 1.36 fC back: fb 48.6 ps ahead
    assert result["pfd_offset_s"] == pytest.approx(-1.36e-15 / 28e-6, rel=2e-3)
    # a stronger down pump turns the offset the other way, against the up current
    result = fit.pfd_from_table(pfd_table(up_a=28e-6, down_a=32e-6, leak=0.0), 1.8)
    assert result["icp_up_a"] == pytest.approx(28e-6, rel=1e-3)
    assert result["pfd_offset_s"] == pytest.approx(1.2e-15 / 28e-6, rel=2e-3)


@pytest.mark.parametrize("first_error", [6e-12, -6e-12])
def test_pump_offset_counts_the_error_of_the_zero_comparison(first_error):
    result = fit.pfd_from_table(pfd_table(first_error=first_error), 1.8)
    assert result["pfd_reset_s"] == pytest.approx(300e-12, abs=2e-12)
    assert result["pfd_offset_s"] == pytest.approx(-1.36e-15 / 28e-6, rel=2e-3)


def test_pump_gain_refuses_a_pump_that_does_not_follow_the_error():
    table = pfd_table()
    table["i(vforce)"] = np.zeros_like(table["time"])
    with pytest.raises(RuntimeError):
        fit.pfd_from_table(table, 1.8)
    del table["i(vforce)"]
    with pytest.raises(KeyError):
        fit.pfd_from_table(table, 1.8)


def test_pfd_missing_reference_edge_fails():
    with pytest.raises(RuntimeError):
        fit.pfd_from_table(pfd_table(drop=5), 1.8)


def detector_table(flip):
    vdd, start, period = 1.8, 2e-9, 4e-9
    time = np.arange(0, start + len(fit.DETECTOR_STEPS) * period, 10e-12)
    late = np.zeros_like(time)
    for index, step in enumerate(fit.DETECTOR_STEPS):
        at = start + index * period + 0.2e-9
        late[(time >= at) & (time < at + period)] = vdd * flip(step)
    return {"time": time, "v(late)": late}, vdd, start, period


def test_detector_offset():
    data = detector_table(lambda step: step > 7e-3)
    assert fit.detector_from_table(*data)["detector_offset_v"] == pytest.approx(7.5e-3)
    data = detector_table(lambda step: step > -12e-3)
    assert fit.detector_from_table(*data)["detector_offset_v"] == pytest.approx(-12.5e-3)


def test_detector_that_never_changes_fails():
    with pytest.raises(RuntimeError):
        fit.detector_from_table(*detector_table(lambda step: True))


def test_detector_not_monotonic_fails():
    with pytest.raises(RuntimeError):
        fit.detector_from_table(*detector_table(lambda step: step > 0 and abs(step - 20e-3) > 1e-4))


# model/locking.py

LOCK_LOG = """\
event state 0 0.000
event release 83000.000
event state 1 1105000.000
event locked 12033000.000
event stop 13061000.000
event return 113076000.000 vctrl 0.90062 locked 0
event relocked 114580000.000
"""


def test_lock_and_relock_times():
    found = locking.events(LOCK_LOG)
    assert locking.lock_time_us(found) == pytest.approx(11.95)
    assert locking.relock_time_us(found) == pytest.approx(1.504)


def test_no_lock_gives_no_figure():
    found = locking.events(LOCK_LOG.replace("event locked", "event timeout"))
    assert locking.lock_time_us(found) is None
    found = locking.events(LOCK_LOG.replace("event relocked", "event timeout"))
    assert locking.relock_time_us(found) is None


def test_garbled_event_fails():
    with pytest.raises(RuntimeError):
        locking.events("event locked soon\n")


SETTLED = ("event settled 13041000.000 band 11 coarse 9 fine 30 vctrl 0.80112 phase_error_ps -3.10 "
           "timing_error_ps 1.20 ring_hz {}\n")


def test_settled_ratio_from_the_ring_frequency():
    assert locking.settled_ratio(SETTLED.format("7.500000e+08")) == pytest.approx(12.0)
    assert locking.settled_ratio(SETTLED.format("1.125000e+09")) == pytest.approx(18.0)


def test_settled_ratio_needs_a_readable_settled_event():
    with pytest.raises(RuntimeError, match="no settled event"):
        locking.settled_ratio(LOCK_LOG)
    with pytest.raises(RuntimeError, match="ring_hz"):
        locking.settled_ratio(SETTLED.format("fast"))
    with pytest.raises(RuntimeError, match="ring_hz"):
        locking.settled_ratio(SETTLED.replace(" ring_hz {}", "").format())


RELOCK_LOG = """\
event release 83000.000
event locked 12033000.000
event stop 13077000.000
event return 15089000.000 absence_ns 2000.0 return_ps 0.0 vctrl 0.90033 locked 0
event relocked 16593000.000
event stop 17637000.000
event return 19651000.000 absence_ns 2000.0 return_ps 2000.0 vctrl 0.90032 locked 0
event relocked 20643000.000
event stop 21687000.000
event return 23703000.000 absence_ns 2000.0 return_ps 4000.0 vctrl 0.90031 locked 0
event timeout 83703000.000
"""


def test_relocks_each_return():
    found = locking.relocks(RELOCK_LOG)
    assert found == [(2000.0, 0.0, pytest.approx(1.504)), (2000.0, 2000.0, pytest.approx(0.992)),
                     (2000.0, 4000.0, None)]


def test_relock_cut_off_by_the_end_of_the_log_gives_no_figure():
    text = RELOCK_LOG.split("event timeout")[0]
    assert locking.relocks(text)[-1] == (2000.0, 4000.0, None)


def test_garbled_return_fails():
    with pytest.raises(RuntimeError):
        locking.relocks(RELOCK_LOG.replace("return_ps 2000.0", "return_ps late"))
    with pytest.raises(RuntimeError):
        locking.relocks(RELOCK_LOG.replace("absence_ns 2000.0 ", ""))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_relock_in_both_orders(order):
    values = [(1.504, "N = 12"), (2.113, "N = 18"), (0.992, "N = 16")][::order]
    assert locking.worst(values) == (2.113, "N = 18")


def test_worst_with_a_missing_relock_is_none():
    assert locking.worst([(1.504, "N = 12"), (None, "N = 18")]) is None
    assert locking.worst([]) is None


# model/model.py and pll_model.sv

def test_step_decays_as_a_first_order_loop(tmp_path):
    # a delayed reference makes fb early, so DN is on for the whole error e while the
    # ring runs slow by Kvco Icp R = 195 MHz; the error shrinks by 1 - 0.195 a cycle
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    response = model.step_response(ideal_params(), 16, 200.0, 10, tmp_path, band=0)
    expected = [-200.0 * (1 - 0.195) ** k for k in range(10)]
    assert response == pytest.approx(expected, abs=1.0)


def test_ring_pole_spreads_each_correction_over_the_next_cycles(tmp_path):
    # through a 16 ns pole a short DN pulse slows the ring by a share 1 - a, a = exp(-1), of its
    # effect by the next edge and a share a^(m-1) (1 - a) in the m-th cycle after it
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    response = model.step_response(ideal_params(ring_pole_s=16e-9), 16, 200.0, 10, tmp_path, band=0)
    share, expected = np.exp(-1.0), [-200.0]
    for cycle in range(9):
        expected.append(expected[-1] - 0.195 * sum(error * share ** (cycle - index) * (1 - share)
                                                   for index, error in enumerate(expected)))
    assert response == pytest.approx(expected, abs=1.0)
    # a pole well inside a cycle leaves the first-order decay
    response = model.step_response(ideal_params(ring_pole_s=1e-9), 16, 200.0, 10, tmp_path, band=0)
    assert response == pytest.approx([-200.0 * (1 - 0.195) ** k for k in range(10)], abs=1.0)


def test_step_the_other_way_is_the_up_pulse_map(tmp_path):
    # an early reference makes UP, which with no divider delay also pulls in the fb edge
    # that ends it, so even the first edge shows e / (1 + 0.195)
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    response = model.step_response(ideal_params(divider_delay_s=0.0), 16, -200.0, 6, tmp_path, band=0)
    expected = [200.0 / 1.195 ** (k + 1) for k in range(6)]
    assert response == pytest.approx(expected, abs=1.0)


def test_step_at_low_n_uses_the_cut_pump(tmp_path):
    # N = 14 runs band 0 at 875 MHz, where 0.75 of the pump slows the ring by 146.25 MHz, so the
    # error shrinks by 1 - 146.25 / 875 a cycle (1 - 195 / 875 without the cut)
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    response = model.step_response(ideal_params(), 14, 200.0, 8, tmp_path, band=0)
    expected = [-200.0 * (1 - 146.25 / 875) ** k for k in range(8)]
    assert response == pytest.approx(expected, abs=1.0)


def test_model_with_a_ratio_above_one_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model.step_response(ideal_params(icp_low_ratio=1.5), 16, 200.0, 4, tmp_path, band=0)


def test_model_without_a_parameter_fails(tmp_path):
    params = ideal_params()
    del params["filter_r_ohm"]
    with pytest.raises(RuntimeError):
        model.step_response(params, 16, 200.0, 4, tmp_path, band=0)


def test_edges_without_fb_fail():
    with pytest.raises(RuntimeError):
        model.edge_errors("ref 16000.0\nref 32000.0\n")


# the pump's range and the pfd offset in pll_model.sv

def pump_params(**changes):
    return ideal_params(**dict({"filter_c1_f": 30e-12, "filter_c2_f": 1.3e-12, "vctrl_min_v": 0.07,
                                "vctrl_max_v": 1.62}, **changes))


def hold_run(tmp_path, text, up_ns=3000.0, down_ns=5000.0):
    """peak, floor, vctrl 200 ns after DN takes over from UP, and the final vctrl, of the hold bench."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    params = tmp_path / "params.txt"
    params.write_text(text)
    binary = tmp_path / "hold.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "pll_model.sv"),
                               str(CASES / "model_hold_tb.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    # a model that never leaves a limit steps there forever, so the run is bounded
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+up_ns={up_ns}",
                             f"+down_ns={down_ns}"], capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise RuntimeError(result.stdout + result.stderr)
    values = dict(line.split() for line in result.stdout.splitlines() if len(line.split()) == 2)
    return [float(values[name]) for name in ("peak", "floor", "after_switch", "end")]


def params_text(params):
    return "".join(f"{name} = {value!r}\n" for name, value in params.items())


def test_held_pump_stops_at_each_limit(tmp_path):
    params = pump_params()
    peak, floor, after_switch, end = hold_run(tmp_path, params_text(params))
    assert peak == pytest.approx(1.62, abs=1e-9)
    assert floor == pytest.approx(0.07, abs=1e-9)
    assert end == pytest.approx(0.07, abs=1e-9)
    # C1 has charged only to the limit, so 200 ns of DN pulls vctrl down by I R and the ramp at once
    c1, c2, r, current = 30e-12, 1.3e-12, 13000.0, -30e-6
    total, series = c1 + c2, c1 * c2 / (c1 + c2)
    expected = 1.62 + current * 200e-9 / total + c1 * current * r * series / c2 / total * (
        1 - math.exp(-200e-9 / (r * series)))
    assert after_switch == pytest.approx(expected, abs=0.03)


def test_held_pump_stops_at_swapped_limits(tmp_path):
    params = pump_params(vctrl_min_v=0.21, vctrl_max_v=1.75)
    peak, floor, _, end = hold_run(tmp_path, params_text(params))
    assert (peak, floor, end) == (pytest.approx(1.75, abs=1e-9), pytest.approx(0.21, abs=1e-9),
                                  pytest.approx(0.21, abs=1e-9))


@pytest.mark.parametrize("name", ["vctrl_min_v", "vctrl_max_v"])
def test_model_without_the_pump_range_fails(tmp_path, name):
    params = pump_params()
    del params[name]
    with pytest.raises(RuntimeError, match=name):
        hold_run(tmp_path, params_text(params), 100.0, 300.0)


@pytest.mark.parametrize("line", ["vctrl_max_v = 1.62V", "vctrl_max_v = high", "vctrl_max_v = 1.62 1.7",
                                  "vctrl_max_v ="])
def test_model_with_a_garbled_pump_range_fails(tmp_path, line):
    text = params_text(pump_params()).replace("vctrl_max_v = 1.62", line)
    with pytest.raises(RuntimeError, match="unreadable"):
        hold_run(tmp_path, text, 100.0, 300.0)


@pytest.mark.parametrize("low, high", [(1.62, 0.07), (0.07, 1.9), (0.95, 1.62)])
def test_model_with_a_range_outside_the_supply_or_the_preset_fails(tmp_path, low, high):
    with pytest.raises(RuntimeError, match="range"):
        hold_run(tmp_path, params_text(pump_params(vctrl_min_v=low, vctrl_max_v=high)), 100.0, 300.0)


@pytest.mark.parametrize("offset", [-40e-12, 40e-12])
def test_locked_error_sits_at_the_pfd_offset(tmp_path, offset):
    # the overlap of UP and DN carries offset x the current of the side that balances it, so the
    # loop settles with fb that far from ref; with the other side's current it would settle
    # 35 or 46 ps away
    params = ideal_params(pfd_reset_s=300e-12, pfd_offset_s=offset, icp_up_a=32e-6, icp_dn_a=28e-6)
    errors = model.phase_errors(params, 16, 0.0, 1, tmp_path, band=0)
    assert np.mean(errors[-20:]) == pytest.approx(offset * 1e12, abs=0.5)


def test_offset_without_a_reset_width_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model.step_response(ideal_params(pfd_offset_s=-20e-12), 16, 200.0, 4, tmp_path, band=0)


# the ring's fitted span in pll_model.sv

RING_TABLE_TB = """`timescale 1ps / 1fs
module ring_table_tb;
    logic fb, near, miss, late;
    real vctrl, ring_hz, phase_error_ps, timing_error_ps;
    logic [3:0] band;
    pll_model analog (.ref_clk(1'b0), .band, .n(5'd16), .coarse(4'd0), .fine(6'd0), .pump_en(1'b0), .pump_low(1'b0),
        .preset(1'b0), .inj_en(1'b0), .pd(1'b0), .fb, .near, .miss, .late, .vctrl, .ring_hz, .phase_error_ps,
        .timing_error_ps);
    initial begin
        #1000;
        for (int code = 0; code < 16; code++) begin
            band = code[3:0];
            #1;
            for (int k = 0; k <= 36; k++)
                $display("ring %0d %0d %0.6f %0.6f", code, k, analog.ring_frequency(0.05 * k), analog.ring_kvco(0.05 * k));
        end
        $finish;
    end
endmodule
"""

# UP held to the top of the pump's range, then DN to the bottom
RING_RAIL_TB = """`timescale 1ps / 1fs
module ring_rail_tb;
    logic fb, near, miss, late;
    real vctrl, ring_hz, phase_error_ps, timing_error_ps;
    pll_model analog (.ref_clk(1'b0), .band(4'd0), .n(5'd16), .coarse(4'd0), .fine(6'd0), .pump_en(1'b1),
        .pump_low(1'b0), .preset(1'b0), .inj_en(1'b0), .pd(1'b0), .fb, .near, .miss, .late, .vctrl, .ring_hz,
        .phase_error_ps, .timing_error_ps);
    initial begin
        force analog.up = 1'b1;
        force analog.dn = 1'b0;
        #3000000;
        $display("top %0.6f %0.6f %0.9f", ring_hz, analog.ring_kvco(analog.v_ring), vctrl);
        force analog.up = 1'b0;
        force analog.dn = 1'b1;
        #5000000;
        $display("bottom %0.6f %0.6f %0.9f", ring_hz, analog.ring_kvco(analog.v_ring), vctrl);
        $finish;
    end
endmodule
"""

# the logic closed around the model with one band forced from reset
FORCED_BAND_TB = """`timescale 1ps / 1fs
module forced_band_tb;
    logic ref_clk = 1'b0, rst_n = 1'b0, bus_wr = 1'b0;
    logic [2:0] bus_addr = 3'd0, state;
    logic [7:0] bus_wdata = 8'd0, bus_rdata;
    logic [3:0] band, coarse;
    logic [4:0] n;
    logic [5:0] fine;
    logic pump_en, pump_low, preset, inj_en, pd, locked, ref_lost, cal_fail, fb, near, miss, late;
    real vctrl, ring_hz, phase_error_ps, timing_error_ps;
    int forced, cycles;

    lowland_ctrl logic_block (.ref_clk, .fb, .rst_n, .near, .miss, .late, .bus_wr, .bus_addr, .bus_wdata, .bus_rdata,
        .band, .n, .coarse, .fine, .pump_en, .pump_low, .preset, .inj_en, .pd, .locked, .ref_lost, .cal_fail, .state);
    pll_model analog (.ref_clk, .band, .n, .coarse, .fine, .pump_en, .pump_low, .preset, .inj_en, .pd,
        .fb, .near, .miss, .late, .vctrl, .ring_hz, .phase_error_ps, .timing_error_ps);

    always #8000 ref_clk = ~ref_clk;

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        bus_addr = address;
        bus_wdata = data;
        bus_wr = 1'b1;
        @(negedge ref_clk);
        bus_wr = 1'b0;
    endtask

    always @(posedge locked) $display("locked %0.3f vctrl %0.6f band %0d", $realtime, vctrl, band);

    initial begin
        if (!$value$plusargs("band=%d", forced)) $fatal(1, "forced_band_tb: no +band");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "forced_band_tb: no +cycles");
        #83000 rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        write_register(3'd2, 8'(forced));
        write_register(3'd0, 8'b1011);
        repeat (cycles) @(posedge ref_clk);
        $display("end %0.6f %0.3f %0d %0d", vctrl, ring_hz, band, state);
        $finish;
    end
endmodule
"""


def model_run(tmp_path, bench, text, plusargs=(), logic=False):
    """Output of an inline bench around pll_model.sv; a failed build or run raises."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    source = tmp_path / "bench.sv"
    source.write_text(bench)
    params = tmp_path / "params.txt"
    params.write_text(text)
    sources = [ROOT / "model" / "pll_model.sv", source]
    if logic:
        sources += [ROOT / name for name in LOGIC]
    binary = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", *plusargs], capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise RuntimeError(result.stdout + result.stderr)
    return result.stdout


def test_model_ring_agrees_with_the_python_ring(tmp_path):
    text = params_text(curved_params())
    (tmp_path / "read.txt").write_text(text)
    ring = model.Ring(read_params(tmp_path / "read.txt"))
    lines = [line.split() for line in model_run(tmp_path, RING_TABLE_TB, text).splitlines()
             if line.startswith("ring ")]
    assert len(lines) == 16 * 37
    for _, band, step, frequency, kvco in lines:
        vctrl = 0.05 * int(step)
        assert float(frequency) == pytest.approx(ring.frequency(int(band), vctrl), rel=1e-12, abs=1e-6)
        assert float(kvco) == pytest.approx(ring.kvco(int(band), vctrl), rel=1e-9, abs=1e-3)
    flat = [line for line in lines if not 0.4 <= 0.05 * int(line[2]) <= 1.4]
    assert flat and all(float(kvco) == 0.0 for *_, kvco in flat)


def test_model_ring_held_at_each_rail(tmp_path):
    # the pump stops at 1.62 and 0.07 V, both beyond the fitted points at 1.4 and 0.4 V
    params = curved_params(**{"filter_c1_f": 30e-12, "filter_c2_f": 1.3e-12, "vctrl_min_v": 0.07,
                              "vctrl_max_v": 1.62})
    values = {words[0]: [float(word) for word in words[1:]]
              for words in map(str.split, model_run(tmp_path, RING_RAIL_TB, params_text(params)).splitlines())
              if words and words[0] in ("top", "bottom")}
    assert values["top"] == [pytest.approx(1.763e9, rel=1e-12), 0.0, pytest.approx(1.62, abs=1e-9)]
    assert values["bottom"] == [pytest.approx(1.247e9, rel=1e-12), 0.0, pytest.approx(0.07, abs=1e-9)]


def test_step_into_the_flat_region(tmp_path):
    # N = 14 runs band 0 at 875 MHz at 0.65 V, and each DN pulse puts vctrl 0.29 V lower, below the
    # bottom point at 0.4 V, where the ring holds 750 MHz; so the error shrinks by 1 - 125 / 875 a cycle
    # (1 - 146.25 / 875 with the span down to 0.3 V)
    params = ideal_params(ring_bottom_v=0.4, ring_f_b00_bottom_hz=0.75e9, ring_f_b15_bottom_hz=0.35e9)
    response = model.step_response(params, 14, 200.0, 8, tmp_path, band=0)
    assert response == pytest.approx([-200.0 * (1 - 125 / 875) ** k for k in range(8)], abs=1.0)


def forced_band_run(tmp_path, params, band=0, cycles=1500):
    """(vctrl at each rise of locked, final vctrl, final ring frequency) with the band forced."""
    output = model_run(tmp_path, FORCED_BAND_TB, params_text(params), [f"+band={band}", f"+cycles={cycles}"],
                       logic=True)
    locks = [float(line.split()[3]) for line in output.splitlines() if line.startswith("locked ")]
    end = next(line.split() for line in output.splitlines() if line.startswith("end "))
    return locks, float(end[1]), float(end[2])


def test_forced_band_locks_inside_its_span(tmp_path):
    locks, vctrl, _ = forced_band_run(tmp_path, pump_params())
    assert locks and all(0.85 < value < 0.95 for value in locks)
    assert 0.85 < vctrl < 0.95


def test_forced_band_beyond_its_span_does_not_lock(tmp_path):
    # band 0 runs 1.2 to 1.8 GHz over its fitted span, so N = 16 is out of its reach; the earlier model's
    # straight line past the low point reached 1 GHz at 0.067 V, inside the pump's range
    fast = pump_params(ring_f_b00_bottom_hz=1.2e9, ring_f_b00_low_hz=1.35e9, ring_f_b00_mid_hz=1.5e9,
                       ring_f_b00_high_hz=1.65e9, ring_f_b00_top_hz=1.8e9)
    locks, vctrl, frequency = forced_band_run(tmp_path, fast)
    assert locks == []
    assert vctrl < 0.3
    assert frequency == pytest.approx(1.2e9, rel=1e-12)


@pytest.mark.parametrize("name", ["ring_bottom_v", "ring_top_v", "ring_f_b00_top_hz", "ring_f_b15_bottom_hz"])
def test_model_without_a_ring_fit_point_fails(tmp_path, name):
    params = curved_params()
    del params[name]
    with pytest.raises(RuntimeError, match=name):
        model_run(tmp_path, RING_TABLE_TB, params_text(params))


def test_model_with_a_band_short_of_its_end_points_fails(tmp_path):
    params = curved_params()
    del params["ring_f_b08_bottom_hz"]
    with pytest.raises(RuntimeError, match="band 8 has 3 of the four"):
        model_run(tmp_path, RING_TABLE_TB, params_text(params))


@pytest.mark.parametrize("line, reason", [
    ("ring_f_b15_top_hz = fast", "unreadable"),
    ("ring_f_b15_top_hz = 8.39e8Hz", "unreadable"),
    ("ring_f_b15_top_hz = 6e8", "do not rise"),
    ("ring_top_v = 1.9", "inside the supply"),
])
def test_model_with_a_garbled_ring_fit_point_fails(tmp_path, line, reason):
    name = line.split()[0]
    text = "".join(f"{key} = {value!r}\n" if key != name else line + "\n" for key, value in curved_params().items())
    with pytest.raises(RuntimeError, match=reason):
        model_run(tmp_path, RING_TABLE_TB, text)
