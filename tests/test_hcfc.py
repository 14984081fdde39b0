import math

import numpy as np
import pytest

NAMES = ["frequency"] + ["v(xa.xcore.b)"] * 2 + ["v(xa.xcore.f)"] * 2 + ["v(xb.xcore.e)"] * 2 + ["v(xb.xcore.f)"] * 2
# 16 points a decade and a half, so 100 kHz falls between two of them
FREQUENCY = np.logspace(4, 6, 16)
UNIT = 0.32e-12


def voltages(frequency, gm1=20e-6, gmc=100e-6, gm6=100e-6, gm8=125e-6, cc1=6 * UNIT, cc2=7 * UNIT):
    """Complex stage-1 voltages per volt of signal: at b and f from the input, at e and f from out."""
    omega = 2 * np.pi * frequency
    v1 = 0.4 * (frequency / 1e5) ** 2
    b = gm1 / (2 * gmc) + v1 + 1j * 1e-3 * frequency / 1e5
    f = -gm1 / (2 * gmc) + v1 - 2j * 1e-3 * frequency / 1e5
    e_out = 0.05 * (frequency / 1e5) + 1j * omega * cc1 / gm6
    f_out = 0.3 * (frequency / 1e5) + 1j * omega * cc2 / gm8
    return b, f, e_out, f_out


def write(wrdata, path, frequency=FREQUENCY, **values):
    columns = [part for value in voltages(frequency, **values) for part in (value.real, value.imag)]
    return wrdata(path, NAMES, frequency, *columns)


def test_known_ratios(tmp_path, wrdata, bench):
    result = bench("hcfc.py", write(wrdata, tmp_path / "hcfc.dat"))
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"gmc_ratio", "hcfc_ratio"}

    # gm1/gmC = 0.2; (gm6/CC1)/(gm8/CC2) = 1/1.25 * 7/6, where the inverse would read 1.07
    assert result.figures["gmc_ratio"] == pytest.approx(5.0, rel=1e-3)
    assert result.figures["hcfc_ratio"] == pytest.approx(0.9333, rel=1e-3)
    assert "read at 100 kHz" in result.notes[0]


@pytest.mark.parametrize("gm6, gm8, cc1, cc2", [(100e-6, 125e-6, 7 * UNIT, 6 * UNIT),
                                                (125e-6, 100e-6, 6 * UNIT, 7 * UNIT)])
def test_balance_follows_each_path(tmp_path, wrdata, bench, gm6, gm8, cc1, cc2):
    path = write(wrdata, tmp_path / "hcfc.dat", gm1=40e-6, gm6=gm6, gm8=gm8, cc1=cc1, cc2=cc2)
    result = bench("hcfc.py", path)
    assert result.code == 0, result.stderr
    assert result.figures["gmc_ratio"] == pytest.approx(2.5, rel=1e-3)
    assert result.figures["hcfc_ratio"] == pytest.approx((gm6 / cc1) / (gm8 / cc2), rel=1e-3)


@pytest.mark.parametrize("low, high", [(4, math.log10(50e3)), (math.log10(200e3), 6)])
def test_sweep_without_100k(tmp_path, wrdata, bench, low, high):
    result = bench("hcfc.py", write(wrdata, tmp_path / "hcfc.dat", frequency=np.logspace(low, high, 16)))
    assert result.code != 0
    assert result.stdout == ""
    assert "does not hold 100000 Hz" in result.stderr


def test_injection_of_the_wrong_sign(tmp_path, wrdata, bench):
    result = bench("hcfc.py", write(wrdata, tmp_path / "hcfc.dat", cc1=-6 * UNIT))
    assert result.code != 0
    assert result.stdout == ""
    assert "above zero" in result.stderr


def test_no_pair_current(tmp_path, wrdata, bench):
    result = bench("hcfc.py", write(wrdata, tmp_path / "hcfc.dat", gm1=0.0))
    assert result.code != 0
    assert "no pair current" in result.stderr


def test_missing_file(tmp_path, bench):
    result = bench("hcfc.py", tmp_path / "hcfc.dat")
    assert result.code != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(write(wrdata, tmp_path / "hcfc.dat"))
    result = bench("hcfc.py", path)
    assert result.code != 0
    assert result.stdout == ""
    assert "hcfc.dat" in result.stderr
