import math

import numpy as np
import pytest

NAMES = ["time", "v(load)", "v(vdd)"]
TIME = np.linspace(0, 20e-6, 4001)
FIRST, LAST, STEP_END = 3e-6, 9.2e-6, 3.2e-6
DIP = ["--first-edge", "3u", "--last-edge", "9.2u", "--level", "0.6"]
STEP = ["--first-edge", "3u", "--last-edge", "3.2u", "--level", "0.6"]


def ramp(at, size, edge=0.2e-6):
    """A move of size with a straight edge from at."""
    return size * np.clip((TIME - at) / edge, 0, 1)


def dip(low=0.9):
    return 1.2 + ramp(FIRST, low - 1.2) - ramp(LAST - 0.2e-6, low - 1.2)


def excursion(peak, decay, at):
    """Jump to peak at the given time, then an exponential decay with the time constant decay."""
    since = TIME - at
    return np.where(since >= 0, peak * np.exp(-np.clip(since, 0, None) / decay), 0.0)


def record(*excursions, vdd=None):
    out = 0.6 + sum((excursion(*each) for each in excursions), np.zeros_like(TIME))
    return TIME, out, dip() if vdd is None else vdd


def measure(wrdata, bench, tmp_path, columns, arguments=DIP):
    path = wrdata(tmp_path / "dip.dat", NAMES, *columns)
    return bench("dip.py", path, *arguments)


def failure(result, *words):
    assert result.code != 0
    assert result.stdout == ""
    assert all(word in result.stderr for word in words), result.stderr


def test_dip_with_known_peak(tmp_path, wrdata, bench):
    # The line falls 3 mV on the way down and rises 4 mV, with tau 1 us, after the supply is back.
    # An exponential of peak p stays within the band b from tau ln(p/b) on.
    result = measure(wrdata, bench, tmp_path, record((-3e-3, 0.5e-6, FIRST), (4e-3, 1e-6, LAST)))
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"dip_peak_mv", "dip_below_mv", "dip_recover_us", "dip_shift_mv",
                                   "dip_supply_min_v"}
    assert result.figures["dip_peak_mv"] == pytest.approx(4.0, abs=1e-3)
    assert result.figures["dip_below_mv"] == pytest.approx(-3.0, abs=1e-3)
    assert result.figures["dip_recover_us"] == pytest.approx(math.log(4 / 1), rel=0.01)
    assert result.figures["dip_shift_mv"] == pytest.approx(0.0, abs=1e-3)
    assert result.figures["dip_supply_min_v"] == pytest.approx(0.9)


def test_last_edge_from_the_end(tmp_path, wrdata, bench):
    # The record ends 10.8 us after the last edge, so --after 10.8u names the same edge as
    # --last-edge 9.2u, and 1 us earlier moves the recovery by 1 us
    columns = record((-3e-3, 0.5e-6, FIRST), (4e-3, 1e-6, LAST))
    same = measure(wrdata, bench, tmp_path, columns, ["--first-edge", "3u", "--after", "10.8u", "--level", "0.6"])
    assert same.code == 0, same.stderr
    assert same.figures["dip_recover_us"] == pytest.approx(math.log(4), rel=0.01)
    later = measure(wrdata, bench, tmp_path, columns, ["--first-edge", "3u", "--after", "11.8u", "--level", "0.6"])
    assert later.figures["dip_recover_us"] == pytest.approx(math.log(4) + 1, rel=0.01)


def test_line_only_falls(tmp_path, wrdata, bench):
    # The line ends 0.3 mV low, so its highest point after the first edge is still below the level before
    time, out, vdd = record((-5e-3, 0.5e-6, FIRST), (-2e-3, 0.4e-6, LAST))
    result = measure(wrdata, bench, tmp_path, (time, out - 0.3e-3 * (time >= FIRST), vdd))
    assert result.code == 0, result.stderr
    assert result.figures["dip_peak_mv"] == 0.0
    assert result.figures["dip_below_mv"] == pytest.approx(-5.3, abs=1e-3)
    assert result.figures["dip_shift_mv"] == pytest.approx(-0.3, abs=1e-3)
    assert result.figures["dip_recover_us"] == pytest.approx(0.4 * math.log(2), rel=0.01)


@pytest.mark.parametrize("early, late", [(6e-3, 2e-3), (2e-3, 6e-3)])
def test_larger_peak_wherever_it_lies(tmp_path, wrdata, bench, early, late):
    result = measure(wrdata, bench, tmp_path, record((early, 0.5e-6, FIRST), (late, 1e-6, LAST)))
    assert result.code == 0, result.stderr
    assert result.figures["dip_peak_mv"] == pytest.approx(6.0, abs=1e-3)
    assert result.figures["dip_below_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result.figures["dip_recover_us"] == pytest.approx(math.log(late / 1e-3), rel=0.01)


def test_step_shifts_level(tmp_path, wrdata, bench):
    # Recovery counts to the new level, 0.5 mV up, and the peak from the old one
    vdd = 1.32 + ramp(FIRST, -0.24)
    out = 0.6 + (0.5e-3 + excursion(3e-3, 1e-6, STEP_END)) * (TIME >= STEP_END)
    result = measure(wrdata, bench, tmp_path, (TIME, out, vdd), STEP)
    assert result.code == 0, result.stderr
    assert result.figures["dip_shift_mv"] == pytest.approx(0.5, abs=1e-3)
    assert result.figures["dip_peak_mv"] == pytest.approx(3.5, abs=1e-3)
    assert result.figures["dip_recover_us"] == pytest.approx(math.log(3), rel=0.01)
    assert result.figures["dip_supply_min_v"] == pytest.approx(1.08)


def test_no_move(tmp_path, wrdata, bench):
    result = measure(wrdata, bench, tmp_path, record())
    assert result.code == 0, result.stderr
    assert result.figures["dip_peak_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result.figures["dip_recover_us"] == 0.0


@pytest.mark.parametrize("since, until", [(0.0, FIRST), (LAST, 21e-6)])
def test_never_settles(tmp_path, wrdata, bench, since, until):
    time, out, vdd = record()
    ripple = 2e-3 * np.sin(2 * np.pi * time / 0.3e-6) * (time >= since) * (time < until)
    failure(measure(wrdata, bench, tmp_path, (time, out + ripple, vdd)), "settle")


@pytest.mark.parametrize("shift", [-0.3, 0.02 * (TIME >= LAST)])
def test_output_not_following(tmp_path, wrdata, bench, shift):
    time, out, vdd = record()
    failure(measure(wrdata, bench, tmp_path, (time, out + shift, vdd)), "not following")


@pytest.mark.parametrize("vdd", [1.2 + 0 * TIME, dip(low=1.19)])
def test_supply_never_moves(tmp_path, wrdata, bench, vdd):
    failure(measure(wrdata, bench, tmp_path, record(vdd=vdd)), "supply", "no dip or step")


@pytest.mark.parametrize("arguments, words", [
    (["--first-edge", "9.2u", "--last-edge", "3u"], "in that order"),
    (["--first-edge", "0", "--last-edge", "9.2u"], "in that order"),
    (["--first-edge", "20n", "--last-edge", "9.2u"], "fewer than 10 samples"),
    (["--first-edge", "3u", "--last-edge", "25u"], "in that order"),
    (["--first-edge", "3u", "--last-edge", "9.2u", "--band", "0"], "positive"),
])
def test_bad_arguments(tmp_path, wrdata, bench, arguments, words):
    failure(measure(wrdata, bench, tmp_path, record(), [*arguments, "--level", "0.6"]), words)


def test_record_ends_early(tmp_path, wrdata, bench):
    keep = TIME < LAST + 0.3e-6
    columns = [column[keep] for column in record((4e-3, 1e-6, LAST))]
    failure(measure(wrdata, bench, tmp_path, columns), "too soon after the last edge")


def test_missing_file(tmp_path, bench):
    failure(bench("dip.py", tmp_path / "dip.dat", *DIP), "cannot read")


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(wrdata(tmp_path / "dip.dat", NAMES, *record()))
    failure(bench("dip.py", path, *DIP), "dip.dat")
