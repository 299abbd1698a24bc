import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
TIN = 0.5e-9
RAMP = 60e-12
HIGH = 5


def check_block(text):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip() == "let settle = 16*tin")
    end = next(i for i in range(start, len(lines)) if lines[i].strip().startswith("let ratio ="))
    return "\n".join(lines[start:end])


def pulses(n, periods=None, rise=RAMP, fall=RAMP):
    """fb pulses (start of rise, start of fall, rise ramp, fall ramp), one every n input periods."""
    periods = periods or [n] * 8
    edge, out = 2 * TIN, []
    for period in periods:
        out.append((edge, edge + HIGH * TIN, rise, fall))
        edge += period * TIN
    return out


def waveform(edges, runts=(), dips=()):
    points = [(0.0, 0.0)]
    for rise, fall, rise_ramp, fall_ramp in edges:
        points += [(rise, 0.0), (rise + rise_ramp, VDD), (fall, VDD), (fall + fall_ramp, 0.0)]
    for time, level in runts:
        points += [(time, 0.0), (time + RAMP, level), (time + 2 * RAMP, 0.0)]
    for time, level in dips:
        points += [(time, VDD), (time + RAMP, level), (time + 2 * RAMP, VDD)]
    points.append((1e-6, 0.0))
    points.sort()
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def run_check(tmp_path, n, edges, runts=(), dips=()):
    stop = 0.2e-9 + (3 * n + 17) * TIN
    deck = "\n".join([
        "divider bench check on a known fb",
        f"vfb fb 0 pwl({waveform(edges, runts, dips)})",
        "rfb fb 0 1meg",
        ".control",
        "set num_threads=1",
        f"let tin = {TIN}",
        f"let bits = {n}",
        f"let vmid = {VDD / 2}",
        f"let vlow = {0.2 * VDD}",
        f"let vhigh = {0.8 * VDD}",
        f"tran {TIN / 25} {stop} 0 {TIN / 25}",
        check_block((ROOT / "benches" / "divider.sp").read_text()),
        'echo "bad = $&bad"',
        'echo "first = $&first"',
        'echo "last = $&last"',
        'echo "slowest = $&slowest"',
        ".endc", ".end", ""])
    (tmp_path / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    values = dict(re.findall(r"(?m)^(bad|first|last|slowest) = (\S+)$", result.stdout))
    assert set(values) == {"bad", "first", "last", "slowest"}, result.stdout[-2000:]
    return {name: float(value) for name, value in values.items()}


def test_clean_ratio_counts_right(tmp_path):
    values = run_check(tmp_path, 12, pulses(12))
    assert values["bad"] == 0
    assert (values["last"] - values["first"]) / (2 * TIN) == pytest.approx(12, abs=0.01)
    # 20 to 80% of a linear ramp
    assert values["slowest"] == pytest.approx(0.6 * RAMP, rel=0.1)


@pytest.mark.parametrize("period", [11, 13])
def test_one_period_off_is_wrong(tmp_path, period):
    assert run_check(tmp_path, 12, pulses(12, [period] * 8))["bad"] > 0


def test_single_long_period_is_wrong(tmp_path):
    assert run_check(tmp_path, 12, pulses(12, [12, 12, 12, 13, 12, 12, 12, 12]))["bad"] > 0


def test_runt_in_low_phase_is_wrong(tmp_path):
    edges = pulses(12)
    runt = (edges[2][0] + 9 * TIN, 0.3 * VDD)
    assert run_check(tmp_path, 12, edges, runts=[runt])["bad"] > 0


def test_dip_in_high_phase_is_wrong(tmp_path):
    edges = pulses(12)
    dip = (edges[2][0] + 2 * TIN, 0.7 * VDD)
    assert run_check(tmp_path, 12, edges, dips=[dip])["bad"] > 0


def test_runt_before_settling_is_ignored(tmp_path):
    assert run_check(tmp_path, 12, pulses(12), runts=[(9 * TIN, 0.3 * VDD)])["bad"] == 0


def test_missing_fb_is_wrong(tmp_path):
    assert run_check(tmp_path, 12, [])["bad"] > 0


@pytest.mark.parametrize("rise, fall", [(150e-12, RAMP), (RAMP, 150e-12)])
def test_slowest_edge_in_either_direction(tmp_path, rise, fall):
    values = run_check(tmp_path, 12, pulses(12, rise=rise, fall=fall))
    assert values["bad"] == 0
    assert values["slowest"] == pytest.approx(0.6 * 150e-12, rel=0.1)


def test_deck_without_check_fails():
    with pytest.raises(StopIteration):
        check_block("divider ratios\n.control\n.endc\n.end\n")
