import math

import numpy as np
import pytest

NAMES = ["time", "v(load)", "v(inp)", "idd_ua"]
TIME = np.linspace(0, 45e-6, 4501)
PD_AT, WAKE = 5e-6, 15e-6
EDGES = ["--pd-at", "5u", "--wake-at", "15u"]

# 3 mV lost while off, after the entry window and before the idd window
DROOP = [(8e-6, 0.0), (12e-6, -3e-3), (WAKE, -3e-3)]


def line(*knots, decay=1e-6):
    """Out through the knots (time, offset from 0.6 V) joined by straight lines, then from the last
    knot an exponential decay to 0.6 V with the time constant decay."""
    times, offsets = zip((0.0, 0.0), *knots)
    since = TIME - times[-1]
    tail = offsets[-1] * np.exp(-np.clip(since, 0, None) / decay)
    return 0.6 + np.where(since > 0, tail, np.interp(TIME, times, offsets))


def supply():
    """50 uA while on; while off, 0.1 uA at pd-at rising by 0.05 uA per us, which makes 0.55 uA on
    average over the 2 us before the wake."""
    off = (TIME > PD_AT + 50e-9) & (TIME < WAKE + 50e-9)
    return np.where(off, 0.1 + 0.05e6 * (TIME - PD_AT), 50.0)


def record(*knots, decay=1e-6, inp=0.6):
    return TIME, line(*knots, decay=decay), inp + 0 * TIME, supply()


def measure(wrdata, bench, tmp_path, columns, arguments=EDGES):
    path = wrdata(tmp_path / "power_down.dat", NAMES, *columns)
    return bench("power_down.py", path, *arguments)


def failure(result, *words):
    assert result.code != 0
    assert result.stdout == ""
    assert all(word in result.stderr for word in words), result.stderr


def test_droop_and_wake_with_known_peak(tmp_path, wrdata, bench):
    # The line rises in 0.1 us from 3 mV low to 4 mV above inp, then decays with tau 1 us.
    # An exponential of peak p stays within the band b from tau ln(p/b) on.
    result = measure(wrdata, bench, tmp_path, record(*DROOP, (WAKE + 0.1e-6, 4e-3)))
    assert result.code == 0, result.stderr
    assert list(result.figures) == ["pd_idd_ua", "wake_peak_mv", "wake_fall_mv", "wake_us",
                                    "pd_droop_mv", "pd_entry_mv"]
    assert result.figures["pd_idd_ua"] == pytest.approx(0.55, rel=1e-4)
    assert result.figures["wake_peak_mv"] == pytest.approx(4.0, abs=1e-3)
    assert result.figures["wake_fall_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result.figures["wake_us"] == pytest.approx(0.1 + math.log(4 / 0.6), rel=0.01)
    assert result.figures["pd_droop_mv"] == pytest.approx(3.0, abs=1e-3)
    assert result.figures["pd_entry_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("window, mean", [("2u", 0.55), ("1u", 0.575), ("4u", 0.5)])
def test_idd_window(tmp_path, wrdata, bench, window, mean):
    result = measure(wrdata, bench, tmp_path, record(), [*EDGES, "--idd-window", window])
    assert result.code == 0, result.stderr
    assert result.figures["pd_idd_ua"] == pytest.approx(mean, rel=1e-4)


@pytest.mark.parametrize("first, second", [(1e-3, -2e-3), (-2e-3, 1e-3)])
def test_larger_entry_move_wherever_it_lies(tmp_path, wrdata, bench, first, second):
    # The 5 mV move 1 us after pd-at lies outside the entry window
    knots = [(PD_AT, 0.0), (PD_AT + 0.1e-6, first), (PD_AT + 0.2e-6, 0.0), (PD_AT + 0.3e-6, second),
             (PD_AT + 0.4e-6, 0.0), (PD_AT + 1e-6, 0.0), (PD_AT + 1.1e-6, 5e-3), (PD_AT + 1.2e-6, 0.0)]
    result = measure(wrdata, bench, tmp_path, record(*knots))
    assert result.code == 0, result.stderr
    assert result.figures["pd_entry_mv"] == pytest.approx(2.0, abs=1e-3)
    assert result.figures["pd_droop_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("early, late", [(6e-3, 2e-3), (2e-3, 6e-3)])
def test_larger_wake_peak_wherever_it_lies(tmp_path, wrdata, bench, early, late):
    knots = [(WAKE, 0.0), (WAKE + 0.1e-6, early), (WAKE + 0.5e-6, 0.0), (WAKE + 1e-6, late)]
    result = measure(wrdata, bench, tmp_path, record(*knots))
    assert result.code == 0, result.stderr
    assert result.figures["wake_peak_mv"] == pytest.approx(6.0, abs=1e-3)
    assert result.figures["wake_fall_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result.figures["wake_us"] == pytest.approx(1.0 + math.log(late / 0.6e-3), rel=0.01)


@pytest.mark.parametrize("early, late", [(1e-3, 2.5e-3), (2.5e-3, 1e-3)])
def test_larger_wake_fall_wherever_it_lies(tmp_path, wrdata, bench, early, late):
    # The falls count from the line at the wake, 3 mV low, not from its level before pd-at
    knots = [*DROOP, (WAKE + 0.1e-6, -3e-3 - early), (WAKE + 0.3e-6, -3e-3), (WAKE + 0.5e-6, -3e-3 - late),
             (WAKE + 1e-6, 2e-3)]
    result = measure(wrdata, bench, tmp_path, record(*knots))
    assert result.code == 0, result.stderr
    assert result.figures["wake_fall_mv"] == pytest.approx(2.5, abs=1e-3)
    assert result.figures["wake_peak_mv"] == pytest.approx(2.0, abs=1e-3)
    assert result.figures["wake_us"] == pytest.approx(1.0 + math.log(2 / 0.6), rel=0.01)
    assert result.figures["pd_droop_mv"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("level", [0.1, 0.6])
def test_recovery_from_a_discharged_line(tmp_path, wrdata, bench, level):
    # The line is set 0.1 V or 0.6 V low 1 us after pd-at and climbs back with tau 1 us after the
    # wake, to 1 mV below inp, so the peak above inp is negative
    knots = [(PD_AT + 1e-6, 0.0), (PD_AT + 1.1e-6, -level), (WAKE, -level)]
    result = measure(wrdata, bench, tmp_path, record(*knots, inp=0.601))
    assert result.code == 0, result.stderr
    assert result.figures["pd_droop_mv"] == pytest.approx(level * 1e3, abs=1e-3)
    assert result.figures["pd_entry_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result.figures["wake_peak_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert result.figures["wake_fall_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result.figures["wake_us"] == pytest.approx(math.log(level / 0.6e-3), rel=0.01)


def test_band_sets_settling(tmp_path, wrdata, bench):
    result = measure(wrdata, bench, tmp_path, record((WAKE, 0.0), (WAKE + 0.1e-6, 4e-3)), [*EDGES, "--band", "0.2m"])
    assert result.code == 0, result.stderr
    assert result.figures["wake_us"] == pytest.approx(0.1 + math.log(4 / 0.2), rel=0.01)


def test_no_move(tmp_path, wrdata, bench):
    result = measure(wrdata, bench, tmp_path, record())
    assert result.code == 0, result.stderr
    for name in ["wake_peak_mv", "wake_fall_mv", "pd_droop_mv", "pd_entry_mv"]:
        assert result.figures[name] == pytest.approx(0.0, abs=1e-6)
    assert result.figures["wake_us"] == 0.0


@pytest.mark.parametrize("since, until", [(0.0, PD_AT), (WAKE, 46e-6)])
def test_never_settles(tmp_path, wrdata, bench, since, until):
    time, out, inp, idd = record()
    ripple = 2e-3 * np.sin(2 * np.pi * time / 0.3e-6) * (time >= since) * (time < until)
    failure(measure(wrdata, bench, tmp_path, (time, out + ripple, inp, idd)), "settle")


@pytest.mark.parametrize("shift, words", [(-0.3, "before"), (0.02 * (TIME >= WAKE), "after")])
def test_output_not_following(tmp_path, wrdata, bench, shift, words):
    time, out, inp, idd = record()
    failure(measure(wrdata, bench, tmp_path, (time, out + shift, inp, idd)), words, "not following")


@pytest.mark.parametrize("arguments, words", [
    (["--pd-at", "15u", "--wake-at", "5u"], "in that order"),
    (["--pd-at", "0", "--wake-at", "15u"], "in that order"),
    (["--pd-at", "5u", "--wake-at", "50u"], "in that order"),
    (["--pd-at", "50n", "--wake-at", "15u"], "fewer than 10 samples before pd-at"),
    ([*EDGES, "--band", "0"], "positive"),
    ([*EDGES, "--band=-1m"], "positive"),
    ([*EDGES, "--idd-window", "0"], "positive"),
    ([*EDGES, "--idd-window", "11u"], "before pd-at"),
    ([*EDGES, "--idd-window", "50n"], "fewer than 10 samples in the idd window"),
])
def test_bad_arguments(tmp_path, wrdata, bench, arguments, words):
    failure(measure(wrdata, bench, tmp_path, record(), arguments), words)


def test_record_ends_early(tmp_path, wrdata, bench):
    keep = TIME < WAKE + 0.3e-6
    columns = [column[keep] for column in record((WAKE, 0.0), (WAKE + 0.1e-6, 4e-3))]
    failure(measure(wrdata, bench, tmp_path, columns), "too soon after the wake")


def test_missing_file(tmp_path, bench):
    failure(bench("power_down.py", tmp_path / "power_down.dat", *EDGES), "cannot read")


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(wrdata(tmp_path / "power_down.dat", NAMES, *record()))
    failure(bench("power_down.py", path, *EDGES), "power_down.dat")
