import os
import subprocess
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "ring_layout.py"

# a 10 x 4 um cell: diffusion on the left half, first metal on the right, one port label
CELL = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tiny")
top.shapes(layout.layer(65, 20)).insert(db.DBox(0, 0, 5, 4))
top.shapes(layout.layer(68, 20)).insert(db.DBox(5, 0, 10, 4))
if sys.argv[2] == "labelled":
    top.shapes(layout.layer(68, 5)).insert(db.DText("vdd", 7.5, 2))
layout.write(sys.argv[1])
"""

PIXELS = """
import sys
import klayout.lay as lay
image = lay.PixelBuffer.read_png(sys.argv[1])
x, y = int(sys.argv[2]), int(sys.argv[3])
print(image.width(), image.height(), "%06x" % (image.pixel(x, y) & 0xFFFFFF))
"""


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, and the layout picture needs KLayout's Python module")
    return python


def draw(gds, png):
    return subprocess.run([klayout_python(), str(SCRIPT), str(gds), str(png)], capture_output=True, text=True)


def make_cell(path, kind):
    subprocess.run([klayout_python(), "-c", textwrap.dedent(CELL), str(path), kind], check=True)


def test_missing_gds_fails(tmp_path):
    result = draw(tmp_path / "ring.gds", tmp_path / "ring.png")
    assert result.returncode != 0
    assert "no GDS" in result.stderr
    assert not (tmp_path / "ring.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "ring.gds"
    gds.write_bytes(b"\x00\x06\x00\x02not a stream")
    result = draw(gds, tmp_path / "ring.png")
    assert result.returncode != 0
    assert not (tmp_path / "ring.png").exists()


def test_cell_without_ports_fails(tmp_path):
    gds = tmp_path / "ring.gds"
    make_cell(gds, "bare")
    result = draw(gds, tmp_path / "ring.png")
    assert result.returncode != 0
    assert "no port labels" in result.stderr


def test_known_cell_scale_and_colours(tmp_path):
    gds = tmp_path / "ring.gds"
    png = tmp_path / "ring.png"
    make_cell(gds, "labelled")
    result = draw(gds, png)
    assert result.returncode == 0, result.stderr

    # 1 um of margin each side at 20 pixels an um, diffusion solid at its centre (3.5 um, 3 um from the top)
    probe = subprocess.run([klayout_python(), "-c", textwrap.dedent(PIXELS), str(png), "70", "60"],
                           capture_output=True, text=True, check=True)
    width, height, colour = probe.stdout.split()
    assert (int(width), int(height)) == (240, 120)
    assert colour == "2e7d32"

    # the right half is metal drawn hollow, so its inside stays white away from the label
    probe = subprocess.run([klayout_python(), "-c", textwrap.dedent(PIXELS), str(png), "150", "30"],
                           capture_output=True, text=True, check=True)
    assert probe.stdout.split()[2] == "ffffff"
