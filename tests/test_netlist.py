import os
import subprocess
import sys
from pathlib import Path

import pytest

from lowland.netlist import count_transistors

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """\
* a cell with sky130_fd_pr__nfet_01v8 in a comment
.subckt other a b vss
xn1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xn2 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.SUBCKT Line in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ not a sky130_fd_pr__pfet_01v8
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4
xwide out in vdd vdd
+ sky130_fd_pr__pfet_01v8 w=8 l=0.15
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsub out in vss other
cw out vss 2f
* xghost out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_counts_kit_transistors_with_their_multiplier():
    assert count_transistors(NETLIST, "line") == 6
    assert count_transistors(NETLIST, "other") == 2


def test_a_missing_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        count_transistors(NETLIST, "nokit")


def test_a_cell_without_ends_fails():
    with pytest.raises(ValueError, match="no .ends"):
        count_transistors(NETLIST.rsplit(".ends", 1)[0], "line")


def test_a_cell_without_transistors_fails():
    text = ".subckt empty a vss\ncw a vss 2f\n.ends\n"
    with pytest.raises(ValueError, match="no kit transistor"):
        count_transistors(text, "empty")


def test_two_cells_of_one_name_fail():
    with pytest.raises(ValueError, match="2 subcircuits"):
        count_transistors(NETLIST + NETLIST, "line")


def test_a_nested_subcircuit_fails():
    text = NETLIST.replace("cw out vss 2f", ".subckt inner a\n.ends inner")
    with pytest.raises(ValueError, match="inside"):
        count_transistors(text, "line")


@pytest.mark.parametrize("multiplier", ["m=abc", "m=0.5", "m=0"])
def test_a_garbled_multiplier_fails(multiplier):
    with pytest.raises(ValueError, match="m="):
        count_transistors(NETLIST.replace("m=4", multiplier), "line")


def test_a_leading_continuation_fails():
    with pytest.raises(ValueError, match="continuation"):
        count_transistors("+ w=1\n" + NETLIST, "line")


def test_the_delay_line_keeps_its_budget():
    text = (ROOT / "circuits" / "delayline.spice").read_text()
    assert count_transistors(text, "delayline") <= 190


def run_script(folder, *args):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "transistors.py"), *args],
                          capture_output=True, text=True, env=environment)


def test_script_prints_the_count(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    result = run_script(tmp_path, "line")
    assert result.returncode == 0
    assert result.stdout.strip() == "transistors = 6"


def test_script_fails_without_its_folder(tmp_path):
    assert run_script(None, "line").returncode != 0
    assert run_script(tmp_path, "line").returncode != 0


def test_script_fails_on_a_garbled_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace(".ends\n", ""))
    result = run_script(tmp_path, "line")
    assert result.returncode != 0
    assert "transistors =" not in result.stdout
