import numpy as np
import pytest

import waveform


@pytest.mark.parametrize("text, value", [
    ("1m", 1e-3), ("1u", 1e-6), ("2u", 2e-6), ("12u", 12e-6), ("10n", 10e-9), ("1e-6", 1e-6), ("0.5", 0.5),
    ("3p", 3e-12), ("4f", 4e-15), ("2k", 2e3), ("1meg", 1e6), ("1MEG", 1e6), ("1M", 1e-3), ("2G", 2e9),
    (".5u", 0.5e-6), ("1.5e3m", 1.5), ("-2m", -2e-3),
])
def test_spice_number(text, value):
    assert waveform.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1x", "1e", "1 u", "1mm", "nan"])
def test_bad_spice_number(text):
    with pytest.raises(ValueError):
        waveform.spice_number(text)


def test_header_is_optional(tmp_path):
    with_header = tmp_path / "a.dat"
    with_header.write_text(" time v(out)\n 0 1\n 1 2\n")
    without = tmp_path / "b.dat"
    without.write_text(" 0 1\n 1 2\n")
    for path in (with_header, without):
        time, out = waveform.read_columns(path, 2)
        assert np.array_equal(time, [0, 1]) and np.array_equal(out, [1, 2])


def test_one_header_line_only(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(out)\n time v(out)\n 0 1\n 1 2\n")
    with pytest.raises(waveform.MeasureError, match="line 2"):
        waveform.read_columns(path, 2)


def test_last_exit_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert waveform.last_exit(time, np.array([5.0, 3.0, 0.0, 0.0]), 1.0) == pytest.approx(1 + 2 / 3)
    assert waveform.last_exit(time, np.array([-5.0, -3.0, 0.5, 0.0]), 1.0) == pytest.approx(1 + 2 / 3.5)
    assert waveform.last_exit(time, np.zeros(4), 1.0) is None
