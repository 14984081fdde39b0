import math

import numpy as np
import pytest

NAMES = ["time", "v(load)", "v(vdd)"]
TIME = np.linspace(0, 17e-6, 3401)
UP_AT, DOWN_AT, EDGE = 1e-6, 9e-6, 100e-9
ARGUMENTS = ["--up-at", "1u", "--down-at", "9u", "--step", "20m", "--edge", "100n", "--level", "0.6"]


def ramp(at, size, edge=EDGE):
    """A step of size with a straight edge from at."""
    return size * np.clip((TIME - at) / edge, 0, 1)


def supply(up=(UP_AT, 20e-3), down=(DOWN_AT, -20e-3)):
    return 1.2 + ramp(*up) + ramp(*down)


def excursion(peak, decay, at):
    """Jump to peak at the edge, then an exponential decay of its own time constant."""
    since = TIME - at
    return np.where(since >= 0, peak * np.exp(-np.clip(since, 0, None) / decay), 0.0)


def record(up=(8e-3, 0.5e-6), down=(-6e-3, 0.7e-6), shift=0.0, vdd=None):
    """Output at 0.6 V with one excursion after each edge; shift moves the level between the edges."""
    between = (TIME >= UP_AT) & (TIME < DOWN_AT)
    out = 0.6 + shift * between + excursion(*up, UP_AT) * between + excursion(*down, DOWN_AT)
    return TIME, out, supply() if vdd is None else vdd


def write(wrdata, path, columns):
    return wrdata(path, NAMES, *columns)


def test_exponential_excursions(tmp_path, wrdata, bench):
    # The level sits 0.4 mV higher between the edges. Peaks count from the level before each
    # edge and recoveries to the level after it.
    path = write(wrdata, tmp_path / "supply_step.dat", record((3e-3, 1e-6), (-2e-3, 0.5e-6), shift=0.4e-3))
    result = bench("supply_step.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"step_peak_mv", "step_recover_us", "peak_up_mv", "peak_down_mv",
                                   "recover_up_us", "recover_down_us"}

    # An exponential of peak p stays within the band b once exp(-t/tau) < b/p. The down peak
    # counts from a level that still holds 1 uV of the up excursion.
    assert result.figures["peak_up_mv"] == pytest.approx(3.4, abs=1e-6)
    assert result.figures["peak_down_mv"] == pytest.approx(-2.4, abs=2e-3)
    assert result.figures["recover_up_us"] == pytest.approx(1 * math.log(3 / 0.6), rel=0.01)
    assert result.figures["recover_down_us"] == pytest.approx(0.5 * math.log(2 / 0.6), rel=0.01)
    assert result.figures["step_peak_mv"] == pytest.approx(3.4, abs=1e-6)
    assert result.figures["step_recover_us"] == pytest.approx(1 * math.log(3 / 0.6), rel=0.01)


@pytest.mark.parametrize("up, down", [((5e-3, 0.5e-6), (-3e-3, 1e-6)), ((3e-3, 1e-6), (-5e-3, 0.5e-6))])
def test_worse_edge_in_both_orders(tmp_path, wrdata, bench, up, down):
    path = write(wrdata, tmp_path / "supply_step.dat", record(up, down))
    result = bench("supply_step.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr

    # The larger peak with its sign, and the longer recovery, which comes from the other edge
    larger = max(up[0], down[0], key=abs)
    assert result.figures["step_peak_mv"] == pytest.approx(larger * 1e3, abs=2e-3)
    slower = max(math.log(abs(peak) / 0.6e-3) * decay for peak, decay in (up, down))
    assert result.figures["step_recover_us"] == pytest.approx(slower * 1e6, rel=0.01)
    assert slower == pytest.approx(1e-6 * math.log(3 / 0.6))


def test_wider_band(tmp_path, wrdata, bench):
    path = write(wrdata, tmp_path / "supply_step.dat", record((3e-3, 1e-6), (-2e-3, 0.5e-6)))
    result = bench("supply_step.py", path, *ARGUMENTS, "--band", "1m")
    assert result.code == 0, result.stderr
    assert result.figures["recover_up_us"] == pytest.approx(math.log(3), rel=0.01)
    assert result.figures["recover_down_us"] == pytest.approx(0.5 * math.log(2), rel=0.01)


def test_no_excursion(tmp_path, wrdata, bench):
    path = write(wrdata, tmp_path / "supply_step.dat", record((0.0, 1e-6), (0.0, 1e-6)))
    result = bench("supply_step.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert result.figures["step_peak_mv"] == 0.0
    assert result.figures["step_recover_us"] == 0.0


@pytest.mark.parametrize("segment, start, stop", [("before", 0.0, UP_AT), ("up", UP_AT, DOWN_AT),
                                                  ("down", DOWN_AT, TIME[-1])])
def test_never_settles(tmp_path, wrdata, bench, segment, start, stop):
    time, out, vdd = record()
    ripple = 2e-3 * np.sin(2 * np.pi * (time - start) / 0.3e-6) * (time >= start) * (time < stop)
    path = write(wrdata, tmp_path / "supply_step.dat", (time, out + ripple, vdd))
    result = bench("supply_step.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert f"{segment}: " in result.stderr and "settle" in result.stderr


def test_output_not_following(tmp_path, wrdata, bench):
    time, out, vdd = record()
    path = write(wrdata, tmp_path / "supply_step.dat", (time, out - 0.3, vdd))
    result = bench("supply_step.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "not following" in result.stderr


@pytest.mark.parametrize("vdd, word", [
    (1.2 + 0 * TIME, "moves by"),                                           # no step at all
    (supply(up=(UP_AT, 40e-3), down=(DOWN_AT, -40e-3)), "moves by"),        # twice the size
    (supply(up=(UP_AT, 20e-3), down=(DOWN_AT, 0.0)), "moves by"),           # no step down
    (supply(up=(UP_AT, -20e-3), down=(DOWN_AT, 20e-3)), "moves by"),        # down first
    (supply(up=(UP_AT + 0.5e-6, 20e-3)), "halfway"),                        # up edge late
    (supply(down=(DOWN_AT + 0.2e-6, -20e-3)), "halfway"),                   # down edge late
    (supply() - ramp(4e-6, 20e-3, 10e-9) + ramp(4.02e-6, 20e-3, 10e-9), "times"),  # a dip between
])
def test_supply_steps_wrong(tmp_path, wrdata, bench, vdd, word):
    path = write(wrdata, tmp_path / "supply_step.dat", record(vdd=vdd))
    result = bench("supply_step.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "supply" in result.stderr and word in result.stderr


def test_supply_sags_with_load(tmp_path, wrdata, bench):
    # 150 uA through 1 ohm and a 2 mV sag on each edge still make 20 mV steps at their times
    vdd = supply() - 150e-6 - excursion(2e-3, 50e-9, UP_AT) - excursion(2e-3, 50e-9, DOWN_AT)
    path = write(wrdata, tmp_path / "supply_step.dat", record(vdd=vdd))
    result = bench("supply_step.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert result.figures["peak_up_mv"] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("edges", [["--up-at", "9u", "--down-at", "1u"], ["--up-at", "1u", "--down-at", "20u"],
                                   ["--up-at", "0", "--down-at", "9u"]])
def test_edges_outside_record(tmp_path, wrdata, bench, edges):
    path = write(wrdata, tmp_path / "supply_step.dat", record())
    result = bench("supply_step.py", path, *edges)
    assert result.code != 0
    assert result.stdout == ""


def test_record_ends_early(tmp_path, wrdata, bench):
    keep = TIME < 9.05e-6
    path = write(wrdata, tmp_path / "supply_step.dat", [column[keep] for column in record()])
    result = bench("supply_step.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "record" in result.stderr


def test_missing_file(tmp_path, bench):
    result = bench("supply_step.py", tmp_path / "supply_step.dat", *ARGUMENTS)
    assert result.code != 0
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(write(wrdata, tmp_path / "supply_step.dat", record()))
    result = bench("supply_step.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "supply_step.dat" in result.stderr
