import dataclasses
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import refbuf_model as model  # noqa: E402
import records  # noqa: E402
import run_model  # noqa: E402
from blocks import BlockError  # noqa: E402
from refbuf_model import ModelError, Params  # noqa: E402

CASES = ROOT / "tests" / "cases"


def one_pole(gm1=20e-6, cload=1e-9):
    """Fast stage 1 and output, V1 resistive: T = gm1 / (s cload)."""
    return Params(gm1=gm1, mirror=1.0, f_mirror=1e15, gmc1=1.0, gmc2=1.0, g_e=0.0, g_f=0.0,
                  gds_c1=0.0, gds_c2=0.0, g_1=1e-3, gm2=0.0, f_stage2=1e15, g_2=1e-3, gmf=1e-3, gml=0.0,
                  g_out=1e-12, cc1=0.0, cc2=0.0, cm=0.0, c_e=1e-18, c_f=1e-18, c_1=1e-18, c_2=1e-18,
                  c_out=1e-18, i_source=1.0, i_sink=1.0)


def test_one_pole_unity_gain_frequency():
    p, cload = one_pole(), 1e-9
    ugf, pm, _ = model.margins(model.sweep(), model.loop_gain(p, cload, model.sweep()))
    assert ugf == pytest.approx(p.gm1 / (2 * math.pi * cload), rel=0.005)
    assert pm == pytest.approx(90, abs=0.5)


def test_two_pole_phase_margin():
    # V1 gets a pole at g_1 / c_1 = 2 pi 1 MHz, with the unity-gain frequency near it
    p, cload = dataclasses.replace(one_pole(gm1=2 * math.pi * 1e6 * 1e-9), c_1=1e-3 / (2 * math.pi * 1e6)), 1e-9
    unity, second = 2 * math.pi * 1e6, 2 * math.pi * 1e6
    crossover = second * math.sqrt((math.sqrt(1 + 4 * (unity / second) ** 2) - 1) / 2)
    ugf, pm, _ = model.margins(model.sweep(), model.loop_gain(p, cload, model.sweep()))
    assert ugf == pytest.approx(crossover / (2 * math.pi), rel=0.005)
    assert pm == pytest.approx(90 - math.degrees(math.atan(crossover / second)), abs=0.3)
    assert pm == pytest.approx(51.8, abs=0.3)


def test_loop_sign_follows_the_inputs():
    # a swapped pair sign makes T negative at low frequency, which the margins refuse
    p = dataclasses.replace(one_pole(), gm1=-20e-6)
    with pytest.raises(ModelError):
        model.margins(model.sweep(), model.loop_gain(p, 1e-9, model.sweep()))


def test_first_order_settling():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 200001)
    settled = model.settling_time(time, 1 - np.exp(-time / tau), 0.1, slew_rate=1e6)
    assert settled == pytest.approx(tau * math.log(1000), rel=0.002)


def test_slew_limited_step():
    tau, step, slew = 1e-6, 0.1, 0.02e6
    time = np.linspace(0, 20e-6, 200001)
    settled = model.settling_time(time, 1 - np.exp(-time / tau), step, slew)
    linear = slew * tau
    assert settled == pytest.approx((step - linear) / slew + tau * math.log(linear / (1e-3 * step)), rel=0.003)


def test_closed_loop_step_of_one_pole_loop():
    p, cload = one_pole(), 1e-9
    tau = cload / p.gm1
    time = np.linspace(0, 20 * tau, 20001)
    assert model.unit_step(p, cload, time)[-1] == pytest.approx(1, abs=1e-6)
    assert model.step_settling(p, cload, 0.1) == pytest.approx(tau * math.log(1000), rel=0.003)
    # a sink of 0.5 uA slews 1 nF at 500 V/s, a quarter of what the 50 us loop asks for 0.1 V
    slow = dataclasses.replace(p, i_sink=0.5e-6)
    linear = 0.5e-6 / 1e-9 * tau
    expected = (0.1 - linear) / 500 + tau * math.log(linear / 1e-4)
    assert model.step_settling(slow, cload, 0.1, rising=False) == pytest.approx(expected, rel=0.01)
    assert model.step_settling(slow, cload, 0.1, rising=True) == pytest.approx(tau * math.log(1000), rel=0.003)


@pytest.mark.parametrize("model_value, expected", [(95, 5), (105, 5), (80, 20), (120, 20)])
def test_error_is_absolute(model_value, expected):
    assert run_model.error_pct(model_value, 100) == pytest.approx(expected)


def test_worst_error_in_both_orders():
    assert run_model.worst_error({0.55: 1.05, 0.65: 0.8}, {0.55: 1.0, 0.65: 1.0}) == pytest.approx(20)
    assert run_model.worst_error({0.55: 0.8, 0.65: 1.05}, {0.55: 1.0, 0.65: 1.0}) == pytest.approx(20)
    with pytest.raises(ModelError):
        run_model.worst_error({0.55: 1.0}, {0.65: 1.0})


def good_table():
    return {"vin_0.55": dataclasses.asdict(one_pole())}


def test_parameter_file_reads(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(good_table()))
    assert model.load_params(path)["vin_0.55"] == one_pole()


@pytest.mark.parametrize("damage", ["missing", "not_json", "no_key", "nan", "text", "extra", "empty", "list"])
def test_bad_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "params.json"
    table = good_table()
    values = table["vin_0.55"]
    if damage == "no_key":
        del values["gmc2"]
    elif damage == "nan":
        values["cc1"] = float("nan")
    elif damage == "text":
        values["gm1"] = "20u"
    elif damage == "extra":
        values["gm3"] = 1e-4
    text = {"not_json": "{\"vin_0.55\": {", "empty": "{}", "list": "[1, 2]"}.get(damage, json.dumps(table))
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(ModelError):
        model.load_params(path)


def test_netlist_capacitors():
    cmim, wire = blocks.netlist_capacitors(CASES / "model_netlist.spice")
    unit = (13.8e-6, 13.8e-6)
    assert sorted(cmim[frozenset(("out", "e"))]) == pytest.approx([unit, unit])
    assert cmim[frozenset(("out", "f"))] == pytest.approx([unit])
    assert wire[frozenset(("out", "e"))] == pytest.approx(4e-15)
    values = {unit: 0.29e-12, (16e-6, 16e-6): 0.39e-12}
    assert blocks.coupling(cmim, wire, values, "out", "e") == pytest.approx(0.584e-12)
    assert blocks.coupling(cmim, wire, values, "v1", "out") == pytest.approx(0.39e-12)
    assert blocks.coupling(cmim, wire, values, "f", "v1") == pytest.approx(4e-15)


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.netlist_capacitors(CASES / "model_netlist.spice", cell="nocell")
    with pytest.raises(BlockError):
        blocks.netlist_capacitors(tmp_path / "absent.spice")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt amp_core a b\nCw0 a b lots\n.ends\n")
    with pytest.raises(BlockError):
        blocks.netlist_capacitors(bad)


def test_lag_pole():
    frequency = np.logspace(3, 7, 41)
    values = -12e-6 / (1 + 1j * frequency / 19e6)
    assert blocks.lag_pole(frequency, values) == pytest.approx(19e6, rel=1e-3)
    with pytest.raises(BlockError):
        blocks.lag_pole(frequency, -12e-6 / (1 - 1j * frequency / 19e6))


def test_slew_currents():
    text = "\nNo. of Data Rows : 1\ni(vo0) = 1.87e-03\ni(vo1) = -1.94e-04\n"
    assert blocks.slew_currents(text, 2) == [1.87e-3, -1.94e-4]
    with pytest.raises(BlockError):
        blocks.slew_currents("i(vo0) = 1.87e-03\n", 2)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.run_ngspice("broken deck\nm1 a b 0 0 nomodel\nr1 a 0 1k\n.control\nop\n.endc\n.end\n",
                           tmp_path, "broken")


def test_command_without_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "--folder", str(tmp_path)],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert " = " not in done.stdout


def test_records_crossing_and_missing_runs(tmp_path):
    rows = [(1e-10, 1e6, 80, 20), (1e-9, 1e6, 60, 18), (3e-9, 1e6, 44, 15), (5e-9, 1e6, 50, 14)]
    assert records.crossing_load(rows, 2, 45) == 3e-9
    assert records.crossing_load(rows[::-1], 2, 45) == 3e-9
    assert records.crossing_load(rows, 2, 40) is None
    with pytest.raises(ModelError):
        records.corner_params(tmp_path)


def test_load_sweep_picks_the_worse_point():
    low = one_pole()
    high = dataclasses.replace(low, c_1=1e-3 / (2 * math.pi * 1e6), gm1=2 * math.pi * 1e6 * 1e-9)
    for points in ({"a": low, "b": high}, {"a": high, "b": low}):
        (load, ugf, pm, gm), = records.load_sweep(points, loads=[1e-9])
        assert pm == pytest.approx(51.8, abs=0.3)
        assert ugf == pytest.approx(20e-6 / (2 * math.pi * 1e-9), rel=0.01)
