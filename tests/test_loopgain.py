import math
import re

import numpy as np
import pytest

FREQUENCY = np.logspace(0, 10, 301)


def loop(frequency, gain, poles, zeros=()):
    """T of real poles and zeros given in Hz."""
    s = 2j * np.pi * frequency
    value = gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    for zero in zeros:
        value = value * (1 + s / (2 * np.pi * zero))
    return value


def phase_deg(frequency, poles, zeros=()):
    return math.degrees(sum(math.atan(frequency / zero) for zero in zeros)
                        - sum(math.atan(frequency / pole) for pole in poles))


def gain_db(frequency, gain, poles, zeros=()):
    return 20 * math.log10(abs(loop(np.array(frequency), gain, poles, zeros)))


def first_fall(function, level, low, high):
    """First frequency in low..high where function falls through level, by grid and bisection."""
    grid = np.logspace(math.log10(low), math.log10(high), 20001)
    values = np.array([function(frequency) for frequency in grid]) - level
    index = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    low, high = grid[index], grid[index + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > level else (low, middle)
    return low


def write_loop(wrdata, path, gain, poles, zeros=()):
    value = loop(FREQUENCY, gain, poles, zeros)
    return wrdata(path, ["frequency", "t", "t"], FREQUENCY, value.real, value.imag)


def read_at(notes):
    return float(re.search(r"read at (\S+) MHz", " ".join(notes))[1]) * 1e6


# Margins

def test_two_pole(tmp_path, wrdata, bench):
    gain, poles = 1e4, (100.0, 2e6)
    path = write_loop(wrdata, tmp_path / "loop.dat", gain, poles)
    result = bench("loopgain.py", path)
    assert result.code == 0, result.stderr

    # |T|^2 = 1 as a quadratic in w^2
    p1, p2 = (2 * math.pi * pole for pole in poles)
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - gain**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)) / (2 * math.pi)
    pm = 180 - math.degrees(math.atan(ugf / poles[0]) + math.atan(ugf / poles[1]))

    assert set(result.figures) == {"a0_db", "ugf_mhz", "pm_deg", "gm_db"}
    assert result.figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert result.figures["pm_deg"] == pytest.approx(pm, rel=0.01)
    assert result.figures["gm_db"] == pytest.approx(-gain_db(1e10, gain, poles), abs=0.1)
    assert any("phase minimum" in note for note in result.notes)
    assert read_at(result.notes) == pytest.approx(1e10)
    assert all(" = " not in note for note in result.notes)


@pytest.mark.parametrize("gain", [1e4, 1e3])
def test_gain_at_the_lowest_frequency(tmp_path, wrdata, bench, gain):
    frequency = np.logspace(1, 10, 361)
    value = loop(frequency, gain, (100.0,))
    result = bench("loopgain.py", wrdata(tmp_path / "loop.dat", ["frequency", "t", "t"],
                                         frequency, value.real, value.imag))
    assert result.code == 0, result.stderr

    # 10 Hz is a tenth of the pole
    assert result.figures["a0_db"] == pytest.approx(20 * math.log10(gain) - 10 * math.log10(1.01), abs=0.01)


def test_three_pole_crossing(tmp_path, wrdata, bench):
    gain, poles = 1e4, (100.0, 3e6, 20e6)
    result = bench("loopgain.py", write_loop(wrdata, tmp_path / "loop.dat", gain, poles))
    assert result.code == 0, result.stderr

    ugf = first_fall(lambda f: gain_db(f, gain, poles), 0.0, 1.0, 1e10)
    f180 = first_fall(lambda f: phase_deg(f, poles), -180.0, ugf, 1e10)
    assert result.figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert result.figures["pm_deg"] == pytest.approx(180 + phase_deg(ugf, poles), rel=0.01)
    assert result.figures["gm_db"] == pytest.approx(-gain_db(f180, gain, poles), abs=0.1)
    assert any("-180 degree crossing above" in note for note in result.notes)
    assert read_at(result.notes) == pytest.approx(f180, rel=0.01)


def test_four_pole_phase_wraps(tmp_path, wrdata, bench):
    gain, poles = 1e4, (100.0, 2e6, 5e6, 50e6)
    value = loop(FREQUENCY, gain, poles)
    assert np.angle(value).max() > math.radians(90), "the raw phase must wrap for this test to mean anything"
    result = bench("loopgain.py", write_loop(wrdata, tmp_path / "loop.dat", gain, poles))
    assert result.code == 0, result.stderr

    ugf = first_fall(lambda f: gain_db(f, gain, poles), 0.0, 1.0, 1e10)
    f180 = first_fall(lambda f: phase_deg(f, poles), -180.0, ugf, 1e10)
    assert result.figures["pm_deg"] == pytest.approx(180 + phase_deg(ugf, poles), rel=0.01)
    assert result.figures["gm_db"] == pytest.approx(-gain_db(f180, gain, poles), abs=0.1)
    assert read_at(result.notes) == pytest.approx(f180, rel=0.01)


@pytest.mark.parametrize("pole, zero", [(3e6, 30e6), (6e6, 60e6)])
def test_first_of_two_crossings(tmp_path, wrdata, bench, pole, zero):
    # The double zero pulls the phase back above -180 before the far double pole takes it down again
    gain, poles, zeros = 1e4, (100.0, pole, pole, 1e9, 1e9), (zero, zero)
    result = bench("loopgain.py", write_loop(wrdata, tmp_path / "loop.dat", gain, poles, zeros))
    assert result.code == 0, result.stderr

    ugf = first_fall(lambda f: gain_db(f, gain, poles, zeros), 0.0, 1.0, 1e10)
    first = first_fall(lambda f: phase_deg(f, poles, zeros), -180.0, ugf, 1e10)
    second = first_fall(lambda f: phase_deg(f, poles, zeros), -180.0, 3 * zero, 1e10)
    assert gain_db(first, gain, poles, zeros) - gain_db(second, gain, poles, zeros) > 20
    assert result.figures["gm_db"] == pytest.approx(-gain_db(first, gain, poles, zeros), abs=0.1)
    assert read_at(result.notes) == pytest.approx(first, rel=0.01)


def test_negative_phase_margin(tmp_path, wrdata, bench):
    gain, poles = 1e4, (100.0, 0.3e6, 0.5e6)
    result = bench("loopgain.py", write_loop(wrdata, tmp_path / "loop.dat", gain, poles))
    assert result.code == 0, result.stderr

    ugf = first_fall(lambda f: gain_db(f, gain, poles), 0.0, 1.0, 1e10)
    f180 = first_fall(lambda f: phase_deg(f, poles), -180.0, 1.0, 1e10)
    assert f180 < ugf
    assert result.figures["pm_deg"] == pytest.approx(180 + phase_deg(ugf, poles), abs=0.2)
    assert result.figures["pm_deg"] < 0
    assert result.figures["gm_db"] == pytest.approx(-gain_db(f180, gain, poles), abs=0.1)
    assert result.figures["gm_db"] < 0


# Failures

@pytest.mark.parametrize("gain", [0.5, -1e4])
def test_no_unity_gain_or_wrong_sign(tmp_path, wrdata, bench, gain):
    result = bench("loopgain.py", write_loop(wrdata, tmp_path / "loop.dat", gain, (100.0, 2e6)))
    assert result.code != 0
    assert result.stdout == ""
    assert "loop.dat" in result.stderr


def test_gain_above_one_to_the_end(tmp_path, wrdata, bench):
    result = bench("loopgain.py", write_loop(wrdata, tmp_path / "loop.dat", 1e12, (100.0,)))
    assert result.code != 0
    assert "0 dB" in result.stderr


def test_missing_file(tmp_path, bench):
    result = bench("loopgain.py", tmp_path / "loop.dat")
    assert result.code != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(write_loop(wrdata, tmp_path / "loop.dat", 1e4, (100.0, 2e6)))
    result = bench("loopgain.py", path)
    assert result.code != 0
    assert result.stdout == ""
    assert "loop.dat" in result.stderr


# Ringing after the kick

RING_STEP = 10e-9
RING_PERIOD = 8 * RING_STEP


def write_ring(wrdata, path, kick_at, decay):
    """0.6 V, then a 10 mV sine from the kick on whose samples hit every peak; decay None means none."""
    time = np.arange(401) * RING_STEP
    since = np.clip(time - kick_at, 0, None)
    envelope = np.ones_like(time) if decay is None else np.exp(-since / decay)
    out = 0.6 + 10e-3 * envelope * np.sin(2 * np.pi * since / RING_PERIOD)
    return wrdata(path, ["time", "v(out)"], time, out)


@pytest.mark.parametrize("kick_at, option", [(1e-6, []), (2e-6, ["--kick-at", "2u"])])
def test_decaying_ring(tmp_path, wrdata, bench, kick_at, option):
    decay = 1e-6
    loop_path = write_loop(wrdata, tmp_path / "loop.dat", 1e4, (100.0, 2e6))
    ring_path = write_ring(wrdata, tmp_path / "ring.dat", kick_at, decay)
    result = bench("loopgain.py", loop_path, "--ring", ring_path, *option)
    assert result.code == 0, result.stderr

    # Peaks fall a quarter period after the kick and every half period from there
    end = 400 * RING_STEP
    late = end - 0.25 * (end - kick_at) - kick_at - RING_PERIOD / 4
    first_late_peak = RING_PERIOD / 4 + math.ceil(late / (RING_PERIOD / 2) - 1e-9) * RING_PERIOD / 2
    expected = math.exp(-(first_late_peak - RING_PERIOD / 4) / decay)

    # The final value is the mean of a few periods of the tail, so it carries a small part of the ripple
    assert result.figures["ring_ratio"] == pytest.approx(expected, rel=0.05)
    assert {"ugf_mhz", "pm_deg", "gm_db"} <= set(result.figures)


def test_sustained_ring(tmp_path, wrdata, bench):
    loop_path = write_loop(wrdata, tmp_path / "loop.dat", 1e4, (100.0, 2e6))
    ring_path = write_ring(wrdata, tmp_path / "ring.dat", 1e-6, None)
    result = bench("loopgain.py", loop_path, "--ring", ring_path)
    assert result.code == 0, result.stderr
    assert result.figures["ring_ratio"] == pytest.approx(1.0, abs=0.02)


def test_flat_ring(tmp_path, wrdata, bench):
    loop_path = write_loop(wrdata, tmp_path / "loop.dat", 1e4, (100.0, 2e6))
    time = np.arange(401) * RING_STEP
    ring_path = wrdata(tmp_path / "ring.dat", ["time", "v(out)"], time, np.full_like(time, 0.6))
    result = bench("loopgain.py", loop_path, "--ring", ring_path)
    assert result.code != 0
    assert result.stdout == ""
    assert "1 uV" in result.stderr


@pytest.mark.parametrize("option", [["--kick-at", "5u"], ["--kick-at", "4u"]])
def test_ring_ends_before_kick(tmp_path, wrdata, bench, option):
    loop_path = write_loop(wrdata, tmp_path / "loop.dat", 1e4, (100.0, 2e6))
    ring_path = write_ring(wrdata, tmp_path / "ring.dat", 1e-6, 1e-6)
    result = bench("loopgain.py", loop_path, "--ring", ring_path, *option)
    assert result.code != 0
    assert "before the kick" in result.stderr


def test_ring_missing(tmp_path, wrdata, bench):
    loop_path = write_loop(wrdata, tmp_path / "loop.dat", 1e4, (100.0, 2e6))
    result = bench("loopgain.py", loop_path, "--ring", tmp_path / "ring.dat")
    assert result.code != 0
    assert result.stdout == ""


def test_ring_alone(tmp_path, wrdata, bench):
    ring_path = write_ring(wrdata, tmp_path / "ring.dat", 1e-6, None)
    result = bench("loopgain.py", "--ring", ring_path)
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"ring_ratio"}
    assert result.figures["ring_ratio"] == pytest.approx(1.0, abs=0.02)


def test_neither_file(bench):
    result = bench("loopgain.py")
    assert result.code != 0
    assert result.stdout == ""


def write_ring_then_burst(wrdata, path):
    """A ring that has died out by 4 us, then a sustained 10 mV ring from 4 us to 8 us."""
    time = np.arange(801) * RING_STEP
    since = np.clip(time - 1e-6, 0, None)
    out = 0.6 + 10e-3 * np.exp(-since / 0.2e-6) * np.sin(2 * np.pi * since / RING_PERIOD)
    out += np.where(time > 4e-6, 10e-3 * np.sin(2 * np.pi * (time - 4e-6) / RING_PERIOD), 0.0)
    return wrdata(path, ["time", "v(out)"], time, out)


def test_ring_end_leaves_out_the_rest(tmp_path, wrdata, bench):
    ring_path = write_ring_then_burst(wrdata, tmp_path / "ring.dat")
    cut = bench("loopgain.py", "--ring", ring_path, "--ring-end", "4u")
    whole = bench("loopgain.py", "--ring", ring_path)
    assert cut.code == 0 and whole.code == 0, cut.stderr + whole.stderr

    # The last quarter of 1 to 4 us starts 11 decay times after the kick
    assert cut.figures["ring_ratio"] < 1e-3
    assert whole.figures["ring_ratio"] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("end, reason", [("9u", "does not hold --ring-end"), ("0.5u", "before the kick")])
def test_ring_end_outside_the_record(tmp_path, wrdata, bench, end, reason):
    ring_path = write_ring_then_burst(wrdata, tmp_path / "ring.dat")
    result = bench("loopgain.py", "--ring", ring_path, "--ring-end", end)
    assert result.code != 0
    assert result.stdout == ""
    assert reason in result.stderr
