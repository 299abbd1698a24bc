import pytest

from lowland.measure import resume_time


def test_resume_time_reads_the_bench_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("preset_band = 6\nruns resume at 43.5012 ns, the time zero of lock.txt and step.txt\n")
    assert resume_time(log) == pytest.approx(43.5012e-9)


@pytest.mark.parametrize("text", ["preset_band = 6\n", "runs resume at ns\n", "runs resume at -4.2 ns\n"])
def test_resume_time_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        resume_time(log)


def test_phase_noise_curves_read_and_fail(tmp_path):
    import sys
    from lowland import ROOT
    sys.path.insert(0, str(ROOT / "doc"))
    from plots import read_curves

    path = tmp_path / "phase_noise.txt"
    path.write_text("offset_hz ring_devices total\n1000 -60 -59\n1e6 -120 -110\n")
    curves = read_curves(path)
    assert list(curves) == ["offset_hz", "ring_devices", "total"]
    assert curves["total"][1] == -110
    path.write_text("offset_hz ring_devices total\n1000 -60\n")
    with pytest.raises(ValueError):
        read_curves(path)
    path.write_text("1000 -60 -59\n")
    with pytest.raises(ValueError):
        read_curves(path)
