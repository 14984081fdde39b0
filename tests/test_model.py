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
from refbuf_model import Curves, ModelError, Params  # noqa: E402

CASES = ROOT / "tests" / "cases"


def one_pole(gm1=20e-6):
    """Fast stage 1 and output, V1 resistive: T = gm1 / (s cload). Inner time constants are near 10 ns."""
    return Params(gm1=gm1, mirror=1.0, f_mirror=2e8, gmc1=1e-3, gmc2=1e-3, vcn_gain=0.0, f_vcn=1e8, q_vcn=0.5,
                  g_e=0.0, g_f=0.0, gds_c1=0.0, gds_c2=0.0, g_1=1e-3, gm2=0.0, f_stage2=2e8, g_2=1e-3,
                  gmf=1e-3, gml=0.0, g_out=1e-12, cc1=0.0, cc2=0.0, cm=0.0, c_e1=0.0, c_f1=0.0,
                  c_e=1e-14, c_f=1e-14, c_1=1e-14, c_2=1e-14, c_out=1e-15)


def linear_curves(p, source=1.0, sink=1.0):
    """Curves of a linear stage 1 and an output stage of slope -gmf, clamped at the source and sink current."""
    stage1_v = np.linspace(-0.25, 0.25, 201)
    output_v = np.linspace(0.1, 1.19, 437)
    return Curves(fb_op=0.0, v1_op=0.6, v1_min=0.05, v1_max=1.2, stage1_v=stage1_v, stage1_i=p.gm1 * stage1_v,
                  output_v=output_v, output_i=np.clip(-p.gmf * (output_v - 0.6), -sink, source))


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
    p = one_pole(gm1=2e-3)
    tau = 1e-9 / p.gm1
    _, out, settled = model.large_signal_settling(p, linear_curves(p), 1e-9, 0.1, edge=1e-10)
    assert out[-1] == pytest.approx(0, abs=1e-6)
    assert settled == pytest.approx(tau * math.log(1000), rel=0.005)


def test_slew_limited_steps():
    # 50 uA up and 100 uA down slew 1 nF at 0.05 and 0.1 V/us, below the 0.2 V/us that
    # the 0.5 us loop asks for a 0.1 V step
    p = one_pole(gm1=2e-3)
    tau, curves = 1e-9 / p.gm1, linear_curves(p, source=50e-6, sink=100e-6)
    for rising, current in ((True, 50e-6), (False, 100e-6)):
        rate = current / 1e-9
        linear = rate * tau
        expected = (0.1 - linear) / rate + tau * math.log(linear / 1e-4)
        _, _, settled = model.large_signal_settling(p, curves, 1e-9, 0.1, rising=rising, edge=1e-10)
        assert settled == pytest.approx(expected, rel=0.01)


def test_replica_path_speeds_the_step():
    p = one_pole(gm1=2e-3)
    fed = dataclasses.replace(p, vcn_gain=1.0, f_vcn=2e6, q_vcn=0.5, cc2=2e-12)
    slow = model.large_signal_settling(dataclasses.replace(fed, vcn_gain=0.0), linear_curves(p), 1e-9, 0.1)
    fast = model.large_signal_settling(fed, linear_curves(p), 1e-9, 0.1)
    assert fast[1][50] > slow[1][50]


def test_step_leaving_the_curves_fails():
    p = one_pole(gm1=2e-3)
    with pytest.raises(ModelError):
        model.large_signal_settling(p, linear_curves(p), 1e-9, 0.3)


@pytest.mark.parametrize("model_value, expected", [(95, 5), (105, 5), (80, 20), (120, 20)])
def test_error_is_absolute(model_value, expected):
    assert run_model.error_pct(model_value, 100) == pytest.approx(expected)


def test_worst_error_in_both_orders():
    assert run_model.worst_error({0.55: 1.05, 0.65: 0.8}, {0.55: 1.0, 0.65: 1.0}) == pytest.approx(20)
    assert run_model.worst_error({0.55: 0.8, 0.65: 1.05}, {0.55: 1.0, 0.65: 1.0}) == pytest.approx(20)
    with pytest.raises(ModelError):
        run_model.worst_error({0.55: 1.0}, {0.65: 1.0})


def good_table():
    p = one_pole()
    curves = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
              for name, value in dataclasses.asdict(linear_curves(p)).items()}
    return {"vin_0.55": {"params": dataclasses.asdict(p), "curves": curves}}


def test_parameter_file_reads(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(good_table()))
    p, curves = model.load_params(path)["vin_0.55"]
    assert p == one_pole()
    assert curves.output_i[0] == pytest.approx(0.5e-3)


@pytest.mark.parametrize("damage", ["missing", "not_json", "no_key", "nan", "text", "extra", "empty", "list",
                                    "no_curves", "short_curve", "falling_axis", "op_outside"])
def test_bad_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "params.json"
    table = good_table()
    values, curves = table["vin_0.55"]["params"], table["vin_0.55"]["curves"]
    if damage == "no_key":
        del values["gmc2"]
    elif damage == "nan":
        values["cc1"] = float("nan")
    elif damage == "text":
        values["gm1"] = "20u"
    elif damage == "extra":
        values["gm3"] = 1e-4
    elif damage == "no_curves":
        del table["vin_0.55"]["curves"]
    elif damage == "short_curve":
        curves["stage1_i"] = curves["stage1_i"][:-1]
    elif damage == "falling_axis":
        curves["output_v"] = curves["output_v"][::-1]
    elif damage == "op_outside":
        curves["v1_op"] = 1.5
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


def test_second_order_lag():
    frequency = np.logspace(3, 7, 41)
    f0, q = 4e6, 0.52
    values = 0.94 / (1 - (frequency / f0) ** 2 + 1j * frequency / (q * f0))
    found = blocks.second_order(frequency, values)
    assert found == pytest.approx((f0, q), rel=1e-3)
    with pytest.raises(BlockError):
        blocks.second_order(frequency, 0.94 / (1 - (frequency / f0) ** 2 - 1j * frequency / (q * f0)))


def test_operating_point_echo():
    text = "Circuit: x\nv1op = 7.597e-01\nfbop = 5.4968e-01\nv1max = 1.15\nv1min = 0.3\n"
    assert blocks.operating_point(text) == [0.7597, 0.54968, 1.15, 0.3]
    with pytest.raises(BlockError):
        blocks.operating_point("v1op = 7.597e-01\n")


def test_curves_are_read_in_rising_order(tmp_path, wrdata):
    swept = np.linspace(0.4, 0.9, 5)
    wrdata(tmp_path / "stage1.dat", ["v-sweep", "i(vh_s)"], swept, -2e-5 * (swept - 0.65))
    held = np.linspace(0.1, 1.1, 5)
    wrdata(tmp_path / "output.dat", ["v-sweep", "i(vo_o)"], held, -1e-3 * (held - 0.76))
    curves = blocks.curves(tmp_path, "v1op = 0.76\nfbop = 0.6497\nv1max = 1.15\nv1min = 0.3\n", 0.65)
    assert curves["stage1_v"] == pytest.approx([-0.25, -0.125, 0, 0.125, 0.25])
    assert curves["stage1_i"][0] == pytest.approx(-5e-6)
    assert curves["fb_op"] == pytest.approx(-0.3e-3)
    assert curves["output_i"][0] == pytest.approx(0.66e-3)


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
    low, high = (low, linear_curves(low)), (high, linear_curves(high))
    for points in ({"a": low, "b": high}, {"a": high, "b": low}):
        (load, ugf, pm, gm), = records.load_sweep(points, loads=[1e-9])
        assert pm == pytest.approx(51.8, abs=0.3)
        assert ugf == pytest.approx(20e-6 / (2 * math.pi * 1e-9), rel=0.01)
