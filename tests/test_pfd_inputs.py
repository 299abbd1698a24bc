import numpy as np
import pytest

from lowland import ROOT, fit

TOY = """.subckt toy in out vdd vss
xp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ restores mid
xn mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cw in vss 2f
cx out vss 3f
.ends toy
"""


def cells():
    return "\n".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in ("delayline", "divider"))


def test_net_loads_move_gates_and_wires_onto_the_node():
    devices = fit.cell_devices(TOY, "toy")
    assert fit.net_loads(devices, "in", "probe", "t_") == [
        "xt_p vdda probe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        "xt_n 0 probe 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15",
        "ct_w probe 0 2f",
    ]
    assert fit.net_loads(devices, "in", "probe", "t_", skip=("xp", "cw")) == [
        "xt_n 0 probe 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"]


def test_net_loads_refuse_a_net_on_a_channel_or_without_load():
    devices = fit.cell_devices(TOY, "toy")
    with pytest.raises(RuntimeError, match="channel"):
        fit.net_loads(devices, "mid", "probe", "t_")
    with pytest.raises(RuntimeError, match="nothing"):
        fit.net_loads(devices, "in", "probe", "t_", skip=("xp", "xn", "cw"))
    coupled = fit.cell_devices(TOY.replace("cw in vss 2f", "cw in out 2f"), "toy")
    with pytest.raises(RuntimeError, match="not to a rail"):
        fit.net_loads(coupled, "in", "probe", "t_")


def test_copy_devices_maps_named_nodes_and_hides_the_rest():
    devices = fit.cell_devices(TOY, "toy")
    assert fit.copy_devices(devices, ["xq", "cx"], {"out": "o", "vdd": "vdda", "vss": "0"}, "t_") == [
        "xt_q o t_mid vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15",
        "ct_x o 0 3f",
    ]
    with pytest.raises(RuntimeError, match="no device xz"):
        fit.copy_devices(devices, ["xq", "xz"], {}, "t_")
    with pytest.raises(RuntimeError, match="no subcircuit"):
        fit.cell_devices(TOY, "nokit")
    with pytest.raises(RuntimeError, match="not a kit device"):
        fit.copy_devices(fit.cell_devices(TOY.replace("sky130_fd_pr__pfet_01v8 w=2", "pfet w=2"), "toy"),
                         ["xq"], {}, "t_")


def test_pfd_inputs_copy_the_loop_paths():
    text = fit.pfd_inputs(cells(), 1.8, [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.8)], [(0.0, 0.0), (1e-9, 0.0),
                                                                                 (1.1e-9, 1.8)])
    lines = text.splitlines()
    # the receiver's one inverter, the delay line's five gates and its wire on ref
    assert sorted(line.split()[0] for line in lines if line.split()[1:2] == ["ref"]) == ["cline_w0", "xref1n", "xref1p"]
    assert sorted(line.split()[0] for line in lines if line.split()[2:3] == ["ref"]) == [
        "xline_a0n", "xline_a0p", "xline_g2n", "xline_g2p", "xline_pre"]
    assert "cline_w0 ref 0 2f" in lines
    # the divider's stage from m2, with the fb inverter as drawn, and m2's other two gates
    assert any(line.startswith("xdiv_f1p1 fb fbmb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ") for line in lines)
    assert any(line.startswith("xdiv_m2p6 fbm fby vdda vdda ") for line in lines)
    assert any(line.startswith("xdiv_m2n6 fbm vdda div_mw2 0 ") for line in lines)
    assert sorted(line.split()[0] for line in lines if line.split()[2:3] == ["fbm"]) == [
        "xdiv_a2n3", "xdiv_a2p3", "xdiv_j2n1", "xdiv_j2p1"]
    assert "cdiv_wfb fb 0 2f" in lines
    # y falls as fb is meant to rise
    assert "vfby fby 0 pwl(0.00000e+00 1.8 1.00000e-09 1.8 1.10000e-09 0)" in lines
    with pytest.raises(RuntimeError, match="no subcircuit divider"):
        fit.pfd_inputs((ROOT / "circuits" / "delayline.spice").read_text(), 1.8, [(0.0, 0.0)], [(0.0, 0.0)])


def edge_table(ref_at, fb_ats, vdd=1.8):
    time = np.arange(0, 5e-9, 1e-12)
    ref = np.where(time >= ref_at, vdd, 0.0)
    fb = np.zeros_like(time)
    for at in fb_ats:
        fb[(time >= at) & (time < at + 0.5e-9)] = vdd
    return {"time": time, "v(ref)": ref, "v(fb)": fb}


def test_path_skew_is_signed():
    assert fit.path_skew(edge_table(2.0e-9, [2.15e-9]), 1.8) == pytest.approx(150e-12, abs=1.5e-12)
    assert fit.path_skew(edge_table(2.15e-9, [2.0e-9]), 1.8) == pytest.approx(-150e-12, abs=1.5e-12)


def test_path_skew_needs_one_edge_each():
    with pytest.raises(RuntimeError):
        fit.path_skew(edge_table(2.0e-9, []), 1.8)
    with pytest.raises(RuntimeError):
        fit.path_skew(edge_table(2.0e-9, [2.1e-9, 3.0e-9]), 1.8)
    with pytest.raises(KeyError):
        fit.path_skew({"time": np.arange(3), "v(ref)": np.zeros(3)}, 1.8)
