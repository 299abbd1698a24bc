import pytest

from lowland import openloop as inject


def band(gap_steps, delta, number):
    return {"band": number, "inject_null_ps": 12.0, "detector_null_ps": 12.0 + gap_steps * 6.0,
            "null_gap_ps": gap_steps * 6.0, "null_gap_steps": abs(gap_steps), "fine_step_ps": 6.0,
            "delta": delta, "detector_kick_ps": -1.0, "width_ps": 240.0, "sweep": [(0.0, 0.0)]}


@pytest.mark.parametrize("gaps", [(0.2, 0.5, 1.4), (1.4, 0.5, 0.2), (0.5, 1.4, 0.2)])
def test_worst_null_gap_of_three_bands_in_any_order(gaps):
    by_divide = {12: band(gaps[0], 0.62, 13), 16: band(gaps[1], 0.55, 6), 18: band(-gaps[2], 0.48, 3)}
    figures = inject.band_figures(by_divide)
    assert figures["null_gap_steps"] == pytest.approx(1.4)
    assert figures["null_gap_steps_n18"] == pytest.approx(gaps[2])
    assert figures["null_gap_ps_n18"] == pytest.approx(-6.0 * gaps[2])


def test_unsuffixed_figures_are_n16s_band():
    by_divide = {12: band(0.1, 0.62, 13), 16: band(0.3, 0.55, 6), 18: band(0.2, 0.48, 3)}
    figures = inject.band_figures(by_divide)
    assert figures["delta"] == pytest.approx(0.55)
    assert figures["band"] == 6
    assert figures["delta_n12"] == pytest.approx(0.62)
    assert figures["delta_n18"] == pytest.approx(0.48)
    assert figures["band_n12"] == 13
    assert figures["sweep"] == [(0.0, 0.0)]


def test_band_figures_refuse_a_missing_band_or_figure():
    with pytest.raises(KeyError):
        inject.band_figures({12: band(0.1, 0.6, 13), 18: band(0.2, 0.5, 3)})
    garbled = band(0.1, 0.6, 13)
    del garbled["delta"]
    with pytest.raises(KeyError):
        inject.band_figures({12: garbled, 16: band(0.3, 0.55, 6), 18: band(0.2, 0.48, 3)})
