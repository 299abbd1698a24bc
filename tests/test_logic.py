import pytest

from lowland import logic

CASE = """  lock_time_us = 11.957
  locked: state 4 band 6 n 16 coarse 8 fine 24 steps 35 cal_fail 0 inj_en 1 vctrl 0.8904
  miss: after lock: lock or TRACK lost in 3 of 320 cycles at 14.1 us
  miss: N not taken at 14.2 us
checks_failed = 2
logic_tb.sv:456: $finish called at 18152000000 (1fs)
"""


def test_case_count_and_misses():
    failed, misses = logic.parse_case(CASE)
    assert failed == 2
    assert misses == ["after lock: lock or TRACK lost in 3 of 320 cycles at 14.1 us", "N not taken at 14.2 us"]


def test_clean_case():
    assert logic.parse_case("  lock_time_us = 12.0\nchecks_failed = 0\n") == (0, [])


@pytest.mark.parametrize("text", [
    "",
    "  lock_time_us = 12.0\n",
    "checks_failed = 0\nchecks_failed = 0\n",
    "checks_failed = none\n",
    "checks_failed = -1\n",
    "checks_failed = 1\n  miss: one\n  miss: two\n",
])
def test_case_output_that_must_fail(text):
    with pytest.raises(logic.BenchError):
        logic.parse_case(text)


def test_codes_of_the_calibrated_lock():
    codes = logic.parse_codes(CASE)
    assert codes == {"band": 6, "coarse": 8, "fine": 24, "steps": 35, "vctrl": pytest.approx(0.8904)}


@pytest.mark.parametrize("text", [
    "checks_failed = 0\n",
    "  locked: state 4 band 6 n 16 coarse 8 fine 32 steps 31 cal_fail 1 inj_en 0 vctrl 0.8904\n",
    "  locked: state 4 band 6 n 16 coarse 8 fine ten steps 35 cal_fail 0 inj_en 1 vctrl 0.8904\n",
])
def test_codes_that_must_fail(text):
    with pytest.raises(logic.BenchError):
        logic.parse_codes(text)


def test_carry_starts_known():
    # aligned at tap 8, fine 24, 35 steps a tap: code 94 at tap 6 and -11 at tap 9
    assert logic.carry_starts(8, 24, 35) == [(6, 60, 1), (9, 3, -1)]


def test_carry_starts_other_side():
    # with the aligned fine code high, one tap below is enough upward and three above downward
    assert logic.carry_starts(5, 60, 32) == [(4, 60, 1), (8, 3, -1)]


def test_carry_starts_margin():
    # 36 + 33 = 69 and 36 - 33 = 3 stay within the tap plus margin, so both starts are two taps away
    assert logic.carry_starts(8, 36, 33) == [(6, 60, 1), (10, 3, -1)]
    # 37 + 33 = 70 clears the margin by one step, so one tap is enough upward
    assert logic.carry_starts(8, 37, 33) == [(7, 60, 1), (10, 3, -1)]


def test_carry_starts_at_the_ends():
    assert logic.carry_starts(0, 24, 35) == [(1, 3, -1)]
    assert logic.carry_starts(15, 60, 32) == [(14, 60, 1)]


@pytest.mark.parametrize("codes", [(8, 24, 0), (8, 24, 64), (8, 64, 35), (16, 24, 35), (-1, 24, 35)])
def test_carry_starts_out_of_range(codes):
    with pytest.raises(ValueError):
        logic.carry_starts(*codes)


def test_start_phase():
    assert logic.start_phase(16, 1e9, 0.576e-9) == pytest.approx(16 - 23.424)
    assert logic.start_phase(12, 0.75e9, 0.5e-9) == pytest.approx(12 - 23.5 * 0.75)


def test_params_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# fitted at tt\nvdd = 1.8\ndivider_delay_s = 5.76e-10\n")
    assert logic.read_params(path) == {"vdd": 1.8, "divider_delay_s": pytest.approx(5.76e-10)}


@pytest.mark.parametrize("text", ["vdd 1.8\n", "vdd = fast\n"])
def test_params_file_garbled(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises((logic.BenchError, ValueError)):
        logic.read_params(path)


def test_params_file_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic.read_params(tmp_path / "none.txt")


def test_searched_case_without_a_cold_band(tmp_path, capsys):
    bench = logic.Bench(tmp_path)
    logic.run_searched(bench, "bandloss_ss", tmp_path / "none.vvp", [], None)
    assert bench.results == [("bandloss_ss", 1, ["no cold band"])]
    assert "case bandloss_ss: fail (1)" in capsys.readouterr().out


def test_searched_case_passes_the_band(tmp_path, monkeypatch):
    bench = logic.Bench(tmp_path)
    calls = []
    monkeypatch.setattr(bench, "run", lambda label, image, plusargs: calls.append((label, plusargs)))
    logic.run_searched(bench, "release_in_lock", tmp_path / "logic.vvp", ["case=release"], {0})
    logic.run_searched(bench, "bandloss_ff", tmp_path / "logic.vvp", ["case=bandloss"], {13, 12})
    assert calls == [("release_in_lock", ["case=release", "bands=1"]),
                     ("bandloss_ff", ["case=bandloss", f"bands={(1 << 12) | (1 << 13)}"])]


def test_band_mask_sets_one_bit_a_band():
    assert logic.band_mask({12, 13}) == (1 << 12) | (1 << 13)
    assert logic.band_mask([6]) == 64 and logic.band_mask([6, 6]) == 64


def test_band_mask_out_of_range_fails():
    with pytest.raises(ValueError):
        logic.band_mask({16})
    with pytest.raises(ValueError):
        logic.band_mask({-1, 3})
