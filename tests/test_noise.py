import numpy as np
import pytest

from lowland.noise import NoiseSession, device_parts, device_name, expose, read_currents, read_noise

DEVICE = "onoise.m.xring.x24.msky130_fd_pr__nfet_01v8_lvt"
HEADER = ["frequency", "frequency", "inoise_spectrum", DEVICE, f"{DEVICE}.1overf", f"{DEVICE}.id",
          f"{DEVICE}.rd", "onoise.r.xbias.xrset.r1", "onoise_spectrum"]
ROWS = [
    [1e3, 1e3, 1.0, 5.0, 4.0, 3.0, 0.0, 2.0, 6.0],
    [1e6, 1e6, 1.0, 3.0, 0.4, 2.4, 1.8, 2.0, 4.0],
]


def write(path, header=HEADER, rows=ROWS):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spectrum_and_device_parts(tmp_path):
    frequency, columns = read_noise(write(tmp_path / "n.txt"))
    assert list(frequency) == [1e3, 1e6]
    parts = device_parts(columns)
    assert set(parts) == {"xring.x24", "xbias.xrset"}
    assert parts["xring.x24"]["flicker"] == pytest.approx([4.0, 0.4])
    # white is the root sum of squares of the thermal parts, 3 and 0, then 2.4 and 1.8
    assert parts["xring.x24"]["white"] == pytest.approx([3.0, 3.0])
    assert parts["xbias.xrset"]["white"] == pytest.approx([2.0, 2.0])
    assert parts["xbias.xrset"]["flicker"] == pytest.approx([0.0, 0.0])


def test_device_name():
    assert device_name("m.xring.x24.msky130_fd_pr__nfet_01v8_lvt") == "xring.x24"
    assert device_name("m.xinv.msky130_fd_pr__pfet_01v8") == "xinv"


@pytest.mark.parametrize("change", ["missing", "word", "short", "nan", "negative", "no_total", "integrated",
                                    "frequency", "clash"])
def test_garbled_spectrum_fails(tmp_path, change):
    header, rows = list(HEADER), [list(row) for row in ROWS]
    path = tmp_path / "n.txt"
    if change == "missing":
        with pytest.raises(ValueError):
            read_noise(path)
        return
    if change == "word":
        write(path)
        path.write_text(path.read_text().replace("5.000000000e+00", "5.0e+0x", 1))
    else:
        if change == "short":
            rows[1] = rows[1][:-1]
        elif change == "nan":
            rows[1][3] = float("nan")
        elif change == "negative":
            rows[0][4] = -1.0
        elif change == "no_total":
            header, rows = header[:-1], [row[:-1] for row in rows]
        elif change == "integrated":
            header, rows = header[2:], [row[2:] for row in rows]
        elif change == "frequency":
            rows[1][0] = rows[1][1] = 1e2
        elif change == "clash":
            rows[1][1] = 2e6
        write(path, header, rows)
    with pytest.raises(ValueError):
        read_noise(path)


def test_spectrum_without_devices_fails(tmp_path):
    header = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    _, columns = read_noise(write(tmp_path / "n.txt", header, [[1e3, 1, 1], [1e4, 1, 1]]))
    with pytest.raises(ValueError):
        device_parts(columns)


def test_operating_currents(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" vdda  vheld3#branch\n 1.8  -2.5e-05\n")
    assert read_currents(path, ["vheld3"]) == {"vheld3": pytest.approx(-2.5e-5)}
    with pytest.raises(ValueError):
        read_currents(path, ["vheld4"])
    path.write_text(" vdda  vheld3#branch\n 1.8  oops\n")
    with pytest.raises(ValueError):
        read_currents(path, ["vheld3"])


def test_expose_adds_ports():
    cell = ".subckt ring vctrl out vdd vss\nxfix psum nbias vss vss nfet\n.ends ring"
    assert expose(cell, ["psum"]).splitlines()[0] == ".subckt ring vctrl out vdd vss psum"
    with pytest.raises(ValueError):
        expose(cell, ["nsum"])
    with pytest.raises(ValueError):
        expose(cell, ["out"])


class FakeBench:
    header, cells, vdd, temp = "* models", "", 1.8, 27


def test_noise_deck_has_no_klu():
    session = NoiseSession(FakeBench(), "n", "vdd vdd 0 1.8")
    session.add(["vdd dc = 1.7"], "v(sense)", "vdd", 1e3, 1e9, currents=["vdd"])
    text = session.deck()
    assert "klu" not in text.lower()
    assert "noise v(sense) vdd dec 5 1.0000e+03 1.0000e+09 1" in text
    assert "setplot noise1" in text and "wrdata n_0_op.txt vdd#branch" in text
    bad = NoiseSession(FakeBench(), "n", "vdd vdd 0 1.8\n.option klu")
    bad.add([], "v(sense)", "vdd", 1e3, 1e9)
    with pytest.raises(ValueError):
        bad.run()
