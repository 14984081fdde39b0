import numpy as np
import pytest

NAMES = ["v-sweep", "vok", "ready", "err_mv"]


def sweep(trip=0.95, knee=0.90, slope=100.0, level=-0.5, top=1.32, bottom=0.6):
    """Falling supply in 2 mV steps. vok crosses half the supply at trip; the line sits at level
    (mV) down to knee and then moves by slope mV per volt, so it has moved 1 mV at knee - 1/slope."""
    supply = np.round(np.arange(top, bottom - 1e-9, -0.002), 6)
    vok = supply / (1 + np.exp(-(supply - trip) / 0.004))
    ready = supply.copy()
    error = level - slope * np.clip(knee - supply, 0, None)
    return supply, vok, ready, error


def test_known_sweep(tmp_path, wrdata, bench):
    path = wrdata(tmp_path / "supervisor.dat", NAMES, *sweep())
    result = bench("supervisor.py", path)
    assert result.code == 0, result.stderr
    assert result.figures["trip_v"] == pytest.approx(0.95, abs=2e-4)
    assert result.figures["limit_v"] == pytest.approx(0.89, abs=1e-6)
    assert result.figures["margin_mv"] == pytest.approx(60.0, abs=0.2)


def test_trip_below_limit(tmp_path, wrdata, bench):
    path = wrdata(tmp_path / "supervisor.dat", NAMES, *sweep(trip=0.85))
    result = bench("supervisor.py", path)
    assert result.code == 0, result.stderr
    assert result.figures["margin_mv"] == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("slope", [100.0, -100.0])
def test_line_moves_either_way(tmp_path, wrdata, bench, slope):
    path = wrdata(tmp_path / "supervisor.dat", NAMES, *sweep(slope=slope))
    result = bench("supervisor.py", path)
    assert result.code == 0, result.stderr
    assert result.figures["limit_v"] == pytest.approx(0.89, abs=1e-6)


def test_band(tmp_path, wrdata, bench):
    path = wrdata(tmp_path / "supervisor.dat", NAMES, *sweep())
    result = bench("supervisor.py", path, "--band", "2")
    assert result.code == 0, result.stderr
    assert result.figures["limit_v"] == pytest.approx(0.88, abs=1e-6)


def test_level_read_at_reference(tmp_path, wrdata, bench):
    # The line drifts by 0.5 mV per 0.1 V of supply as well. Read at 1.08 V it has moved 1 mV
    # at 94.4/105 = 0.899 V; read at 1.32 V the drift alone moves it 1 mV at 1.12 V.
    supply, vok, ready, _ = sweep()
    error = -0.5 - 5.0 * (1.08 - supply) - 100.0 * np.clip(0.90 - supply, 0, None)
    path = wrdata(tmp_path / "supervisor.dat", NAMES, supply, vok, ready, error)
    result = bench("supervisor.py", path)
    assert result.code == 0, result.stderr
    assert result.figures["limit_v"] == pytest.approx(94.4 / 105, abs=1e-5)
    result = bench("supervisor.py", path, "--reference", "1.32")
    assert result.code == 0, result.stderr
    assert result.figures["limit_v"] == pytest.approx(1.12, abs=1e-5)


@pytest.mark.parametrize("width", [0.01, 0.03])
def test_highest_trip_counts(tmp_path, wrdata, bench, width):
    # vok low for a while below 1.00 V, up again, and low for good below 0.95 V
    supply, _, ready, error = sweep()
    low = ((supply < 1.0) & (supply > 1.0 - width)) | (supply < 0.95)
    vok = np.where(low, 0.0, supply)
    path = wrdata(tmp_path / "supervisor.dat", NAMES, supply, vok, ready, error)
    result = bench("supervisor.py", path)
    assert result.code == 0, result.stderr
    assert result.figures["trip_v"] == pytest.approx(0.999, abs=1e-3)


def test_hold_above_limit(tmp_path, wrdata, bench):
    supply, vok, ready, error = sweep()
    ready = np.where(supply < 0.95, 0.0, supply)
    path = wrdata(tmp_path / "supervisor.dat", NAMES, supply, vok, ready, error)
    result = bench("supervisor.py", path)
    assert result.code != 0
    assert result.stdout == ""
    assert "hold" in result.stderr


def test_hold_below_limit_allowed(tmp_path, wrdata, bench):
    supply, vok, ready, error = sweep()
    ready = np.where(supply < 0.85, 0.0, supply)
    path = wrdata(tmp_path / "supervisor.dat", NAMES, supply, vok, ready, error)
    result = bench("supervisor.py", path)
    assert result.code == 0, result.stderr
    assert result.figures["limit_v"] == pytest.approx(0.89, abs=1e-6)


def test_never_trips(tmp_path, wrdata, bench):
    supply, _, ready, error = sweep()
    path = wrdata(tmp_path / "supervisor.dat", NAMES, supply, supply, ready, error)
    result = bench("supervisor.py", path)
    assert result.code != 0
    assert "never trips" in result.stderr


def test_tripped_at_top(tmp_path, wrdata, bench):
    supply, _, ready, error = sweep()
    path = wrdata(tmp_path / "supervisor.dat", NAMES, supply, np.zeros_like(supply), ready, error)
    result = bench("supervisor.py", path)
    assert result.code != 0
    assert "never lets go" in result.stderr


def test_line_never_moves(tmp_path, wrdata, bench):
    path = wrdata(tmp_path / "supervisor.dat", NAMES, *sweep(slope=0.0))
    result = bench("supervisor.py", path)
    assert result.code != 0
    assert "limit" in result.stderr


def test_rising_sweep(tmp_path, wrdata, bench):
    columns = [column[::-1] for column in sweep()]
    path = wrdata(tmp_path / "supervisor.dat", NAMES, *columns)
    result = bench("supervisor.py", path)
    assert result.code != 0
    assert "does not fall" in result.stderr


def test_reference_outside_sweep(tmp_path, wrdata, bench):
    path = wrdata(tmp_path / "supervisor.dat", NAMES, *sweep(top=1.05))
    result = bench("supervisor.py", path)
    assert result.code != 0
    assert "--reference" in result.stderr


def test_missing_file(tmp_path, bench):
    result = bench("supervisor.py", tmp_path / "supervisor.dat")
    assert result.code != 0
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(wrdata(tmp_path / "supervisor.dat", NAMES, *sweep()))
    result = bench("supervisor.py", path)
    assert result.code != 0
    assert result.stdout == ""
    assert "supervisor.dat" in result.stderr
