import math

import numpy as np
import pytest

NAMES = ["time", "v(load)", "idd_ua"]
TIME = np.linspace(0, 200e-6, 4001)
UP_AT, DOWN_AT = 40e-6, 120e-6
ARGUMENTS = ["--up-at", "40u", "--down-at", "120u", "--level", "0.6"]


def excursion(peak, decay, since):
    """Jump to peak at the edge, then an exponential decay of its own time constant."""
    return np.where(since >= 0, peak * np.exp(-np.clip(since, 0, None) / decay), 0.0)


def record(up_peak=-3e-3, up_decay=2e-6, down_peak=2e-3, down_decay=4e-6, shift=0.0, idd_fast=128.0, idd_low=71.0):
    """Output at 0.6 V with one excursion after each edge; shift moves the fast-speed level."""
    fast = (TIME >= UP_AT) & (TIME < DOWN_AT)
    out = 0.6 + shift * fast
    out = out + excursion(up_peak, up_decay, TIME - UP_AT) * fast
    out = out + excursion(down_peak, down_decay, TIME - DOWN_AT) * (TIME >= DOWN_AT)
    idd = np.where(fast, idd_fast, idd_low)
    return TIME, out, idd


def write(wrdata, path, columns):
    return wrdata(path, NAMES, *columns)


def test_exponential_excursions(tmp_path, wrdata, bench):
    path = write(wrdata, tmp_path / "range.dat", record())
    result = bench("range.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr

    # An exponential of peak p stays within the band b once exp(-t/tau) < b/p
    assert result.figures["peak_up_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert result.figures["peak_down_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result.figures["recover_up_us"] == pytest.approx(2 * math.log(3 / 0.6), rel=0.01)
    assert result.figures["recover_down_us"] == pytest.approx(4 * math.log(2 / 0.6), rel=0.01)
    assert result.figures["range_peak_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert result.figures["range_recover_us"] == pytest.approx(4 * math.log(2 / 0.6), rel=0.01)


@pytest.mark.parametrize("up, down", [((-3e-3, 2e-6), (5e-3, 1e-6)), ((-5e-3, 1e-6), (3e-3, 2e-6))])
def test_worse_direction_in_both_orders(tmp_path, wrdata, bench, up, down):
    path = write(wrdata, tmp_path / "range.dat", record(*up, *down))
    result = bench("range.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr

    # The larger peak and the longer recovery, each with its sign and from its own direction
    larger = max(up[0], down[0], key=abs)
    assert result.figures["range_peak_mv"] == pytest.approx(larger * 1e3, abs=1e-6)
    slower = max(math.log(abs(peak) / 0.6e-3) * decay for peak, decay in (up, down))
    assert result.figures["range_recover_us"] == pytest.approx(slower * 1e6, rel=0.01)


def test_level_shift_between_speeds(tmp_path, wrdata, bench):
    # The level is 1 mV higher in fast speed and moves there with a 3 us lag after each edge
    time, _, idd = record()
    fast = (time >= UP_AT) & (time < DOWN_AT)
    since_up, since_down = time - UP_AT, time - DOWN_AT
    out = 0.6 + 1e-3 * np.where(fast, 1 - np.exp(-since_up / 3e-6), 0.0)
    out = out + 1e-3 * np.where(time >= DOWN_AT, np.exp(-np.clip(since_down, 0, None) / 3e-6), 0.0)
    path = write(wrdata, tmp_path / "range.dat", (time, out, idd))
    result = bench("range.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert result.figures["peak_up_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert result.figures["peak_down_mv"] == pytest.approx(1.0, abs=1e-3)
    assert result.figures["recover_up_us"] == pytest.approx(3 * math.log(1 / 0.6), rel=0.01)
    assert result.figures["recover_down_us"] == pytest.approx(3 * math.log(1 / 0.6), rel=0.01)


def test_wider_band(tmp_path, wrdata, bench):
    path = write(wrdata, tmp_path / "range.dat", record())
    result = bench("range.py", path, *ARGUMENTS, "--band", "1m")
    assert result.code == 0, result.stderr
    assert result.figures["recover_up_us"] == pytest.approx(2 * math.log(3), rel=0.01)
    assert result.figures["recover_down_us"] == pytest.approx(4 * math.log(2), rel=0.01)


def test_no_excursion(tmp_path, wrdata, bench):
    path = write(wrdata, tmp_path / "range.dat", record(0.0, 1e-6, 0.0, 1e-6))
    result = bench("range.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert result.figures["range_peak_mv"] == 0.0
    assert result.figures["range_recover_us"] == 0.0


@pytest.mark.parametrize("segment", ["up", "down"])
def test_never_settles(tmp_path, wrdata, bench, segment):
    time, out, idd = record()
    start, stop = (UP_AT, DOWN_AT) if segment == "up" else (DOWN_AT, TIME[-1])
    ripple = 2e-3 * np.sin(2 * np.pi * (time - start) / 7e-6) * (time > start) * (time <= stop)
    path = write(wrdata, tmp_path / "range.dat", (time, out + ripple, idd))
    result = bench("range.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert f"{segment}: " in result.stderr and "settle" in result.stderr


def test_output_not_following(tmp_path, wrdata, bench):
    time, out, idd = record()
    path = write(wrdata, tmp_path / "range.dat", (time, out - 0.3, idd))
    result = bench("range.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "not following" in result.stderr


@pytest.mark.parametrize("idd_fast, idd_low", [(71.0, 71.0), (71.0, 128.0)])
def test_speed_unchanged(tmp_path, wrdata, bench, idd_fast, idd_low):
    path = write(wrdata, tmp_path / "range.dat", record(idd_fast=idd_fast, idd_low=idd_low))
    result = bench("range.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "did not change the speed" in result.stderr


@pytest.mark.parametrize("edges", [["--up-at", "120u", "--down-at", "40u"], ["--up-at", "40u", "--down-at", "300u"]])
def test_edges_outside_record(tmp_path, wrdata, bench, edges):
    path = write(wrdata, tmp_path / "range.dat", record())
    result = bench("range.py", path, *edges)
    assert result.code != 0
    assert result.stdout == ""


def test_missing_file(tmp_path, bench):
    result = bench("range.py", tmp_path / "range.dat", *ARGUMENTS)
    assert result.code != 0
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(write(wrdata, tmp_path / "range.dat", record()))
    result = bench("range.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "range.dat" in result.stderr
