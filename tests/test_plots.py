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
