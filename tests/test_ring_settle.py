import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
PS = 1e-12
PERIOD = 800 * PS
CHANGE = 32 * NS


def troughs(slow):
    # 20 cycles of 1.6 ns ahead of the change, then slow cycles 1% long and 600 settled ones
    before = CHANGE - 1.6 * NS * np.arange(20, 0, -1)
    lengths = np.concatenate([np.full(slow, 1.01 * PERIOD), np.full(600, PERIOD)])
    return np.concatenate([before, CHANGE + np.concatenate([[0], np.cumsum(lengths)])])


def table(starts, vdd=1.8, step=25 * PS, moving=4):
    # out rises through mid supply a quarter of the way through each cycle, whose phase runs
    # from trough to trough
    time = np.arange(0, starts[-1], step)
    phase = np.interp(time, starts, 2 * np.pi * np.arange(len(starts)))
    columns = {"v(out)": vdd / 2 - 0.4 * vdd * np.cos(phase)}
    for bit in range(4):
        fall = np.clip((time - CHANGE) / (50 * PS) + 0.5, 0, 1) if bit < moving else np.zeros(len(time))
        columns[f"v(band{bit})"] = vdd * (1 - fall)
    return time, columns


def write(folder, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .9e}" for value in row) for row in rows]
    (folder / "settle.txt").write_text("\n".join(lines) + "\n")


def run_script(folder, vdd="1.8"):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_VDD", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ring_settle.py")], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


@pytest.mark.parametrize("vdd, moving", [("1.8", 4), ("1.71", 1)])
def test_script_counts_the_slow_cycles(tmp_path, vdd, moving):
    starts = troughs(37)
    write(tmp_path, *table(starts, float(vdd), moving=moving))
    result = run_script(tmp_path, vdd)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # the last slow cycle's rise comes a quarter of a cycle after its start
    assert values["band_settle_cycles"] == 37
    assert values["band_settle_ns"] == pytest.approx((starts[57] + PERIOD / 4 - CHANGE) / NS, abs=1e-3)
    assert values["band_settle_period_ps"] == pytest.approx(800, abs=1e-3)
    assert values["band_settle_run_cycles"] == 636


def test_script_fails_without_its_folder_or_supply(tmp_path):
    write(tmp_path, *table(troughs(37)))
    assert run_script(None).returncode != 0
    assert run_script(tmp_path, vdd=None).returncode != 0
    assert run_script(tmp_path, vdd="1.8V").returncode != 0


def test_script_fails_on_a_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0 and "settle.txt" in result.stderr


def garble(text, how):
    lines = text.splitlines()
    if how == "empty":
        return ""
    if how == "short":
        return "\n".join(lines[:4000]) + "\n"
    if how == "cut":
        return "\n".join(lines[:-1] + [lines[-1].rsplit(" ", 2)[0]]) + "\n"
    if how == "nan":
        words = lines[9000].split()
        return "\n".join(lines[:9000] + [" ".join(words[:1] + ["nan"] + words[2:])] + lines[9001:]) + "\n"
    if how == "header":
        return "\n".join(lines[1:]) + "\n"
    raise ValueError(how)


@pytest.mark.parametrize("how", ["empty", "short", "cut", "nan", "header"])
def test_script_fails_on_a_garbled_file(tmp_path, how):
    write(tmp_path, *table(troughs(37)))
    path = tmp_path / "settle.txt"
    path.write_text(garble(path.read_text(), how))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "band_settle_cycles" not in result.stdout


def test_script_fails_without_a_band_change(tmp_path):
    write(tmp_path, *table(troughs(37), moving=0))
    result = run_script(tmp_path)
    assert result.returncode != 0 and "band line" in result.stderr


def test_script_fails_without_out(tmp_path):
    time, columns = table(troughs(37))
    del columns["v(out)"]
    write(tmp_path, time, columns)
    assert run_script(tmp_path).returncode != 0


def test_script_fails_when_the_run_ends_unsettled(tmp_path):
    # every cycle after the change 0.002% shorter than the one before it
    lengths = 1.01 * PERIOD * (1 - 2e-5) ** np.arange(640)
    starts = np.concatenate([troughs(0)[:21], CHANGE + np.cumsum(lengths)])
    write(tmp_path, *table(starts))
    result = run_script(tmp_path)
    assert result.returncode != 0 and "settles" in result.stderr
    assert "band_settle_cycles" not in result.stdout
