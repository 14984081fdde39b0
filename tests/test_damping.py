import math

import numpy as np
import pytest

TIME = np.linspace(0, 45e-6, 9001)
ON_AT, OFF_AT = 1e-6, 23e-6
ARGUMENTS = ["--on-at", "1u", "--off-at", "23u"]
DIP = 1e-3
NATURAL = 2 * math.pi * 1e6


def ringing(zeta):
    """Output of a second-order loop after a load step, from 0: a damped sine back to the level."""
    def shape(since):
        decay, damped = zeta * NATURAL, NATURAL * math.sqrt(1 - zeta**2)
        return np.exp(-decay * since) * np.sin(damped * since)
    return shape


def first_order(tau):
    """A first-order move to a new level, without overshoot."""
    return lambda since: 1 - np.exp(-since / tau)


def response(on, off):
    """0.6 V, pulled down by the load from ON_AT, pushed back up when it goes at OFF_AT."""
    since_on, since_off = np.clip(TIME - ON_AT, 0, None), np.clip(TIME - OFF_AT, 0, None)
    return 0.6 - DIP * on(since_on) + DIP * off(since_off)


def expected(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def write_out(wrdata, path, out):
    return wrdata(path, ["time", "v(load)"], TIME, out)


def test_known_damping(tmp_path, wrdata, bench):
    path = write_out(wrdata, tmp_path / "step.dat", response(ringing(0.5), ringing(0.5)))
    result = bench("damping.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"overshoot_pct"}
    assert expected(0.5) == pytest.approx(16.3, abs=0.05)
    assert result.figures["overshoot_pct"] == pytest.approx(expected(0.5), rel=0.005)


def test_first_order(tmp_path, wrdata, bench):
    shape = first_order(0.3e-6)
    result = bench("damping.py", write_out(wrdata, tmp_path / "step.dat", response(shape, shape)), *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert result.figures["overshoot_pct"] == 0.0
    assert result.notes == ["note: neither edge overshoots"]


@pytest.mark.parametrize("on, off, worst, other", [(0.5, 0.3, "load-off", "load-on"),
                                                   (0.3, 0.5, "load-on", "load-off")])
def test_larger_edge_is_printed(tmp_path, wrdata, bench, on, off, worst, other):
    path = write_out(wrdata, tmp_path / "step.dat", response(ringing(on), ringing(off)))
    result = bench("damping.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert result.figures["overshoot_pct"] == pytest.approx(expected(0.3), rel=0.005)
    assert f"from the {worst} edge" in result.notes[0]
    assert f"the {other} edge at" in result.notes[0] and f"{expected(0.5):.3g}%" in result.notes[0]


@pytest.mark.parametrize("edge", ["on", "off"])
def test_never_settles(tmp_path, wrdata, bench, edge):
    slow = ringing(0.005)
    on, off = (slow, ringing(0.5)) if edge == "on" else (ringing(0.5), slow)
    result = bench("damping.py", write_out(wrdata, tmp_path / "step.dat", response(on, off)), *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert f"load {edge}: " in result.stderr and "settle" in result.stderr


def test_flat_record(tmp_path, wrdata, bench):
    result = bench("damping.py", write_out(wrdata, tmp_path / "step.dat", np.full_like(TIME, 0.6)), *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "1 uV" in result.stderr


@pytest.mark.parametrize("arguments", [["--on-at", "23u", "--off-at", "1u"], ["--on-at", "1u", "--off-at", "50u"]])
def test_edges_outside_the_record(tmp_path, wrdata, bench, arguments):
    path = write_out(wrdata, tmp_path / "step.dat", response(ringing(0.5), ringing(0.5)))
    result = bench("damping.py", path, *arguments)
    assert result.code != 0
    assert "on-at and off-at" in result.stderr


def test_missing_file(tmp_path, bench):
    result = bench("damping.py", tmp_path / "step.dat", *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(write_out(wrdata, tmp_path / "step.dat", response(ringing(0.5), ringing(0.5))))
    result = bench("damping.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "step.dat" in result.stderr
