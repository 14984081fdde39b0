import numpy as np
import pytest

NAMES = ["frequency", "gain", "gain"]

# 30 points a decade from 0.9 Hz to 110 MHz, so that 1 kHz and 100 kHz fall between samples
FREQUENCY = np.logspace(np.log10(0.9), np.log10(110e6), 243)

# PSRR in dB, straight in log frequency between knots. It is flat to 100 Hz, falls at 20 dB a
# decade to past 100 kHz and rises again to 12 dB.
SLOPE = [(0.9, 70.0), (100.0, 70.0), (150e3, 10.0 - 20 * np.log10(1.5)), (250e3, 12.0)]


def response(knots, frequency=FREQUENCY):
    """Complex out / vdd whose PSRR follows the knots, with a phase that turns over the sweep."""
    log_f, psrr = zip(*[(np.log10(f), value) for f, value in knots])
    rejection = np.interp(np.log10(frequency), log_f, psrr)
    phase = -np.arctan(frequency / 1e4) + 0.5
    return frequency, 10 ** (-rejection / 20) * np.cos(phase), 10 ** (-rejection / 20) * np.sin(phase)


def write(wrdata, path, knots, frequency=FREQUENCY):
    return wrdata(path, NAMES, *response(knots, frequency))


def dips(*points):
    """SLOPE continued by sharp minima at the given (frequency, dB) points, knots on samples."""
    knots = list(SLOPE)
    for at, value in points:
        sample = FREQUENCY[np.argmin(np.abs(np.log10(FREQUENCY / at)))]
        knots += [(sample / 1.2, value + 8), (sample, value), (sample * 1.2, value + 8)]
    return sorted(knots + [(110e6, 40.0)])


def test_spot_figures(tmp_path, wrdata, bench):
    path = write(wrdata, tmp_path / "psrr.dat", dips((5e6, -2.0)))
    result = bench("psrr.py", path)
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"psrr_1k_db", "psrr_100k_db", "psrr_worst_db", "psrr_worst_mhz"}

    # Between samples, so only interpolation in log frequency gives these exactly
    assert result.figures["psrr_1k_db"] == pytest.approx(50.0, abs=1e-6)
    assert result.figures["psrr_100k_db"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("low, high", [((0.4e6, -3.0), (5e6, 1.0)), ((0.4e6, 1.0), (5e6, -3.0))])
def test_worst_below_and_above_1mhz(tmp_path, wrdata, bench, low, high):
    path = write(wrdata, tmp_path / "psrr.dat", dips(low, high))
    result = bench("psrr.py", path)
    assert result.code == 0, result.stderr

    worse = min(low, high, key=lambda point: point[1])
    assert result.figures["psrr_worst_db"] == pytest.approx(worse[1], abs=1e-6)
    assert result.figures["psrr_worst_mhz"] == pytest.approx(worse[0] / 1e6, rel=0.04)


def test_dip_below_band_ignored(tmp_path, wrdata, bench):
    # A deep minimum at 20 kHz lies outside the band, so the worst is the one at 3 MHz
    path = write(wrdata, tmp_path / "psrr.dat", dips((20e3, -10.0), (3e6, 2.0)))
    result = bench("psrr.py", path)
    assert result.code == 0, result.stderr
    assert result.figures["psrr_worst_db"] == pytest.approx(2.0, abs=1e-6)
    assert result.figures["psrr_worst_mhz"] == pytest.approx(3.0, rel=0.04)


def test_worst_at_band_edge(tmp_path, wrdata, bench):
    # Rising at 10 dB a decade from 10 kHz on, so the worst is the interpolated value at 100 kHz
    path = write(wrdata, tmp_path / "psrr.dat", [(0.9, 70.0), (10e3, 30.0), (110e6, 30 + 10 * np.log10(11e3))])
    result = bench("psrr.py", path)
    assert result.code == 0, result.stderr
    assert result.figures["psrr_worst_db"] == pytest.approx(40.0, abs=1e-6)
    assert result.figures["psrr_worst_mhz"] == pytest.approx(0.1, rel=1e-9)


def test_worst_at_band_top(tmp_path, wrdata, bench):
    # Falling at 10 dB a decade above 1 MHz to the end of the sweep, which runs on past 100 MHz
    path = write(wrdata, tmp_path / "psrr.dat", [(0.9, 70.0), (1e6, 30.0), (110e6, 30 - 10 * np.log10(110))])
    result = bench("psrr.py", path)
    assert result.code == 0, result.stderr
    assert result.figures["psrr_worst_db"] == pytest.approx(10.0, abs=1e-6)
    assert result.figures["psrr_worst_mhz"] == pytest.approx(100.0, rel=1e-9)


def test_sign(tmp_path, wrdata, bench):
    # An output that moves more than the supply has a negative PSRR
    path = write(wrdata, tmp_path / "psrr.dat", [(0.9, -6.0), (110e6, -6.0)])
    result = bench("psrr.py", path)
    assert result.code == 0, result.stderr
    assert result.figures["psrr_1k_db"] == pytest.approx(-6.0, abs=1e-6)
    assert result.figures["psrr_worst_db"] == pytest.approx(-6.0, abs=1e-6)


@pytest.mark.parametrize("low, high", [(10.0, 110e6), (0.9, 10e6), (0.9, 99e6)])
def test_sweep_too_short(tmp_path, wrdata, bench, low, high):
    frequency = np.logspace(np.log10(low), np.log10(high), 300)
    path = write(wrdata, tmp_path / "psrr.dat", dips((5e6, -2.0)), frequency)
    result = bench("psrr.py", path)
    assert result.code != 0
    assert result.stdout == ""
    assert "sweep" in result.stderr


def test_sparse_sweep(tmp_path, wrdata, bench):
    frequency = np.logspace(0, 8, 81)
    path = write(wrdata, tmp_path / "psrr.dat", dips((5e6, -2.0)), frequency)
    result = bench("psrr.py", path)
    assert result.code != 0
    assert "a decade" in result.stderr


def test_zero_response(tmp_path, wrdata, bench):
    frequency, real, imag = response(dips((5e6, -2.0)))
    real[50] = imag[50] = 0.0
    path = wrdata(tmp_path / "psrr.dat", NAMES, frequency, real, imag)
    result = bench("psrr.py", path)
    assert result.code != 0
    assert result.stdout == ""
    assert "zero" in result.stderr


def test_missing_file(tmp_path, bench):
    result = bench("psrr.py", tmp_path / "psrr.dat")
    assert result.code != 0
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(write(wrdata, tmp_path / "psrr.dat", dips((5e6, -2.0))))
    result = bench("psrr.py", path)
    assert result.code != 0
    assert result.stdout == ""
    assert "psrr.dat" in result.stderr
