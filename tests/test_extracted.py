import subprocess
import sys

import pytest

from lowland.deck import transistor_count
from lowland.extracted import merge

HEAD = "* cell, extracted by Magic\n.subckt cell a b g vdd vss\n"


def body(text):
    merged = merge(HEAD + text + ".ends cell\n")
    return [line for line in merged.splitlines() if line.startswith(("X", "C"))]


def params(line):
    return {key: float(value) for key, value in (word.split("=") for word in line.split() if "=" in word)}


def test_fingers_in_both_orientations_merge_with_their_junctions_on_their_own_side():
    lines = body("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.1 ps=1.0 w=2 l=0.15\n"
                 "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.0 as=0.7 ps=6.0 w=2 l=0.15\n")
    assert len(lines) == 1
    assert lines[0].split()[:6] == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = params(lines[0])
    assert values["m"] == 2
    assert values["ad"] == pytest.approx((0.3 + 0.7) / 2)
    assert values["pd"] == pytest.approx((2.0 + 6.0) / 2)
    assert values["as"] == pytest.approx((0.1 + 0.5) / 2)
    assert values["ps"] == pytest.approx((1.0 + 4.0) / 2)
    assert (values["w"], values["l"]) == (2, 0.15)


def test_fingers_that_differ_stay_apart():
    lines = body("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n"
                 "X1 a b g vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n"
                 "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n"
                 "X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n"
                 "X4 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n"
                 "X5 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.5\n")
    assert len(lines) == 6
    assert not any("m=" in line for line in lines)


def test_plates_merge_only_with_the_same_top_plate():
    lines = body("X0 a b sky130_fd_pr__cap_mim_m3_1 l=1.39 w=1.39\n"
                 "X1 a b sky130_fd_pr__cap_mim_m3_1 l=1.39 w=1.39\n"
                 "X2 a b sky130_fd_pr__cap_mim_m3_1 l=1.39 w=1.39\n"
                 "X3 b a sky130_fd_pr__cap_mim_m3_1 l=1.39 w=1.39\n")
    assert len(lines) == 2
    assert lines[0].split()[1:3] == ["a", "b"] and params(lines[0])["m"] == 3
    assert lines[1].split()[1:3] == ["b", "a"] and "m=" not in lines[1]


def test_wires_and_resistors_are_kept_as_written():
    text = ("X0 vss a vss sky130_fd_pr__res_high_po_0p69 l=62.37\n"
            "Cw0 a b 9.3821e-16\n"
            "Cw1 a vss 1.2e-15\n")
    assert body(text) == text.splitlines()


def test_merged_ring_keeps_its_width_and_counts_one_instance_a_device():
    fingers = "".join(f"X{i} vp g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5\n"
                      for i in range(8))
    merged = merge(HEAD + fingers + ".ends cell\n")
    (line,) = [line for line in merged.splitlines() if line.startswith("X")]
    assert params(line)["m"] * params(line)["w"] == 32
    deck = merged + "x1 a b g vdd vss cell\n"
    assert transistor_count(deck) == 1
    assert transistor_count(HEAD + fingers + ".ends cell\nx1 a b g vdd vss cell\n") == 8


@pytest.mark.parametrize("text, reason", [
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 l=0.15\n", "has no w"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=two l=0.15\n", "unreadable value"),
    ("X0 a g vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n", "3 nodes"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 w=2 l=0.15\n"
     "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 w=2 l=0.15\n", "has no as"),
    ("Cw0 a b\n", "unreadable capacitor"),
    ("R0 a b 100\n", "unexpected element"),
    ("+ w=2\n", "continuation"),
])
def test_garbled_lines_fail(text, reason):
    with pytest.raises(ValueError, match=reason):
        merge(HEAD + text + ".ends cell\n")


@pytest.mark.parametrize("text, reason", [
    ("", "no subcircuit"),
    (HEAD + "Cw0 a b 1e-15\n", "has no .ends"),
    (HEAD + ".ends cell\n" + HEAD + ".ends cell\n", "more than one"),
    ("Cw0 a b 1e-15\n", "outside the subcircuit"),
])
def test_a_netlist_without_one_whole_subcircuit_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        merge(text)


def test_command_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lowland.extracted", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def totals(lines):
    sums = {}
    for line in lines:
        _, first, second, value = line.split()
        for node in (first, second):
            sums[node] = sums.get(node, 0.0) + float(value)
    return sums


def test_small_couplings_go_to_ground_at_both_ends_and_keep_each_node_total():
    text = ("Cw0 a b 5e-17\n"
            "Cw1 b a 2e-16\n"
            "Cw2 a vss 3e-17\n"
            "Cw3 g b 1e-16\n")
    before = [line for line in text.splitlines()]
    lines = [line for line in merge(HEAD + text + ".ends cell\n", "vss", 1e-16).splitlines() if line.startswith("C")]
    assert lines == ["Cw0a a vss 5e-17", "Cw0b b vss 5e-17", "Cw1 b a 2e-16", "Cw2 a vss 3e-17", "Cw3 g b 1e-16"]
    kept, moved = totals(before), totals(lines)
    for node in ("a", "b", "g"):
        assert moved[node] == pytest.approx(kept[node])


def test_without_a_ground_every_coupling_stays():
    text = "Cw0 a b 5e-17\n"
    assert body(text) == ["Cw0 a b 5e-17"]


@pytest.mark.parametrize("text, reason", [
    ("Cw0 a b small\n", "unreadable capacitor"),
    ("Cw0 a b 0\n", "no size"),
    ("Cw0 a b -1e-16\n", "no size"),
])
def test_garbled_capacitors_fail(text, reason):
    with pytest.raises(ValueError, match=reason):
        merge(HEAD + text + ".ends cell\n", "vss", 1e-16)


def test_a_ground_that_is_no_port_fails():
    with pytest.raises(ValueError, match="gnd is not a port"):
        merge(HEAD + "Cw0 a b 5e-17\n.ends cell\n", "gnd", 1e-16)


def test_command_wants_ground_and_size_together(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(HEAD + "Cw0 a b 5e-17\n.ends cell\n")
    for extra in (["--ground", "vss"], ["--coupling-min", "1e-16"]):
        result = subprocess.run([sys.executable, "-m", "lowland.extracted", str(source), str(tmp_path / "out.spice"),
                                 *extra], capture_output=True, text=True)
        assert result.returncode != 0
        assert "together" in result.stderr
    result = subprocess.run([sys.executable, "-m", "lowland.extracted", str(source), str(tmp_path / "out.spice"),
                             "--ground", "vss", "--coupling-min", "1e-16"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "Cw0a a vss 5e-17" in (tmp_path / "out.spice").read_text()
