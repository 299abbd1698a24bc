import subprocess
import sys

import pytest

from lowland import ROOT


def test_installed_package_is_this_checkout(tmp_path):
    result = subprocess.run([sys.executable, "-c", "import lowland; print(lowland.ROOT)"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(ROOT)


@pytest.mark.parametrize("script", ["benches/loop.py", "benches/inject.py", "model/params.py"])
def test_scripts_import_the_package_from_the_project_root(script):
    result = subprocess.run([sys.executable, script, "--help"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("usage:")


def test_print_figures_writes_one_line_a_figure_then_the_cpu(capsys):
    from lowland.corner import print_figures

    print_figures({"kick_ps": 0.44213, "band": 5, "delta": 1234567.0})
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["kick_ps = 0.4421", "band = 5", "delta = 1.235e+06"]
    assert len(lines) == 4 and lines[3].startswith("cpu_min = ")
    float(lines[3].split(" = ")[1])
