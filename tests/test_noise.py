import math

import numpy as np
import pytest

FREQUENCY = np.logspace(0, 7, 141)
WHITE = 100e-9
ARGUMENTS = ["--spot", "1k", "--low", "1", "--high", "10meg"]


def write_noise(wrdata, path, density, frequency=FREQUENCY):
    return wrdata(path, ["frequency", "onoise_spectrum"], frequency, density)


def test_white(tmp_path, wrdata, bench):
    path = write_noise(wrdata, tmp_path / "noise.dat", np.full_like(FREQUENCY, WHITE))
    result = bench("noise.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"noise_spot_nv", "noise_rms_uv"}
    assert result.figures["noise_spot_nv"] == pytest.approx(100, rel=1e-6)
    assert result.figures["noise_rms_uv"] == pytest.approx(1e6 * WHITE * math.sqrt(1e7 - 1), rel=1e-6)
    assert "small-signal estimate" in result.notes[0]


def test_white_band_between_samples(tmp_path, wrdata, bench):
    path = write_noise(wrdata, tmp_path / "noise.dat", np.full_like(FREQUENCY, WHITE))
    result = bench("noise.py", path, "--spot", "1.5k", "--low", "1.3k", "--high", "0.12meg")
    assert result.code == 0, result.stderr
    assert result.figures["noise_rms_uv"] == pytest.approx(1e6 * WHITE * math.sqrt(120e3 - 1.3e3), rel=1e-6)


def test_one_pole(tmp_path, wrdata, bench):
    corner = 10e3
    density = WHITE / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    result = bench("noise.py", write_noise(wrdata, tmp_path / "noise.dat", density), *ARGUMENTS)
    assert result.code == 0, result.stderr

    # The power of a one-pole spectrum from f1 to f2 is S0 fc (atan(f2/fc) - atan(f1/fc))
    power = WHITE**2 * corner * (math.atan(1e7 / corner) - math.atan(1 / corner))
    assert result.figures["noise_rms_uv"] == pytest.approx(1e6 * math.sqrt(power), rel=2e-3)
    assert result.figures["noise_spot_nv"] == pytest.approx(100 / math.sqrt(1.01), rel=1e-6)


def test_flicker_and_white(tmp_path, wrdata, bench):
    corner = 10e3
    density = WHITE * np.sqrt(1 + corner / FREQUENCY)
    result = bench("noise.py", write_noise(wrdata, tmp_path / "noise.dat", density), "--spot", "1.2k",
                   "--low", "10", "--high", "1meg")
    assert result.code == 0, result.stderr
    power = WHITE**2 * ((1e6 - 10) + corner * math.log(1e6 / 10))
    assert result.figures["noise_rms_uv"] == pytest.approx(1e6 * math.sqrt(power), rel=2e-3)
    assert result.figures["noise_spot_nv"] == pytest.approx(100 * math.sqrt(1 + corner / 1.2e3), rel=1e-3)


@pytest.mark.parametrize("option, value", [("--spot", "20meg"), ("--low", "0.5"), ("--high", "20meg")])
def test_outside_sweep(tmp_path, wrdata, bench, option, value):
    arguments = dict(zip(ARGUMENTS[::2], ARGUMENTS[1::2]))
    arguments[option] = value
    path = write_noise(wrdata, tmp_path / "noise.dat", np.full_like(FREQUENCY, WHITE))
    result = bench("noise.py", path, *[item for pair in arguments.items() for item in pair])
    assert result.code != 0
    assert result.stdout == ""
    assert option in result.stderr


def test_band_reversed(tmp_path, wrdata, bench):
    path = write_noise(wrdata, tmp_path / "noise.dat", np.full_like(FREQUENCY, WHITE))
    result = bench("noise.py", path, "--spot", "1k", "--low", "1meg", "--high", "1k")
    assert result.code != 0
    assert result.stdout == ""


@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_density_not_positive(tmp_path, wrdata, bench, value):
    density = np.full_like(FREQUENCY, WHITE)
    density[40] = value
    result = bench("noise.py", write_noise(wrdata, tmp_path / "noise.dat", density), *ARGUMENTS)
    assert result.code != 0
    assert "positive" in result.stderr


def test_sparse_sweep(tmp_path, wrdata, bench):
    frequency = np.logspace(0, 7, 8)
    path = write_noise(wrdata, tmp_path / "noise.dat", np.full_like(frequency, WHITE), frequency)
    result = bench("noise.py", path, *ARGUMENTS)
    assert result.code != 0
    assert "a decade" in result.stderr


def test_missing_file(tmp_path, bench):
    result = bench("noise.py", tmp_path / "noise.dat", *ARGUMENTS)
    assert result.code != 0
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(write_noise(wrdata, tmp_path / "noise.dat", np.full_like(FREQUENCY, WHITE)))
    result = bench("noise.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "noise.dat" in result.stderr
