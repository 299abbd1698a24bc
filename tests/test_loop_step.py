import os
import subprocess
import sys

import pytest

from lowland import ROOT
from lowland.ngspice import Bench, step_settings

SIGNOFF_TAIL = """
r1 a 0 1k

.option method=trap klu
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=9
stop when time > 4.12340e-08
tran 2.000e-11 4.8000e-08 0 2.000e-11
wrnodev pre.ic
delete all
resume
wrdata pre.txt v(a)
destroy all
rusage all
.endc
.end
"""


def bench(tmp_path, *settings):
    return Bench(tmp_path, ".lib models tt", ".subckt cell a\n.ends cell", 1.8, 27.0, *settings)


def preroll(bench):
    return bench.deck_text("pre", "r1 a 0 1k", ["v(a)"], 48e-9, snapshot=4.1234e-8)


def test_signoff_deck_is_unchanged(tmp_path):
    assert preroll(bench(tmp_path)).endswith(SIGNOFF_TAIL)


def test_signoff_settings_by_name_give_the_same_deck(tmp_path):
    named = bench(tmp_path, *step_settings({"SIGNOFF_MAX_STEP_PS": "20.0", "SIGNOFF_TRTOL": "7.0"}))
    assert preroll(named) == preroll(bench(tmp_path))
    assert preroll(bench(tmp_path, *step_settings({}))) == preroll(bench(tmp_path))


def test_finer_deck_scales_every_step_and_sets_trtol(tmp_path):
    finer = bench(tmp_path, *step_settings({"SIGNOFF_MAX_STEP_PS": "10", "SIGNOFF_TRTOL": "1"}))
    assert "\ntran 1.000e-11 4.8000e-08 0 1.000e-11\n" in preroll(finer)
    assert "\n.option method=trap klu trtol=1\n" in preroll(finer)
    assert "\nset xtrtol=1\n" in preroll(finer)
    pump = finer.deck_text("pump", "", ["i(vforce)"], 40e-9, step=50e-12)
    assert "\ntran 2.500e-11 4.0000e-08 0 2.500e-11\n" in pump
    detector = finer.deck_text("detector", "", ["v(late)"], 3e-9, step=10e-12)
    assert "\ntran 5.000e-12 3.0000e-09 0 5.000e-12\n" in detector


def test_step_alone_keeps_signoff_trtol(tmp_path):
    deck = preroll(bench(tmp_path, *step_settings({"SIGNOFF_MAX_STEP_PS": "15"})))
    assert "\ntran 1.500e-11 4.8000e-08 0 1.500e-11\n" in deck
    assert "\n.option method=trap klu\n" in deck
    assert "\nset xtrtol=7\n" in deck


@pytest.mark.parametrize("environ, words", [
    ({"SIGNOFF_MAX_STEP_PS": "10p"}, "not a number"),
    ({"SIGNOFF_MAX_STEP_PS": ""}, "not a number"),
    ({"SIGNOFF_TRTOL": "one"}, "not a number"),
    ({"SIGNOFF_MAX_STEP_PS": "nan"}, "outside 1 to 20"),
    ({"SIGNOFF_MAX_STEP_PS": "25"}, "outside 1 to 20"),
    ({"SIGNOFF_MAX_STEP_PS": "0"}, "outside 1 to 20"),
    ({"SIGNOFF_MAX_STEP_PS": "-10"}, "outside 1 to 20"),
    ({"SIGNOFF_MAX_STEP_PS": "1e-11"}, "outside 1 to 20"),
    ({"SIGNOFF_TRTOL": "8"}, "outside 1 to 7"),
    ({"SIGNOFF_TRTOL": "0.5"}, "outside 1 to 7"),
    ({"SIGNOFF_TRTOL": "inf"}, "outside 1 to 7"),
])
def test_garbled_or_coarser_settings_fail(environ, words):
    with pytest.raises(ValueError, match=words):
        step_settings(environ)


def test_loop_bench_stops_on_a_garbled_step():
    environ = dict(os.environ, SIGNOFF_MAX_STEP_PS="ten")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), "--dir", "build/unused"],
                            env=environ, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_MAX_STEP_PS='ten' is not a number" in result.stderr
