import math

import numpy as np
import pytest

NAMES = ["time", "v(out)", "v(inp)", "iref_ua", "idd_ua"]


def timeline(ramp_end):
    """40 points over the ramp, then 400 over the 100 us after it."""
    return np.concatenate((np.linspace(0, ramp_end, 41)[:-1], ramp_end + np.linspace(0, 100e-6, 401)))


def record(ramp_end, tail=0.0, decay=1e-6, offset=0.0, inp=0.6, iref=5.0, idd=100.0):
    """Output following the ramp up to 0.6 V plus offset, then tail volts that decay from the ramp end.

    The supply current rises with the ramp to idd and stays there.
    """
    time = timeline(ramp_end)
    since = np.clip(time - ramp_end, 0, None)
    out = np.minimum(time / ramp_end, 1) * (inp + offset) + tail * np.exp(-since / decay) * (time >= ramp_end)
    rise = np.minimum(time / ramp_end, 1)
    return time, out, np.full_like(time, inp), rise * iref, rise * idd


def test_settled_in_ramp(tmp_path, wrdata, bench):
    path = wrdata(tmp_path / "startup.dat", NAMES, *record(1e-6))
    result = bench("startup.py", path, "--ramp-end", "1u")
    assert result.code == 0, result.stderr
    assert result.figures == {"t_ready_us": 0.0, "startup_err_mv": 0.0, "iref_ua": 5.0,
                              "startup_peak_mv": 0.0, "idd_peak_ua": 100.0}


@pytest.mark.parametrize("ramp_end, word", [(1e-6, "1u"), (1e-3, "1m")])
def test_ready_after_ramp(tmp_path, wrdata, bench, ramp_end, word):
    # 10 mV that decays to the 1 mV band in exactly 10 us
    decay = 10e-6 / math.log(10)
    path = wrdata(tmp_path / "startup.dat", NAMES, *record(ramp_end, 10e-3, decay, offset=3e-3))
    result = bench("startup.py", path, "--ramp-end", word, "--inp", "0.6")
    assert result.code == 0, result.stderr
    assert result.figures["t_ready_us"] == pytest.approx(10.0, abs=0.1)
    assert result.figures["startup_err_mv"] == pytest.approx(3.0, abs=0.01)
    assert result.figures["iref_ua"] == pytest.approx(5.0)


def test_wider_band(tmp_path, wrdata, bench):
    decay = 10e-6 / math.log(10)
    path = wrdata(tmp_path / "startup.dat", NAMES, *record(1e-6, 10e-3, decay))
    result = bench("startup.py", path, "--ramp-end", "1u", "--band", "2m")
    assert result.code == 0, result.stderr
    assert result.figures["t_ready_us"] == pytest.approx(decay * math.log(5) * 1e6, abs=0.1)


def ripple_until(stop):
    """2 mV ripple from the 1 us ramp end, cut off at a peak stop seconds later."""
    time, out, inp, iref, idd = record(1e-6)
    since = time - 1e-6
    out = out + 2e-3 * np.sin(2 * np.pi * since / 7e-6) * (since >= 0) * (since <= stop + 1e-9)
    return time, out, inp, iref, idd


@pytest.mark.parametrize("stop", [85.75e-6, 200e-6])
def test_never_settles(tmp_path, wrdata, bench, stop):
    path = wrdata(tmp_path / "startup.dat", NAMES, *ripple_until(stop))
    result = bench("startup.py", path, "--ramp-end", "1u")
    assert result.code != 0
    assert result.stdout == ""
    assert "never settles" in result.stderr


def test_settles_late(tmp_path, wrdata, bench):
    path = wrdata(tmp_path / "startup.dat", NAMES, *ripple_until(71.75e-6))
    result = bench("startup.py", path, "--ramp-end", "1u")
    assert result.code == 0, result.stderr
    assert result.figures["t_ready_us"] == pytest.approx(71.75, abs=0.25)


def test_buffer_not_started(tmp_path, wrdata, bench):
    time, _, inp, iref, idd = record(1e-6)
    path = wrdata(tmp_path / "startup.dat", NAMES, time, np.zeros_like(time), inp, iref, idd)
    result = bench("startup.py", path, "--ramp-end", "1u")
    assert result.code != 0
    assert result.stdout == ""
    assert "not following" in result.stderr


def test_reference_not_started(tmp_path, wrdata, bench):
    path = wrdata(tmp_path / "startup.dat", NAMES, *record(1e-6, iref=1.5))
    result = bench("startup.py", path, "--ramp-end", "1u")
    assert result.code != 0
    assert result.stdout == ""
    assert "reference" in result.stderr

    result = bench("startup.py", path, "--ramp-end", "1u", "--iref-min", "1.0")
    assert result.code == 0, result.stderr
    assert result.figures["iref_ua"] == pytest.approx(1.5)


def test_input_level_differs(tmp_path, wrdata, bench):
    path = wrdata(tmp_path / "startup.dat", NAMES, *record(1e-6))
    result = bench("startup.py", path, "--ramp-end", "1u", "--inp", "0.55")
    assert result.code != 0
    assert "--inp" in result.stderr


def test_record_ends_in_ramp(tmp_path, wrdata, bench):
    path = wrdata(tmp_path / "startup.dat", NAMES, *record(1e-6))
    result = bench("startup.py", path, "--ramp-end", "200u")
    assert result.code != 0
    assert result.stdout == ""


@pytest.mark.parametrize("ramp_end, word", [(1e-6, "1u"), (1e-3, "1m")])
def test_overshoot(tmp_path, wrdata, bench, ramp_end, word):
    # 300 mV above inp at the ramp end, decaying back, on an output that ends 2 mV below inp
    path = wrdata(tmp_path / "startup.dat", NAMES, *record(ramp_end, 0.3, 2e-6, offset=-2e-3))
    result = bench("startup.py", path, "--ramp-end", word)
    assert result.code == 0, result.stderr
    assert result.figures["startup_peak_mv"] == pytest.approx(298.0, abs=1e-3)
    assert result.figures["startup_err_mv"] == pytest.approx(-2.0, abs=1e-3)


def test_no_overshoot(tmp_path, wrdata, bench):
    # Settling from below to 3 mV under inp, so the peak is the negative final error
    path = wrdata(tmp_path / "startup.dat", NAMES, *record(1e-6, -5e-3, 2e-6, offset=-3e-3))
    result = bench("startup.py", path, "--ramp-end", "1u")
    assert result.code == 0, result.stderr
    assert result.figures["startup_peak_mv"] == pytest.approx(-3.0, abs=1e-3)


@pytest.mark.parametrize("at", [0.4e-6, 20e-6])
def test_supply_current_peak(tmp_path, wrdata, bench, at):
    # A 1 mA pulse on the running current, which rises with the ramp to 80 uA
    time, out, inp, iref, idd = record(1e-6, idd=80.0)
    idd = idd + 1000.0 * np.exp(-(((time - at) / 0.1e-6) ** 2))
    path = wrdata(tmp_path / "startup.dat", NAMES, time, out, inp, iref, idd)
    result = bench("startup.py", path, "--ramp-end", "1u")
    assert result.code == 0, result.stderr
    assert result.figures["idd_peak_ua"] == pytest.approx(1000.0 + 80.0 * min(at / 1e-6, 1.0), rel=1e-6)


def test_supply_current_sign(tmp_path, wrdata, bench):
    time, out, inp, iref, idd = record(1e-6)
    path = wrdata(tmp_path / "startup.dat", NAMES, time, out, inp, iref, -idd)
    result = bench("startup.py", path, "--ramp-end", "1u")
    assert result.code != 0
    assert result.stdout == ""
    assert "supply current" in result.stderr


def test_four_columns(tmp_path, wrdata, bench):
    path = wrdata(tmp_path / "startup.dat", NAMES[:4], *record(1e-6)[:4])
    result = bench("startup.py", path, "--ramp-end", "1u")
    assert result.code != 0
    assert result.stdout == ""
    assert "columns" in result.stderr


def test_missing_file(tmp_path, bench):
    result = bench("startup.py", tmp_path / "startup.dat", "--ramp-end", "1u")
    assert result.code != 0
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(wrdata(tmp_path / "startup.dat", NAMES, *record(1e-6)))
    result = bench("startup.py", path, "--ramp-end", "1u")
    assert result.code != 0
    assert result.stdout == ""
    assert "startup.dat" in result.stderr
