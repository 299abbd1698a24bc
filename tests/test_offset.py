import subprocess
import sys
from pathlib import Path

import pytest

from lowland.offset import read_sample, report, summary

ROOT = Path(__file__).resolve().parents[1]


def log(offset="12.5", quiet="1.6983", counts=(100,) * 32):
    lines = ["Circuit: * run at tt, 1.8 v, 27 c"]
    lines += [f"Total iterations = {count}" for count in counts]
    lines += [f"offset_mv = {offset}", f"offset_off_mv = {quiet}"]
    return "\n".join(lines) + "\n"


def sample(offset, quiet=1.7, iterations=3200):
    return {"offset_mv": offset, "offset_off_mv": quiet, "iterations": iterations}


# one run's log

def test_reads_a_run():
    counts = [9253] + [9434] * 30 + [9000]
    assert read_sample(log("-43.7004", counts=counts)) == {
        "offset_mv": -43.7004, "offset_off_mv": 1.6983, "iterations": 9253 + 9434 * 30 + 9000}


def test_garbled_offset_fails():
    with pytest.raises(ValueError):
        read_sample(log("4.3.7"))


def test_nan_offset_fails():
    with pytest.raises(ValueError):
        read_sample(log("nan"))


def test_missing_offset_fails():
    text = log().replace("offset_mv = 12.5\n", "offset outside the search range\n")
    with pytest.raises(ValueError, match="offset_mv printed 0 times"):
        read_sample(text)


def test_offset_printed_twice_fails():
    with pytest.raises(ValueError, match="2 times"):
        read_sample(log() + "offset_mv = 3.0\n")


def test_missing_iteration_count_fails():
    with pytest.raises(ValueError, match="31 iteration counts"):
        read_sample(log(counts=(100,) * 31))


def test_garbled_iteration_count_fails():
    with pytest.raises(ValueError, match="unreadable"):
        read_sample(log(counts=(100,) * 31 + ("1O0",)))


# spread over samples

def test_known_mean_and_sigma():
    result = summary([sample(10.0), sample(20.0), sample(30.0)])
    assert result["offset_mean_mv"] == pytest.approx(20.0)
    assert result["offset_sigma_mv"] == pytest.approx(10.0)
    assert result["offset_spread_mv"] == pytest.approx(20.0)
    assert result["iterations"] == 9600


def test_sign_of_the_mean_follows_the_offsets():
    result = summary([sample(-10.0), sample(-30.0)])
    assert result["offset_mean_mv"] == pytest.approx(-20.0)
    assert result["offset_sigma_mv"] == pytest.approx(14.1421, abs=1e-4)


def test_spread_in_either_order():
    ascending = summary([sample(-5.0), sample(1.0), sample(40.0)])
    descending = summary([sample(40.0), sample(1.0), sample(-5.0)])
    assert ascending["offset_spread_mv"] == descending["offset_spread_mv"] == pytest.approx(45.0)
    assert ascending["offset_sigma_mv"] == pytest.approx(descending["offset_sigma_mv"])


def test_spread_with_the_switch_off_fails():
    with pytest.raises(ValueError, match="switch off"):
        summary([sample(10.0, quiet=1.7), sample(20.0, quiet=1.8)])


def test_no_spread_with_the_switch_on_fails():
    with pytest.raises(ValueError, match="switch on"):
        summary([sample(1.7), sample(1.7)])


def test_one_sample_fails():
    with pytest.raises(ValueError):
        summary([sample(10.0)])


# logs of a run with samples

def write_runs(folder, offsets, corner="tt"):
    for number, offset in enumerate(offsets, 1):
        run = folder / "spec" / "bbpd_mismatch" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(log(offset))


def test_report_lists_every_sample(tmp_path):
    write_runs(tmp_path, ["10", "20", "30"])
    text = report(tmp_path, "tt", 3)
    assert "sample 3: offset_mv = 30.0000, offset_off_mv = 1.6983, iterations = 3200" in text
    assert "offset_sigma_mv = 10.0000" in text
    assert "offset_off_spread_mv = 0.0000" in text


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, ["10", "20"])
    with pytest.raises(FileNotFoundError, match="sample 3"):
        report(tmp_path, "tt", 3)


def test_wrong_corner_fails(tmp_path):
    write_runs(tmp_path, ["10", "20"], corner="ss")
    with pytest.raises(FileNotFoundError):
        report(tmp_path, "tt", 2)


def test_script_exits_non_zero_on_a_garbled_run(tmp_path):
    write_runs(tmp_path, ["10", "2x0"])
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "bbpd_spread.py"), str(tmp_path), "tt", "2"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "bbpd_spread" in result.stderr
