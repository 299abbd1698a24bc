import math

import pytest

from lowland import deck

CELLS = """
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ pull-down
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2
+ l=0.15
cw y vss 2f
.ends inv
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
xcap y vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xres m vss sky130_fd_pr__res_high_po_0p35 l=3
.ends pair
"""


def test_counts_nested_cells_once_per_instance():
    text = CELLS + "xa in mid vdd 0 pair\nxb mid out vdd 0 inv\nm1 out in 0 0 nmos w=1u l=1u\n"
    assert deck.transistor_count(text) == 4 + 2 + 1


def test_ignores_control_and_comments():
    text = CELLS + "* xa in mid vdd 0 pair\n.control\nxq a b pair\n.endc\nxb a b vdd 0 inv\n"
    assert deck.transistor_count(text) == 2


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="unknown subcircuit"):
        deck.transistor_count(CELLS + "xz a b vdd 0 nokit_inverter\n")


def test_unclosed_cell_fails():
    with pytest.raises(ValueError, match="no .ends"):
        deck.transistor_count(".subckt inv a y\nxn y a 0 0 sky130_fd_pr__nfet_01v8 w=1\n")


def test_recursive_cell_fails():
    with pytest.raises(ValueError, match="itself"):
        deck.transistor_count(".subckt loop a\nx1 a loop\n.ends\nx0 n loop\n")


LOG = """
Total iterations = 1293
Transient iterations = 1285
Transient timepoints = 258
Total iterations = 2080
Transient iterations = 2064
Transient timepoints = 416
"""


def test_session_counts_take_the_last_report():
    assert deck.session_counts(LOG) == {"iterations": 2080, "tran_iterations": 2064, "timepoints": 416}


def test_session_counts_missing_fails():
    with pytest.raises(ValueError):
        deck.session_counts("Total iterations = 12\nTransient timepoints = 3\n")


def test_session_counts_garbled_fails():
    with pytest.raises(ValueError):
        deck.session_counts(LOG.replace("2080", "2O80").replace("1293", "12x3"))


def test_session_counts_garbled_last_report_fails():
    with pytest.raises(ValueError):
        deck.session_counts(LOG.replace("2080", "2O80"))


def test_session_counts_swapped_fails():
    with pytest.raises(ValueError, match="more transient"):
        deck.session_counts("Total iterations = 10\nTransient iterations = 20\nTransient timepoints = 5\n")


def smooth_level(line, time):
    expression = line.split(" v=", 1)[1]
    return eval(expression, {"tanh": math.tanh, "time": time})


def test_smooth_step_toggles_at_each_time():
    line = deck.smooth_step_source("blank", "blank", [2e-9, 5e-9], 1.8)
    assert line.startswith("bblank blank 0 v=")
    assert smooth_level(line, 0.0) == pytest.approx(0.0, abs=1e-6)
    assert smooth_level(line, 2e-9) == pytest.approx(0.9, abs=1e-6)
    assert smooth_level(line, 3.5e-9) == pytest.approx(1.8, abs=1e-6)
    assert smooth_level(line, 5e-9) == pytest.approx(0.9, abs=1e-6)
    assert smooth_level(line, 8e-9) == pytest.approx(0.0, abs=1e-6)
    # 10 to 90% in about 2.2 widths of 20 ps
    assert smooth_level(line, 2e-9 - 22e-12) == pytest.approx(0.18, abs=0.01)
    assert smooth_level(line, 2e-9 + 22e-12) == pytest.approx(1.62, abs=0.01)


def test_smooth_step_with_no_times_stays_low():
    assert smooth_level(deck.smooth_step_source("blank", "blank", [], 1.8), 1e-9) == 0.0
