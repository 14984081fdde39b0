import math

import numpy as np
import pytest

STEP = 1e-9
TIME = np.arange(0, 8e-6 + STEP / 2, STEP)
START, PERIOD, COUNT = 1e-6, 100e-9, 20
END = START + COUNT * PERIOD
ARGUMENTS = ["--start", "1u", "--period", "100n", "--count", str(COUNT)]
IDLE = 0.6


def kicks(peak=100e-6, period=PERIOD, count=COUNT):
    """Kick current drawn from the load: 2 ns edges and 8 ns at the peak, 1 pC at 100 uA."""
    current = np.zeros_like(TIME)
    for k in range(count):
        since = TIME - (START + k * period)
        current += peak * np.clip(np.minimum(since / 2e-9, (12e-9 - since) / 2e-9), 0, 1)
    return current


def output(droop=0.0, dip=1e-3, tau=20e-9, last_tau=None):
    """Idle level, shifted by droop during the burst, with a dip at each kick decaying with tau."""
    out = np.full_like(TIME, IDLE)
    out[(TIME >= START) & (TIME < END)] += droop
    for k in range(COUNT):
        kick = START + k * PERIOD
        last = k == COUNT - 1
        stop = TIME[-1] + 1 if last else kick + PERIOD
        span = (TIME >= kick) & (TIME < stop)
        out[span] -= dip * np.exp(-(TIME[span] - kick) / (last_tau if last and last_tau else tau))
    return out


def write_burst(wrdata, path, out, current):
    return wrdata(path, ["time", "v(load)", "i(vkick)"], TIME, out, current)


def test_droop_and_ripple(tmp_path, wrdata, bench):
    path = write_burst(wrdata, tmp_path / "burst.dat", output(droop=-0.3e-3), kicks())
    result = bench("burst.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"charge_pc", "droop_mv", "ripple_mv", "recover_us"}
    assert result.figures["charge_pc"] == pytest.approx(1.0, rel=1e-6)

    # Mean of D - A exp(-t/tau) over one period, and the swing from the kick to the last sample before the next
    tau = 20e-9
    assert result.figures["droop_mv"] == pytest.approx(-0.3 - tau / PERIOD * (1 - math.exp(-PERIOD / tau)), abs=0.01)
    assert result.figures["ripple_mv"] == pytest.approx(1 - math.exp(-(PERIOD - STEP) / tau), rel=1e-3)

    # The last dip leaves the 0.6 mV band where 0.3 mV + 1 mV exp(-t/tau) falls to it, 11 ns after the half-current fall
    assert result.figures["recover_us"] == pytest.approx((tau * math.log(1 / 0.3) - 11e-9) * 1e6, abs=2e-3)


@pytest.mark.parametrize("droop", [0.2e-3, -0.4e-3])
def test_droop_sign(tmp_path, wrdata, bench, droop):
    path = write_burst(wrdata, tmp_path / "burst.dat", output(droop=droop, dip=0.0), kicks())
    result = bench("burst.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert result.figures["droop_mv"] == pytest.approx(droop * 1e3, rel=1e-6)
    assert result.figures["ripple_mv"] == pytest.approx(0.0, abs=1e-9)


def test_recovery(tmp_path, wrdata, bench):
    path = write_burst(wrdata, tmp_path / "burst.dat", output(dip=2e-3, last_tau=0.5e-6), kicks())
    result = bench("burst.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert result.figures["recover_us"] == pytest.approx(0.5 * math.log(2 / 0.6) - 0.011, abs=2e-3)


def test_inside_band(tmp_path, wrdata, bench):
    path = write_burst(wrdata, tmp_path / "burst.dat", output(dip=0.5e-3), kicks())
    result = bench("burst.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert result.figures["recover_us"] == 0.0


def test_half_charge(tmp_path, wrdata, bench):
    path = write_burst(wrdata, tmp_path / "burst.dat", output(), kicks(peak=50e-6))
    result = bench("burst.py", path, *ARGUMENTS)
    assert result.code == 0, result.stderr
    assert result.figures["charge_pc"] == pytest.approx(0.5, rel=1e-6)


def test_never_recovers(tmp_path, wrdata, bench):
    path = write_burst(wrdata, tmp_path / "burst.dat", output(dip=2e-3, last_tau=5e-6), kicks())
    result = bench("burst.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "recover" in result.stderr


@pytest.mark.parametrize("current, arguments", [
    (kicks(count=COUNT - 1), ARGUMENTS),
    (kicks(), ["--start", "1u", "--period", "100n", "--count", str(COUNT + 1)]),
    (kicks(period=150e-9, count=COUNT // 2), ["--start", "1u", "--period", "100n", "--count", str(COUNT // 2)]),
    (kicks(), ["--start", "1.05u", "--period", "100n", "--count", str(COUNT)]),
    (np.zeros_like(TIME), ARGUMENTS),
])
def test_kicks_not_as_given(tmp_path, wrdata, bench, current, arguments):
    result = bench("burst.py", write_burst(wrdata, tmp_path / "burst.dat", output(), current), *arguments)
    assert result.code != 0
    assert result.stdout == ""


def test_burst_outside_record(tmp_path, wrdata, bench):
    path = write_burst(wrdata, tmp_path / "burst.dat", output(), kicks())
    result = bench("burst.py", path, "--start", "1u", "--period", "1u", "--count", str(COUNT))
    assert result.code != 0
    assert "record" in result.stderr


def test_missing_file(tmp_path, bench):
    result = bench("burst.py", tmp_path / "burst.dat", *ARGUMENTS)
    assert result.code != 0
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path, wrdata, bench, garbled):
    path = garbled(write_burst(wrdata, tmp_path / "burst.dat", output(), kicks()))
    result = bench("burst.py", path, *ARGUMENTS)
    assert result.code != 0
    assert result.stdout == ""
    assert "burst.dat" in result.stderr
