import importlib.util
import subprocess
import sys

import pytest

from lowland import ROOT

SCRIPT = ROOT / "benches" / "converge.py"
spec = importlib.util.spec_from_file_location("converge", SCRIPT)
converge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converge)

CONFIG = """
[[spec]]
name = "lock_hold"
figure = "loop.lock_drift_ps"
max = 5

[[spec]]
name = "band_low"
figure = "loop.preset_band"
min = 2
max = 12

[[spec]]
name = "timing_error"
figure = "loop.timing_error_ps"
stretch = true

[[spec]]
name = "range_high"
figure = "ring.fmax_mhz"
min = 1125
"""

SIGNOFF = """preset_band = 7
preroll_freq_errors_mhz: -10.940 0.350 -0.096
lock_drift_ps = 4.46
timing_error_ps = -0.12
decisions: 1111
session lock: 85561 iterations, 21085 time points, 643 transistors
iteration_transistors_m = 124.0
"""

FINER = """preset_band = 7
preroll_freq_errors_mhz: -10.000 0.300 -0.090
lock_drift_ps = 3.50
timing_error_ps = 0.34
decisions: 1111
session lock: 160000 iterations, 40000 time points, 643 transistors
iteration_transistors_m = 212.0
"""


def run_folder(path, output, console="loop tt: lock_drift_ps=4.46\n"):
    log = path / "spec" / "loop" / "tt"
    log.mkdir(parents=True)
    (log / "command.log").write_text(output)
    (path / "sim.log").write_text(console)
    return path


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(CONFIG)
    return path


def compared(tmp_path, config, signoff, finer):
    rows = converge.loop_rows(config)
    return converge.compare(converge.run_figures(run_folder(tmp_path / "signoff", signoff)),
                            converge.run_figures(run_folder(tmp_path / "finer", finer)), rows)


def test_changes_and_same_verdicts(tmp_path, config):
    lines, problems = compared(tmp_path, config, SIGNOFF, FINER)
    assert problems == []
    table = {line.split()[0]: line.split()[1:] for line in lines if line.strip()}
    assert [float(word) for word in table["lock_drift_ps"]] == pytest.approx([4.46, 3.50, -0.96])
    assert [float(word) for word in table["timing_error_ps"]] == pytest.approx([-0.12, 0.34, 0.46])
    assert [float(word) for word in table["iteration_transistors_m"]] == pytest.approx([124.0, 212.0, 88.0])
    assert [float(word) for word in table["preset_band"]] == [7, 7, 0]
    assert table["lock_hold"] == ["lock_drift_ps", "<=", "5", "pass", "pass", "same"]
    assert table["band_low"] == ["preset_band", "2", "to", "12", "pass", "pass", "same"]
    assert "timing_error" not in table and "range_high" not in table
    assert "preroll_freq_errors_mhz:" not in table and "session" not in table


def test_rows_come_from_the_limits_and_their_include(tmp_path):
    (tmp_path / "limits.toml").write_text(CONFIG)
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "loop_count"\n'
                   'figure = "loop.iteration_transistors_m"\nmax = 100\n')
    rows = {row["name"]: row for row in converge.loop_rows(top)}
    assert sorted(rows) == ["band_low", "lock_hold", "loop_count"]
    assert (rows["band_low"]["low"], rows["band_low"]["high"]) == (2, 12)
    assert (rows["loop_count"]["low"], rows["loop_count"]["high"]) == (None, 100)


@pytest.mark.parametrize("signoff_drift, finer_drift, verdicts", [
    ("4.46", "5.20", ("pass", "miss")),
    ("5.20", "4.46", ("miss", "pass")),
])
def test_verdict_flip_in_either_direction_fails(tmp_path, config, signoff_drift, finer_drift, verdicts):
    lines, problems = compared(tmp_path, config, SIGNOFF.replace("4.46", signoff_drift),
                               FINER.replace("3.50", finer_drift))
    row = next(line.split() for line in lines if line.startswith("lock_hold"))
    assert row[-3:] == [*verdicts, "differs"]
    assert problems == [f"row lock_hold: {verdicts[0]} at sign-off's step, {verdicts[1]} at the finer one"]


@pytest.mark.parametrize("band, verdicts", [("1", ("miss", "pass")), ("13", ("miss", "pass"))])
def test_both_bounds_of_a_row(tmp_path, config, band, verdicts):
    _, problems = compared(tmp_path, config, SIGNOFF.replace("preset_band = 7", f"preset_band = {band}"), FINER)
    assert problems == [f"row band_low: {verdicts[0]} at sign-off's step, {verdicts[1]} at the finer one"]


@pytest.mark.parametrize("which", ["signoff", "finer"])
def test_figure_missing_from_one_run_fails(tmp_path, config, which):
    outputs = {"signoff": SIGNOFF, "finer": FINER}
    outputs[which] = outputs[which].replace("timing_error_ps", "# timing")
    _, problems = compared(tmp_path, config, outputs["signoff"], outputs["finer"])
    other = "finer" if which == "signoff" else "sign-off"
    assert problems == [f"timing_error_ps is printed only by the {other} run"]


def test_row_figure_missing_from_both_runs_fails(tmp_path, config):
    _, problems = compared(tmp_path, config, SIGNOFF.replace("lock_drift", "drift"), FINER.replace("lock_drift", "drift"))
    assert problems == ["row lock_hold: lock_drift_ps is missing from the sign-off and finer run"]


@pytest.mark.parametrize("line", ["lock_drift_ps = 4.4x", "lock_drift_ps = ", "lock_drift_ps = nan",
                                  "preset_band = 8"])
def test_garbled_output_fails(tmp_path, line):
    folder = run_folder(tmp_path / "run", SIGNOFF.replace("lock_drift_ps = 4.46", line))
    with pytest.raises(ValueError, match="not a finite number|printed twice"):
        converge.run_figures(folder)


def test_crashed_bench_fails(tmp_path):
    output = SIGNOFF.split("lock_drift")[0] + "Traceback (most recent call last):\nRuntimeError: ngspice failed in lock\n"
    folder = run_folder(tmp_path / "run", output,
                        console="loop tt: the command of bench loop exited with 1: RuntimeError\n")
    with pytest.raises(ValueError, match="did not finish"):
        converge.run_figures(folder)
    (folder / "sim.log").write_text("loop tt: preset_band=7\n")
    with pytest.raises(ValueError, match="crashed"):
        converge.run_figures(folder)


def test_run_without_output_fails(tmp_path):
    folder = run_folder(tmp_path / "run", SIGNOFF)
    (folder / "sim.log").unlink()
    with pytest.raises(ValueError, match="no sim.log"):
        converge.run_figures(folder)
    (folder / "sim.log").write_text("")
    (folder / "spec" / "loop" / "tt" / "command.log").unlink()
    with pytest.raises(ValueError, match="0 loop bench outputs"):
        converge.run_figures(folder)


def test_script_exits_non_zero_on_a_flip(tmp_path, config):
    run_folder(tmp_path / "signoff", SIGNOFF)
    run_folder(tmp_path / "finer", FINER.replace("3.50", "5.20"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "signoff"), str(tmp_path / "finer"),
                             "--config", str(config)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "row lock_hold: pass at sign-off's step, miss at the finer one" in result.stderr
    assert "lock_drift_ps" in result.stdout
