import numpy as np
import pytest

from lowland import edges

VDD = 1.8


def inverter(name, gate, out):
    return [(f"{name}n", "nfet", [out, gate, "0"]), (f"{name}p", "pfet", [out, gate, "vdd"])]


def test_trace_finds_crossings_and_slews():
    time = np.linspace(0, 1e-9, 1001)
    rising = np.clip((time - 0.2e-9) / 0.1e-9, 0, 1) * VDD
    falling = VDD - np.clip((time - 0.5e-9) / 0.2e-9, 0, 1) * VDD
    found = edges.trace(time, {"x": rising, "y": falling}, VDD, 0, 1e-9)
    assert [node for _, node, _ in found] == ["x", "y"]
    assert found[0][0] == pytest.approx(0.25e-9, abs=1e-13)
    assert found[1][0] == pytest.approx(0.6e-9, abs=1e-13)
    assert found[0][2] == pytest.approx(VDD / 0.1e-9, rel=1e-6)
    assert found[1][2] == pytest.approx(-VDD / 0.2e-9, rel=1e-6)
    assert edges.trace(time, {"x": rising}, VDD, 0.3e-9, 1e-9) == []


def chain_levels(at_times):
    def level(net, instant):
        if net == "vdd":
            return VDD
        if net == "0":
            return 0.0
        edge = at_times.get(net)
        if edge is None:
            return 0.0
        high = instant >= edge[0]
        return (VDD if high else 0.0) if edge[1] > 0 else (0.0 if high else VDD)
    return level


def test_critical_path_follows_the_latest_gate():
    # a drives b, c drives d, and b and d meet in a nand onto e: e falls when the later input rises
    found = inverter("i1", "a", "b") + inverter("i2", "c", "d")
    found += [("n1", "nfet", ["e", "b", "m"]), ("n2", "nfet", ["m", "d", "0"]),
              ("p1", "pfet", ["e", "b", "vdd"]), ("p2", "pfet", ["e", "d", "vdd"])]
    held = {"vdd", "0", "a", "c"}
    for first, second in ((1e-9, 2e-9), (2e-9, 1e-9)):
        crossings = [(first, "a", -1.0), (second, "c", -1.0), (first + 0.1e-9, "b", 1.0),
                     (second + 0.1e-9, "d", 1.0), (max(first, second) + 0.2e-9, "e", -1.0)]
        level = chain_levels({"a": (first, -1), "c": (second, -1), "b": (first + 0.1e-9, 1),
                              "d": (second + 0.1e-9, 1), "e": (max(first, second) + 0.2e-9, -1)})
        path = edges.critical_path(sorted(crossings), crossings[-1], found, held, level)
        later = "d" if second > first else "b"
        source = "c" if second > first else "a"
        assert [node for _, node, _ in path] == [source, later, "e"]


def test_critical_path_skips_a_switch_that_is_off():
    # two taps share the mux node out; only the switch whose select is high conducts, so the
    # later tap t2 does not set out
    found = inverter("i1", "t1", "u1") + inverter("i2", "t2", "u2")
    found += [("s1", "nfet", ["out", "sel1", "u1"]), ("s2", "nfet", ["out", "sel2", "u2"])]
    found += inverter("i3", "out", "y")
    crossings = [(0.9e-9, "t1", 1.0), (1e-9, "u1", -1.0), (1.4e-9, "t2", 1.0), (1.5e-9, "u2", -1.0),
                 (1.6e-9, "out", -1.0), (1.7e-9, "y", 1.0)]
    levels = {"sel1": VDD, "sel2": 0.0, "vdd": VDD, "0": 0.0, "t1": VDD, "t2": VDD}

    def level(net, instant):
        return levels.get(net, 0.5 * VDD)

    path = edges.critical_path(crossings, crossings[-1], found, {"vdd", "0", "sel1", "sel2"}, level)
    assert [node for _, node, _ in path] == ["t1", "u1", "out", "y"]
    levels.update(sel1=0.0, sel2=VDD)
    path = edges.critical_path(crossings, crossings[-1], found, {"vdd", "0", "sel1", "sel2"}, level)
    assert [node for _, node, _ in path] == ["t2", "u2", "out", "y"]


def test_sampled_timing_weights_and_spreads():
    frequency = np.array([1e3, 1e6])
    found = [{"variance": 4e-26, "flicker": np.array([1e-30, 1e-33])},
             {"variance": 1e-26, "flicker": np.array([2e-30, 2e-33])}]
    variance, density = edges.sampled_timing(frequency, found, [1.0, 0.25], 62.5e6)
    assert variance == pytest.approx(4.25e-26)
    assert density == pytest.approx(2 * 4.25e-26 / 62.5e6 + np.array([1.5e-30, 1.5e-33]))
    with pytest.raises(ValueError):
        edges.sampled_timing(frequency, found, [1.0], 62.5e6)


def test_devices_flattens_cells():
    cells = {"buf": ".subckt buf in out vdd vss\nxn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    "xr out mid vss sky130_fd_pr__res_high_po w=0.35 l=10\n.ends buf"}
    body = "xb a b vdda 0 buf\nxload b b 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    found = edges.devices(body, cells)
    assert ("xb.xn", "nfet", ["b", "a", "0"]) in found
    assert ("xb.xr", "res", ["b", "xb.mid"]) in found
    assert ("xload", "pfet", ["b", "b", "0"]) in found
