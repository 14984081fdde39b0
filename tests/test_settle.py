import math

import numpy as np
import pytest

TIME = np.linspace(0, 24e-6, 481)
RISE_AT, FALL_AT, STEP = 2e-6, 12e-6, 0.1
ARGUMENTS = ["--rise-at", "2u", "--fall-at", "12u", "--step", "0.1"]


def response(rise_tau, fall_tau, step=STEP):
    """Output starting at 0.55 V with a first-order rise and fall of its own time constant each."""
    rise = np.where(TIME >= RISE_AT, 1 - np.exp(-np.clip(TIME - RISE_AT, 0, None) / rise_tau), 0.0)
    fall = np.where(TIME >= FALL_AT, 1 - np.exp(-np.clip(TIME - FALL_AT, 0, None) / fall_tau), 0.0)
    return 0.55 + step * (rise - fall)


def write_out(wrdata, path, out):
    return wrdata(path, ["time", "v(out)"], TIME, out)


def test_exponential_steps(tmp_path, wrdata, bench):
    path = write_out(wrdata, tmp_path / "settle.dat", response(0.3e-6, 0.6e-6))
    result = bench("settle.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr

    # A first-order edge stays within 0.1% once exp(-t/tau) < 1e-3
    assert set(result.figures) == {"ts_us", "ts_fall_us"}
    assert result.figures["ts_us"] == pytest.approx(0.3 * math.log(1000), rel=0.02)
    assert result.figures["ts_fall_us"] == pytest.approx(0.6 * math.log(1000), rel=0.02)


def test_step_with_suffix(tmp_path, wrdata, bench):
    path = write_out(wrdata, tmp_path / "settle.dat", response(0.3e-6, 0.6e-6))
    result = bench("settle.py", path, "--rise-at", "2e-6", "--fall-at", "0.012m", "--step", "100m")
    assert result.code == 0, result.stderr
    assert result.figures["ts_us"] == pytest.approx(0.3 * math.log(1000), rel=0.02)


def test_ideal_output(tmp_path, wrdata, bench):
    out = 0.55 + STEP * ((TIME >= RISE_AT) & (TIME < FALL_AT))
    result = bench("settle.py", write_out(wrdata, tmp_path / "settle.dat", out), *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert result.figures == {"ts_us": 0.0, "ts_fall_us": 0.0}


@pytest.mark.parametrize("segment", ["rise", "fall"])
def test_never_settles(tmp_path, wrdata, bench, segment):
    start, stop = (RISE_AT, FALL_AT) if segment == "rise" else (FALL_AT, TIME[-1])
    ripple = np.where((TIME > start) & (TIME <= stop), 0.5e-3 * np.sin(2 * np.pi * TIME / 0.4e-6), 0.0)
    out = response(0.3e-6, 0.6e-6) + ripple
    result = bench("settle.py", write_out(wrdata, tmp_path / "settle.dat", out), *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert f"{segment}: " in result.stderr and "settle" in result.stderr


@pytest.mark.parametrize("cut, settles", [(8.5e-6, True), (9.3e-6, False)])
def test_late_exit_in_rise(tmp_path, wrdata, bench, cut, settles):
    # A 0.5 mV ripple cut off at one of its peaks, either side of the last 10% of the 10 us segment
    since = TIME - RISE_AT
    ripple = 0.5e-3 * np.sin(2 * np.pi * since / 0.4e-6) * (since > 0) * (since <= cut + 1e-9)
    out = response(0.3e-6, 0.6e-6) + ripple
    result = bench("settle.py", write_out(wrdata, tmp_path / "settle.dat", out), *ARGUMENTS)
    if settles:
        assert result.code == 0, result.stderr
        assert result.figures["ts_us"] == pytest.approx(cut * 1e6, abs=0.05)
    else:
        assert result.code != 0
        assert "rise: " in result.stderr


@pytest.mark.parametrize("step", [0.0, 0.05, -0.1])
def test_wrong_move(tmp_path, wrdata, bench, step):
    path = write_out(wrdata, tmp_path / "settle.dat", response(0.3e-6, 0.6e-6, step))
    result = bench("settle.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "moved" in result.stderr


def test_edges_outside_record(tmp_path, wrdata, bench):
    path = write_out(wrdata, tmp_path / "settle.dat", response(0.3e-6, 0.6e-6))
    result = bench("settle.py", path, "--rise-at", "2u", "--fall-at", "30u", "--step", "0.1")
    assert result.code != 0
    assert result.stdout == ""


def test_missing_file(tmp_path, bench):
    result = bench("settle.py", tmp_path / "settle.dat", *ARGUMENTS)
    assert result.code != 0
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(write_out(wrdata, tmp_path / "settle.dat", response(0.3e-6, 0.6e-6)))
    result = bench("settle.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "settle.dat" in result.stderr
