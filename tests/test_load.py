import numpy as np
import pytest

TIME = np.linspace(0, 2.02e-3, 2021)
RAMP_AT = 20e-6
ARGUMENTS = ["--ramp-at", "20u"]
LINE = 0.6


def ramp(end):
    """Output current from RAMP_AT, rising to end the way the bench's ramp does."""
    shape = np.clip((TIME - RAMP_AT) / 20e-6, 0, 1) * np.exp(np.log(400) * (TIME - TIME[-1]) / 2e-3)
    return end * shape


def line(current, shift_at, power=3):
    """Line voltage that moves away from the load by 1 mV at the current shift_at."""
    return LINE - 1e-3 * np.sign(current) * np.abs(current / shift_at) ** power


def write_pair(wrdata, folder, source_at, sink_at, power=3):
    source, sink = ramp(4e-3), ramp(-500e-6)
    names = ["time", "v(load)", "i(vmeter)"]
    return (wrdata(folder / "source.dat", names, TIME, line(source, source_at, power), source),
            wrdata(folder / "sink.dat", names, TIME, line(sink, sink_at, power), sink))


def run(bench, source, sink, *extra):
    return bench("load.py", "--source", source, "--sink", sink, *ARGUMENTS, *extra)


@pytest.mark.parametrize("source_at, sink_at", [(200e-6, 80e-6), (80e-6, 200e-6)])
def test_known_points(tmp_path, wrdata, bench, source_at, sink_at):
    result = run(bench, *write_pair(wrdata, tmp_path, source_at, sink_at))
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"isource_ua", "isink_ua"}
    assert result.figures["isource_ua"] == pytest.approx(source_at * 1e6, rel=0.01)
    assert result.figures["isink_ua"] == pytest.approx(sink_at * 1e6, rel=0.01)


def test_linear_line(tmp_path, wrdata, bench):
    result = run(bench, *write_pair(wrdata, tmp_path, 300e-6, 120e-6, power=1))
    assert result.code == 0, result.stderr
    assert result.figures["isource_ua"] == pytest.approx(300, rel=0.01)
    assert result.figures["isink_ua"] == pytest.approx(120, rel=0.01)


def test_other_shift(tmp_path, wrdata, bench):
    result = run(bench, *write_pair(wrdata, tmp_path, 200e-6, 80e-6, power=1), "--shift", "2m")
    assert result.code == 0, result.stderr
    assert result.figures["isource_ua"] == pytest.approx(400, rel=0.01)
    assert result.figures["isink_ua"] == pytest.approx(160, rel=0.01)


def test_swapped_files(tmp_path, wrdata, bench):
    source, sink = write_pair(wrdata, tmp_path, 200e-6, 80e-6)
    result = run(bench, sink, source)
    assert result.code != 0
    assert result.stdout == ""
    assert "does not source" in result.stderr


def test_line_moves_with_the_load(tmp_path, wrdata, bench):
    source, sink = write_pair(wrdata, tmp_path, 200e-6, 80e-6)
    current = ramp(4e-3)
    wrdata(source, ["time", "v(load)", "i(vmeter)"], TIME, 2 * LINE - line(current, 200e-6), current)
    result = run(bench, source, sink)
    assert result.code != 0
    assert "against the load" in result.stderr


def test_ramp_too_short(tmp_path, wrdata, bench):
    result = run(bench, *write_pair(wrdata, tmp_path, 200e-6, 800e-6))
    assert result.code != 0
    assert result.stdout == ""
    assert "sink.dat" in result.stderr and "ramp ends before" in result.stderr


def test_current_before_the_ramp(tmp_path, wrdata, bench):
    source, sink = write_pair(wrdata, tmp_path, 200e-6, 80e-6)
    current = ramp(4e-3) + 20e-6
    wrdata(source, ["time", "v(load)", "i(vmeter)"], TIME, line(current, 200e-6), current)
    result = run(bench, source, sink)
    assert result.code != 0
    assert "before the ramp" in result.stderr


def test_step_at_the_ramp_start(tmp_path, wrdata, bench):
    source, sink = write_pair(wrdata, tmp_path, 200e-6, 80e-6)
    current = ramp(-500e-6)
    jumped = line(current, 80e-6) + 2e-3 * (TIME > RAMP_AT - 0.5e-6)
    wrdata(sink, ["time", "v(load)", "i(vmeter)"], TIME, jumped, current)
    result = run(bench, source, sink)
    assert result.code != 0
    assert "already 1 mV away" in result.stderr


def test_ramp_outside_the_record(tmp_path, wrdata, bench):
    source, sink = write_pair(wrdata, tmp_path, 200e-6, 80e-6)
    result = bench("load.py", "--source", source, "--sink", sink, "--ramp-at", "3m")
    assert result.code != 0
    assert "does not hold the ramp start" in result.stderr


def test_missing_file(tmp_path, wrdata, bench):
    source, _ = write_pair(wrdata, tmp_path, 200e-6, 80e-6)
    result = run(bench, source, tmp_path / "none.dat")
    assert result.code != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    source, sink = write_pair(wrdata, tmp_path, 200e-6, 80e-6)
    result = run(bench, source, garbled(sink))
    assert result.code != 0
    assert result.stdout == ""
    assert "sink.dat" in result.stderr
