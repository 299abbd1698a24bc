import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "delayline.sp"

NS = 1e-9
PS = 1e-12
CYCLES = 81
EDGE = 40 * PS


def reference_rise(cycle):
    return 1 * NS + 16 * NS * cycle


def line_delays(fine_steps, base=0.8 * NS, tap=150 * PS):
    # cycle 0 is the warm-up, 1 to 16 step the tap, 17 to 80 step the fine code at tap 8
    delays = [base + 0.1 * NS]
    delays += [base + tap * code for code in range(16)]
    fine = base + tap * 8
    delays.append(fine)
    for step in fine_steps:
        fine += step
        delays.append(fine)
    return delays


def pwl(name, nodes, rises, falls, high=True):
    low, top = (0, 1.8) if high else (1.8, 0)
    points = [(0, low)]
    for rise, fall in zip(rises, falls):
        points += [(rise - EDGE / 2, low), (rise + EDGE / 2, top), (fall - EDGE / 2, top), (fall + EDGE / 2, low)]
    text = " ".join(f"{time:.6e} {value}" for time, value in points)
    return f"{name} {nodes} pwl({text})"


def deck(delays, drop=None, inverted=False, clear=2.5 * NS):
    rises = [reference_rise(cycle) for cycle in range(CYCLES)]
    falls = [rise + 8 * NS for rise in rises]
    dref_rises = [rise + delay for rise, delay in zip(rises, delays)]
    dref_falls = [max(fall, rise) + 0.2 * NS for fall, rise in zip(falls, dref_rises)]
    if drop is not None:
        del dref_rises[drop], dref_falls[drop]
    control = BENCH.read_text().split(".control", 1)[1].split(".endc", 1)[0]
    lines = [
        "synthetic delay line",
        ".param vdd=1.8",
        ".csparam vsup={vdd}",
        pwl("vref", "ref 0", rises, falls),
        pwl("vdref", "dref 0", dref_rises, dref_falls, high=not inverted),
        "rref ref 0 1meg",
        "rdref dref 0 1meg",
        # 0.18 mW drawn from the line's own supply
        "vline line_supply 0 {vdd}",
        "rline line_supply 0 18k",
        ".subckt lastTap",
        pwl("vtap", "tap15 0", [rise + 2 * NS for rise in rises], [fall + clear for fall in falls]),
        "rtap tap15 0 1meg",
        ".ends",
        "xline lastTap",
        ".control" + control + ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(text, tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    figures = {name: float(value) for name, value in
               re.findall(r"^\s*(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}
    steps = [float(value) for value in re.findall(r"fine step to code \d+: ([-+0-9.eE]+) ps", result.stdout)]
    return figures, steps, result.stdout


def fine_steps(changes):
    steps = [6 * PS] * 63
    for code, step in changes.items():
        steps[code - 1] = step
    return steps


def test_known_line(tmp_path):
    steps = fine_steps({16: 4 * PS, 32: 9 * PS})
    figures, printed, _ = run(deck(line_delays(steps)), tmp_path)
    assert figures["delay0_ns"] == pytest.approx(0.8, abs=1e-4)
    assert figures["range_ns"] == pytest.approx(2.25, abs=1e-4)
    assert figures["tap_ps"] == pytest.approx(150, abs=0.05)
    assert figures["tap_min_ps"] == pytest.approx(150, abs=0.05)
    assert figures["tap_max_ps"] == pytest.approx(150, abs=0.05)
    assert figures["fine_min_ps"] == pytest.approx(4, abs=0.02)
    assert figures["fine_max_ps"] == pytest.approx(9, abs=0.02)
    assert figures["fine_mean_ps"] == pytest.approx(sum(steps) / 63 / PS, abs=0.02)
    assert figures["fine_span_taps"] == pytest.approx(sum(steps) / (150 * PS), abs=1e-3)
    assert figures["delay_8_32_ns"] == pytest.approx((0.8 * NS + 1.2 * NS + sum(steps[:32])) / NS, abs=1e-4)
    assert figures["repeat_ps"] == pytest.approx(0, abs=0.02)
    assert figures["clear_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(0.18, rel=1e-3)
    assert len(printed) == 63
    assert printed[15] == pytest.approx(4, abs=0.02)
    assert printed[31] == pytest.approx(9, abs=0.02)


def test_extremes_in_the_other_order(tmp_path):
    steps = fine_steps({5: 10 * PS, 40: 2 * PS})
    figures, _, _ = run(deck(line_delays(steps)), tmp_path)
    assert figures["fine_min_ps"] == pytest.approx(2, abs=0.02)
    assert figures["fine_max_ps"] == pytest.approx(10, abs=0.02)


def test_a_negative_step_is_printed_as_negative(tmp_path):
    steps = fine_steps({16: -3 * PS})
    figures, _, _ = run(deck(line_delays(steps)), tmp_path)
    assert figures["fine_min_ps"] == pytest.approx(-3, abs=0.02)


def test_a_missing_edge_fails(tmp_path):
    figures, _, output = run(deck(line_delays(fine_steps({})), drop=40), tmp_path)
    assert "delay line bench:" in output
    assert not figures


def test_an_inverted_dref_fails(tmp_path):
    figures, _, output = run(deck(line_delays(fine_steps({})), inverted=True), tmp_path)
    assert "delay line bench:" in output
    assert not figures


def test_an_edge_after_the_reference_falls_fails(tmp_path):
    delays = line_delays(fine_steps({}))
    delays[30] = 8.5 * NS
    figures, _, output = run(deck(delays), tmp_path)
    assert "delay line bench:" in output
    assert not figures
