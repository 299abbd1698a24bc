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
