import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from lowland import ROOT, presets
from lowland.deck import LOGIC_LINES, LOGIC_PORTS
from lowland.measure import read_wrdata

VDD = 1.8


def ngspice(folder, deck, data):
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return read_wrdata(folder / data)


def decode(table, names, time):
    index = np.searchsorted(table["time"], time)
    return sum(int(table[f"v({name})"][index] > VDD / 2) << bit for bit, name in enumerate(reversed(names)))


def test_counter_bits_arrive_most_significant_first(tmp_path):
    source = tmp_path / "cosim_counter.sv"
    source.write_text((ROOT / "tests" / "cases" / "cosim_counter.sv").read_text())
    build = subprocess.run(["ngspice", "vlnggen", "--", "cosim_counter.sv"], cwd=tmp_path,
                           capture_output=True, text=True)
    assert build.returncode == 0 and (tmp_path / ".so").exists(), build.stdout[-2000:]

    bits = [f"q{bit}" for bit in (4, 3, 2, 1, 0)]
    deck = "\n".join([
        "counter through d_cosim",
        f"vclock clock 0 pulse(0 {VDD} 2n 50p 50p 5n 10n)",
        f"vreset reset 0 pwl(0 0 1n 0 1.05n {VDD})",
        "ain [clock reset] [dclock dreset] adc",
        ".model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)",
        "acount [dclock dreset] [" + " ".join(f"d{b}" for b in bits) + "] count",
        '.model count d_cosim(simulation="./.so" delay=10p)',
        "aout [" + " ".join(f"d{b}" for b in bits) + "] [" + " ".join(bits) + "] dac",
        f".model dac dac_bridge(out_low=0 out_high={VDD} t_rise=20p t_fall=20p)",
        "rload q0 0 1meg",
        ".control", "set wr_singlescale", "set wr_vecnames", "tran 20p 400n",
        "wrdata count.txt " + " ".join(f"v({b})" for b in bits), ".endc", ".end", ""])
    table = ngspice(tmp_path, deck, "count.txt")

    # rising clock edges at 2, 12, 22 ... ns; the count wraps after 31
    for time, count in [(17e-9, 2), (57e-9, 6), (167e-9, 17), (207e-9, 21), (317e-9, 0), (327e-9, 1)]:
        assert decode(table, bits, time) == count


def test_logic_starts_in_track_on_the_given_codes(tmp_path):
    library = presets.build_logic(tmp_path, 6, 13, 41, 30)
    deck = SimpleNamespace(vdd=VDD, band=6, coarse=13, fine=41)
    deck.levels = lambda: presets.LoopDeck.levels(deck)
    body = presets.LoopDeck.logic(deck, library, [1e-9], [200e-9])
    lines = [name for port in LOGIC_PORTS.values() for name in port]
    deck = "\n".join([
        "control logic through d_cosim",
        f"vref ref 0 pulse(0 {VDD} 5n 100p 100p 7.9n 16n)",
        f"vfb fb 0 pulse(0 {VDD} 5.2n 100p 100p 7.9n 16n)",
        f"vnear near 0 {VDD}", "vmiss miss 0 0", "vlate late 0 0",
        # the line drivers invert; ideal ones here, so that no kit is loaded
        *(f"bdrive_{name} {name} 0 v={VDD}-v(l_{name})" for name in LOGIC_LINES),
        body,
        ".control", "set wr_singlescale", "set wr_vecnames", "tran 50p 300n",
        "wrdata logic.txt " + " ".join(f"v({name})" if name in LOGIC_LINES else f"v(l_{name})"
                                       for name in lines), ".endc", ".end", ""])
    table = ngspice(tmp_path, deck, "logic.txt")
    table = {(key[4:-1] if key.startswith("v(l_") else key[2:-1]) if key != "time" else key: value
             for key, value in table.items()}
    table = {key if key == "time" else f"v({key})": value for key, value in table.items()}

    def code(names, time=150e-9):
        return decode(table, names, time)

    assert code([f"band{i}" for i in (3, 2, 1, 0)]) == 6
    assert code([f"n{i}" for i in (4, 3, 2, 1, 0)]) == 16
    assert code([f"coarse{i}" for i in (3, 2, 1, 0)]) == 13
    assert code([f"fine{i}" for i in (5, 4, 3, 2, 1, 0)]) == 41
    assert code(["state2", "state1", "state0"]) == 4
    assert [code([name]) for name in ("en", "preset", "inj_en", "pd", "locked")] == [1, 0, 1, 0, 1]

    # from the operating point on, before the logic's first event, every line holds its preset level
    for time in (0.0, 0.4e-9, 0.9e-9):
        assert code([f"coarse{i}" for i in (3, 2, 1, 0)], time) == 13
        assert code([f"band{i}" for i in (3, 2, 1, 0)], time) == 6
        assert code([f"n{i}" for i in (4, 3, 2, 1, 0)], time) == 16
        assert code([f"fine{i}" for i in (5, 4, 3, 2, 1, 0)], time) == 41
        assert [code([name], time) for name in ("en", "preset", "inj_en", "pd", "pump_low")] == [0] * 5

    # held in reset, the codes are out and the pump and injection are off; blank gates injection alone
    assert code([f"coarse{i}" for i in (3, 2, 1, 0)], 0.9e-9) == 13
    assert [code([name], 0.9e-9) for name in ("en", "inj_en")] == [0, 0]
    assert [code([name], 250e-9) for name in ("en", "inj_en")] == [1, 0]


def test_port_order_follows_the_generated_header(tmp_path):
    library = tmp_path / "ctrl_cosim.so"
    header = tmp_path / "_obj_dir" / "outputs.h"
    header.parent.mkdir()
    header.write_text("/* Generated code: do not edit. */\nVL_DATA(32,control_out,21,0)\nVL_DATA(,fine_out,5,0)\n")
    assert presets.logic_port_order(library) == ["control_out", "fine_out"]


@pytest.mark.parametrize("text", [
    "",
    "VL_DATA(,fine_out,5,0)\n",
    "VL_DATA(,fine_out,5,0)\nVL_DATA(32,control_out,20,0)\n",
    "VL_DATA(,fine_out,31,0)\nVL_DATA(32,control_out,21,0)\n",
    "VL_DATA(,fine_out,5,0)\nVL_DATA(32,control,21,0)\n",
])
def test_port_order_refuses_a_garbled_header(tmp_path, text):
    header = tmp_path / "_obj_dir" / "outputs.h"
    header.parent.mkdir()
    header.write_text(text)
    with pytest.raises(RuntimeError):
        presets.logic_port_order(tmp_path / "ctrl_cosim.so")


def test_port_order_refuses_a_missing_header(tmp_path):
    with pytest.raises(RuntimeError):
        presets.logic_port_order(tmp_path / "ctrl_cosim.so")
