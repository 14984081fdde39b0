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
import waveform  # noqa: E402
from blocks import BlockError  # noqa: E402
from refbuf_model import Curves, ModelError, Params  # noqa: E402

CASES = ROOT / "tests" / "cases"


def one_pole(gm1=20e-6):
    """Fast stage 1 and output, V1 resistive: T = gm1 / (s cload). Inner time constants are near 10 ns,
    and vcp is held by its own conductance and drives nothing."""
    return Params(gm1=gm1, mirror=1.0, f_mirror=2e8, gmc1=1e-3, gmc2=1e-3, f_rep=1e8,
                  g_e=0.0, g_f=0.0, gds_c1=0.0, gds_c2=0.0, g_1=1e-3, gm2=0.0, f_stage2=2e8, g_2=1e-3,
                  gmf=1e-3, gml=0.0, g_out=1e-12, cc1=0.0, cc2=0.0, cm=0.0, c_e1=0.0, c_f1=0.0,
                  c_e=1e-14, c_f=1e-14, c_1=1e-14, c_2=1e-14, c_out=1e-15,
                  gmp=0.0, g_p=1e-3, c_pe=0.0, c_p1=0.0, c_po=0.0, c_pm=0.0, c_p=1e-14, gmn=0.0, g_en=0.0,
                  c_n=1e-14)


def linear_curves(p, source=1.0, sink=1.0, g_n=1e-3, vcn_gain=0.0):
    """Curves of a linear stage 1, an output stage of slope -gmf clamped at the source and sink current,
    cascodes whose drain conductances are those of p, and a replica of conductance g_n at vcn that
    follows inp with vcn_gain."""
    stage1_v = np.linspace(-0.25, 0.25, 201)
    output_v = np.linspace(0.1, 1.19, 437)
    vcn_v = np.linspace(0.45, 0.95, 201)
    return Curves(fb_op=0.0, v1_op=0.6, v1_min=0.05, v1_max=1.2, stage1_v=stage1_v, stage1_i=p.gm1 * stage1_v,
                  stage1_vcn=0.7 - vcn_gain * stage1_v,
                  output_v=output_v, output_i=np.clip(-p.gmf * (output_v - 0.6), -sink, source),
                  cascode_v=output_v, cascode_e=-p.gds_c1 * (output_v - 0.6),
                  cascode_f=p.gds_c2 * (output_v - 0.6),
                  vcn_op=0.7, vcn_v=vcn_v, vcn_i=-g_n * (vcn_v - 0.7))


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
    # the follower at 4 MHz, vcn's own pole at 10 uS / 0.8 pF = 2 MHz
    fed = dataclasses.replace(p, f_rep=4e6, c_n=0.8e-12, cc2=2e-12, gmn=1e-3)
    slow = model.large_signal_settling(fed, linear_curves(p, g_n=10e-6), 1e-9, 0.1)
    fast = model.large_signal_settling(fed, linear_curves(p, g_n=10e-6, vcn_gain=1.0), 1e-9, 0.1)
    assert fast[1][50] > slow[1][50]


def node_admittance(p, node, frequency):
    """Current leaving a model node driven at 1 V with the other nodes held and vcp free, as the
    admittance runs see it."""
    g, c, _ = model.matrices(p, 0.0)
    a = g + 2j * np.pi * frequency * c
    vcp = -a[model.P, node] / a[model.P, model.P]
    return a[node, node] + a[node, model.P] * vcp


def vcp_filtered():
    """xm6 and the vcp filter at about the sizes of the ss_hot run: 2.3 Mohm and 0.93 pF."""
    return dataclasses.replace(one_pole(), gmc1=126e-6, gmp=106e-6, g_p=0.44e-6, c_pe=42e-15, c_p1=13e-15,
                               c_po=2e-15, c_p=0.93e-12, c_e=0.35e-12)


def test_vcp_filter_reads_as_negative_capacitance_at_e():
    # Below the filter's corner e drives vcp through xm6's gate-source capacitance, and gmp
    # turns vcp's swing into a current out of phase with e's own: C = c_e - gmp c_pe / g_p.
    # Far above it vcp follows e by c_pe / Cp, which takes gmp c_pe / Cp from e's conductance.
    p = vcp_filtered()
    low = node_admittance(p, model.E, 100.0)
    expected = 0.35e-12 - 106e-6 * 42e-15 / 0.44e-6
    assert low.imag / (2 * math.pi * 100.0) == pytest.approx(expected, rel=0.01, abs=0)
    assert low.imag < 0
    total = 0.93e-12 + 42e-15 + 13e-15 + 2e-15
    high = node_admittance(p, model.E, 100e6)
    assert high.real == pytest.approx(126e-6 - 106e-6 * 42e-15 / total, rel=0.001)


def test_vcp_moves_v1_current_against_e():
    # xm6 carries gmp (e - vcp): vcp up takes current from V1's row and gives it to e's
    g, c, _ = model.matrices(vcp_filtered(), 1e-9)
    assert g[model.V1, model.P] == pytest.approx(106e-6)
    assert g[model.E, model.P] == pytest.approx(-106e-6)
    # the filter's time constant holds every capacitance on vcp
    assert c[model.P, model.P] / g[model.P, model.P] == pytest.approx((0.93e-12 + 57e-15) / 0.44e-6)
    assert c[model.P, model.V1] == pytest.approx(-13e-15, rel=1e-6, abs=0)
    assert c[model.V1, model.P] == 0.0


def test_replica_reaches_v1_through_the_gate_transconductance():
    # gmn, not the source-side gmc2 with the body effect in it, carries vcn to f and V1
    p = dataclasses.replace(one_pole(), gmn=0.8e-3, g_en=-2e-6)
    signal = model.LargeSignal(p, linear_curves(p), 1e-9)
    assert signal.g[model.LF, model.LN] == pytest.approx(-0.8e-3)
    assert signal.g[model.L1, model.LN] == pytest.approx(0.8e-3)
    assert signal.g[model.LE, model.LN] == pytest.approx(-2e-6)


def test_replica_follows_inp_through_two_lags():
    # small steps: the follower's lag, then vcn's own g_n / c_n
    p = dataclasses.replace(one_pole(), f_rep=4e6, c_n=0.8e-12)
    signal = model.LargeSignal(p, linear_curves(p, g_n=10e-6, vcn_gain=0.9), 1e-9)
    jacobian = signal.current(np.zeros(model.LSIZE), 0.0)[1]
    assert jacobian[model.LN, model.LN] == pytest.approx(10e-6)
    assert jacobian[model.LN, model.LU] == pytest.approx(-0.9 * 10e-6)
    assert signal.c[model.LN, model.LN] == pytest.approx(0.8e-12, rel=1e-6, abs=0)
    assert signal.c[model.LU, model.LU] * 2 * math.pi * 4e6 == pytest.approx(1.0)


def starved_replica(p, source=0.4e-6, g_n=10e-6):
    """The string's source carries 0.4 uA: below the operating point the diode turns off."""
    curves = linear_curves(p, g_n=g_n, vcn_gain=0.9)
    curves.vcn_i = np.minimum(curves.vcn_i, source)
    return curves


def test_replica_slews_on_a_rising_step():
    # vcn far below k u: the diode is off and xmrs's 0.4 uA charges 0.8 pF at 0.5 V/us
    p = dataclasses.replace(one_pole(), f_rep=4e6, c_n=0.8e-12)
    signal = model.LargeSignal(p, starved_replica(p), 1e-9)
    z = np.zeros(model.LSIZE)
    z[model.LU] = 0.1
    current = signal.current(z, 0.1)[0]
    assert -current[model.LN] / signal.c[model.LN, model.LN] == pytest.approx(0.5e6)
    # and a falling one is not limited: the diode takes 0.09 V times 10 uS out of vcn
    z[model.LU] = -0.1
    current = signal.current(z, -0.1)[0]
    assert current[model.LN] == pytest.approx(0.09 * 10e-6)


def test_replica_comes_to_rest_on_its_dc_curve():
    # the follower's gain is 0.71 below the operating point and 0.91 above it, as at ss_hot
    # with inp at 0.55 V: a step of 0.1 V up moves vcn by 91 mV, one down by 71 mV
    p = dataclasses.replace(one_pole(), f_rep=4e6, c_n=0.8e-12)
    curves = linear_curves(p, g_n=10e-6)
    v = curves.stage1_v
    curves.stage1_vcn = 0.7 - np.where(v < 0, 0.91, 0.71) * v
    signal = model.LargeSignal(p, curves, 1e-9)
    assert signal.followed(0.1) == pytest.approx((0.091, 0.91))
    assert signal.followed(-0.1) == pytest.approx((-0.071, 0.71))
    for inp in (0.1, -0.1):
        start = np.zeros(model.LSIZE)
        rest = signal.settle_dc(inp, start)
        assert rest[model.LU] == pytest.approx(inp)
        assert rest[model.LN] == pytest.approx(signal.followed(inp)[0])
    with pytest.raises(ModelError):
        signal.followed(0.3)


def test_replica_curve_of_the_wrong_sign_fails():
    p = one_pole()
    curves = linear_curves(p)
    curves.vcn_i = -curves.vcn_i
    with pytest.raises(ModelError):
        model.LargeSignal(p, curves, 1e-9)


def saturating_cascode(p):
    """Curves whose xm8 leaves saturation below V1 = 0.45 V: 1 mA/V^2 of extra current loss."""
    curves = linear_curves(p)
    v = curves.cascode_v
    curves.cascode_f = curves.cascode_f - 1e-3 * np.clip(0.45 - v, 0, None) ** 2
    return curves


def test_cascode_current_beyond_its_linear_part():
    p = dataclasses.replace(one_pole(), gds_c2=9e-6)
    signal = model.LargeSignal(p, saturating_cascode(p), 1e-9)
    assert signal.beyond_linear(1, 0.0) == pytest.approx((0.0, 0.0), abs=1e-12)
    assert signal.beyond_linear(1, -0.1)[0] == pytest.approx(0.0, abs=1e-12)
    # V1 0.25 V below its operating point of 0.6 V: 0.1 V into the curve's bend
    through, slope = signal.beyond_linear(1, -0.25)
    assert through == pytest.approx(-1e-3 * 0.1 ** 2, rel=0.02)
    assert slope == pytest.approx(2e-3 * 0.1, rel=0.05)
    with pytest.raises(ModelError):
        signal.beyond_linear(1, -0.6)


def test_cascode_current_leaves_v1_and_enters_f():
    p = dataclasses.replace(one_pole(), gds_c2=9e-6)
    straight = model.LargeSignal(p, linear_curves(p), 1e-9)
    bent = model.LargeSignal(p, saturating_cascode(p), 1e-9)
    z = np.zeros(model.LSIZE)
    z[model.L1] = -0.25
    difference = bent.current(z, 0.0)[0] - straight.current(z, 0.0)[0]
    through = -1e-3 * 0.1 ** 2
    assert difference[model.L1] == pytest.approx(through, rel=0.02)
    assert difference[model.LF] == pytest.approx(-through, rel=0.02)
    assert np.delete(difference, [model.L1, model.LF]) == pytest.approx(0.0, abs=1e-15)
    # the Jacobian is the current's slope, inside one step of the curve's grid
    z[model.L1] = -0.2512
    _, jacobian = bent.current(z, 0.0)
    moved = z.copy()
    moved[model.L1] += 1e-6
    slope = (bent.current(moved, 0.0)[0] - bent.current(z, 0.0)[0]) / 1e-6
    assert jacobian[:, model.L1] == pytest.approx(slope, rel=1e-3, abs=1e-9)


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
                                    "no_curves", "short_curve", "falling_axis", "op_outside", "no_vcp",
                                    "no_cascode", "short_cascode", "no_vcn_curve", "vcn_outside",
                                    "short_replica"])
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
    elif damage == "no_vcp":
        del values["g_p"]
    elif damage == "no_cascode":
        del curves["cascode_f"]
    elif damage == "short_cascode":
        curves["cascode_e"] = curves["cascode_e"][:-1]
    elif damage == "no_vcn_curve":
        del curves["vcn_i"]
    elif damage == "vcn_outside":
        curves["vcn_op"] = 1.0
    elif damage == "short_replica":
        curves["stage1_vcn"] = curves["stage1_vcn"][1:]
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


def test_net_names():
    assert blocks.net_name("e", "f") == "x_f.xcore.e"
    assert blocks.net_name("vcp", "e") == "x_e.vcp"
    assert blocks.net_name("vcn", "vcn") == "x_vcn.xcore.vcn"
    assert blocks.net_name("out", "v1") == "out_v1"


def test_admittance_deck_drives_and_holds_the_gates():
    deck = blocks.admittance_deck("header.spice", "netlist.spice", 1, 0.65).splitlines()
    assert "cd_vcp x_vcp.vcp d_vcp 1" in deck
    assert "cg_e_vcp x_e.vcp g_e_vcp 1" in deck
    assert "cd_vcn x_vcn.xcore.vcn d_vcn 1" in deck
    assert "cg_vcn_f x_vcn.xcore.f g_vcn_f 1" in deck
    assert "cg_inp_vcp x_inp.vcp 0 1" in deck
    # vcn is driven in its own copy only
    assert not [line for line in deck if line.startswith("cg_") and "xcore.vcn" in line]


def test_gates_deck_holds_the_cascodes_sources_and_sweeps_vcn():
    deck = blocks.gates_deck("header.spice", "netlist.spice", 1, 0.55, 1.2).splitlines()
    assert "alter ve_c dc = eop" in deck
    assert "alter vf_c dc = fop" in deck
    assert "dc vh_c 0.1 1.19 0.0025" in deck
    assert "dc vn_n $vcnlo $vcnhi 0.0025" in deck
    assert "wrdata cascode.dat i(ve_c) i(vf_c)" in deck
    assert "wrdata vcn.dat i(vn_n)" in deck
    # the curves deck keeps its copies, and reads vcn along the stage-1 sweep
    curves = blocks.curves_deck("header.spice", "netlist.spice", 1, 0.55, 1.2).splitlines()
    assert "wrdata stage1.dat i(vh_s) v(x_s.xcore.vcn)" in curves
    assert not [line for line in curves if line.startswith(("x_c ", "x_n "))]


ENTRIES = {
    # (row, column): (conductance in S, capacitance in F) of the ss_hot run, rounded
    ("e", "e"): (127e-6, 2.45e-12), ("f", "f"): (137e-6, 3.34e-12), ("v1", "v1"): (10.5e-6, 0.8e-12),
    ("v2", "v2"): (27e-6, 0.12e-12), ("out", "out"): (41.5e-6, 5.14e-12), ("vcp", "vcp"): (0.44e-6, 0.99e-12),
    ("f", "fb"): (-9.5e-6, 0.0), ("v1", "e"): (-126e-6, 0.0), ("v1", "f"): (-136e-6, 0.0),
    ("e", "v1"): (-1.2e-6, -0.01e-12), ("f", "v1"): (-9.3e-6, -0.12e-12), ("out", "v1"): (797e-6, -0.43e-12),
    ("out", "v2"): (719e-6, 0.0), ("v1", "vcp"): (106e-6, 0.0), ("e", "vcp"): (-107e-6, 0.0),
    ("vcp", "e"): (0.0, -42e-15), ("vcp", "v1"): (0.0, -13e-15), ("vcp", "out"): (0.0, -2.3e-15),
    ("vcp", "fb"): (0.0, -2.5e-15), ("v1", "vcn"): (114e-6, 0.0), ("f", "vcn"): (-114e-6, 0.0),
    ("e", "vcn"): (-0.74e-6, 0.0), ("vcn", "vcn"): (8.65e-6, 1.35e-12),
}


def measured(entries=ENTRIES):
    """Admittances G + j w C of every entry, the two lags and the replica's path, as blocks.admittances
    returns them."""
    frequency = np.logspace(3, 7, 41)
    s = 2j * np.pi * frequency
    y = {node: {} for node in blocks.DRIVES}
    for node in blocks.DRIVES:
        for drive in blocks.DRIVES:
            g, c = entries.get((node, drive), (0.0, 0.0))
            y[node][drive] = g + s * c + 0 * frequency
    y["e"]["fb"] = -10.8e-6 / (1 + frequency / 12e6 * 1j)
    y["v2"]["v1"] = -68e-6 / (1 + frequency / 100e6 * 1j)
    # the follower's lag at 3 MHz, then vcn's own node
    vcn = 0.91 * 8.65e-6 / (1 + frequency / 3e6 * 1j) / y["vcn"]["vcn"]
    return frequency, y, vcn


def test_stage_parameters_read_the_gates():
    p = blocks.stage_parameters(*measured(), 2.1e-12, 2.5e-12, 0.43e-12)
    assert p["gmp"] == pytest.approx(106e-6)
    assert p["g_p"] == pytest.approx(0.44e-6)
    assert p["c_pe"] == pytest.approx(42e-15, rel=1e-6, abs=0)
    assert p["c_p1"] == pytest.approx(13e-15, rel=1e-6, abs=0)
    assert p["c_po"] == pytest.approx(2.3e-15, rel=1e-6, abs=0)
    assert p["c_pm"] == pytest.approx(2.5e-15, rel=1e-6, abs=0)
    assert p["c_p"] == pytest.approx(0.99e-12 - 42e-15 - 13e-15 - 2.3e-15, rel=1e-6, abs=0)
    assert p["gmn"] == pytest.approx(114e-6, rel=1e-6, abs=0)
    assert p["g_en"] == pytest.approx(-0.74e-6, rel=1e-6, abs=0)
    assert p["c_n"] == pytest.approx(1.35e-12, rel=1e-6, abs=0)
    assert p["f_rep"] == pytest.approx(3e6, rel=1e-3, abs=0)
    # the cascodes' source-side transconductances stay apart from the gates'
    assert p["gmc1"] == pytest.approx(126e-6, rel=1e-6, abs=0)
    assert p["gmc2"] == pytest.approx(136e-6, rel=1e-6, abs=0)
    assert p["c_f1"] == pytest.approx(0.12e-12, rel=1e-6, abs=0)


def model_entry(p, row, column, frequency):
    """Current leaving a model node with one node (or fb) driven at 1 V and the others held, as the
    admittance runs measure it."""
    index = {"e": model.E, "f": model.F, "v1": model.V1, "v2": model.V2, "out": model.OUT, "vcp": model.P}
    g, c, b = model.matrices(p, 0.0)
    a = g + 2j * np.pi * frequency * c
    x = np.zeros(model.SIZE, dtype=complex)
    if column == "fb":
        x[model.M] = b[model.M] / a[model.M, model.M]
        return a[index[row]] @ x - b[index[row]]
    x[index[column]] = 1.0
    x[model.W] = -a[model.W, model.V1] * x[model.V1] / a[model.W, model.W]
    return a[index[row]] @ x


# every entry that the model holds as measured, not from the netlist
MODELLED = [("e", "e"), ("f", "f"), ("v1", "v1"), ("v2", "v2"), ("out", "out"), ("vcp", "vcp"),
            ("e", "fb"), ("f", "fb"), ("v1", "e"), ("v1", "f"), ("e", "v1"), ("f", "v1"), ("v2", "v1"),
            ("out", "v1"), ("out", "v2"), ("v1", "vcp"), ("vcp", "e"), ("vcp", "v1"), ("vcp", "out"),
            ("vcp", "fb")]


@pytest.mark.parametrize("row, column", MODELLED)
def test_model_holds_each_measured_entry(row, column):
    frequency, y, vcn = measured()
    p = Params.from_dict(blocks.stage_parameters(frequency, y, vcn, 2.1e-12, 2.5e-12, 0.43e-12))
    # the fb column reaches the nodes through the mirror's lag at 12 MHz, which the model keeps
    rel = 0.01 if column == "fb" else 1e-3
    for point, part in ((blocks.LOW, np.real), (blocks.CAP, np.imag)):
        index = int(np.argmin(np.abs(np.log(frequency / point))))
        expected = part(y[row][column][index])
        found = part(model_entry(p, row, column, frequency[index]))
        assert found == pytest.approx(expected, rel=rel, abs=1e-12)


@pytest.mark.parametrize("entry", [("vcp", "vcp"), ("v1", "vcp"), ("v1", "vcn")])
def test_stage_parameters_refuse_a_gate_of_the_wrong_sign(entry):
    entries = dict(ENTRIES)
    g, c = entries[entry]
    entries[entry] = (-g, c)
    with pytest.raises(BlockError):
        blocks.stage_parameters(*measured(entries), 2.1e-12, 2.5e-12, 0.43e-12)


def test_lag_pole():
    frequency = np.logspace(3, 7, 41)
    values = -12e-6 / (1 + 1j * frequency / 19e6)
    assert blocks.lag_pole(frequency, values) == pytest.approx(19e6, rel=1e-3)
    with pytest.raises(BlockError):
        blocks.lag_pole(frequency, -12e-6 / (1 - 1j * frequency / 19e6))


def test_operating_point_echo():
    text = "Circuit: x\nv1op = 7.597e-01\nfbop = 5.4968e-01\nv1max = 1.15\nv1min = 0.3\nvcnop = 0.78\n"
    assert blocks.operating_point(text) == [0.7597, 0.54968, 1.15, 0.3, 0.78]
    with pytest.raises(BlockError):
        blocks.operating_point("v1op = 7.597e-01\n")


OPERATING_POINT = "v1op = 0.76\nfbop = 0.6497\nv1max = 1.15\nv1min = 0.3\nvcnop = 0.78\n"


def test_curves_are_read_in_rising_order(tmp_path, wrdata):
    swept = np.linspace(0.4, 0.9, 5)
    wrdata(tmp_path / "stage1.dat", ["v-sweep", "i(vh_s)", "v(x_s.xcore.vcn)"], swept, -2e-5 * (swept - 0.65),
           0.78 + 0.9 * (swept - 0.65))
    held = np.linspace(0.1, 1.1, 5)
    wrdata(tmp_path / "output.dat", ["v-sweep", "i(vo_o)"], held, -1e-3 * (held - 0.76))
    # e's source takes up what xm6 no longer carries as V1 rises; f's source what xm8 carries
    wrdata(tmp_path / "cascode.dat", ["v-sweep", "i(ve_c)", "i(vf_c)"], held, 1e-6 * (held - 0.76),
           9e-6 * (held - 0.76))
    wrdata(tmp_path / "vcn.dat", ["v-sweep", "i(vn_n)"], held, -8e-6 * (held - 0.6))
    curves = blocks.curves(tmp_path, OPERATING_POINT, 0.65)
    assert curves["stage1_v"] == pytest.approx([-0.25, -0.125, 0, 0.125, 0.25])
    assert curves["stage1_i"][0] == pytest.approx(-5e-6)
    # vcn rises with inp, so it falls along fb - inp
    assert curves["stage1_vcn"][0] == pytest.approx(0.78 + 0.9 * 0.25)
    assert curves["fb_op"] == pytest.approx(-0.3e-3)
    assert curves["output_i"][0] == pytest.approx(0.66e-3)
    assert curves["cascode_v"] == pytest.approx(list(held))
    assert curves["cascode_e"][0] == pytest.approx(0.66e-6)
    assert curves["cascode_f"][0] == pytest.approx(-5.94e-6)
    assert curves["vcn_op"] == pytest.approx(0.78)
    assert curves["vcn_i"][0] == pytest.approx(4e-6)


def test_curves_without_the_cascode_sweep_fail(tmp_path, wrdata):
    swept = np.linspace(0.4, 0.9, 5)
    wrdata(tmp_path / "stage1.dat", ["v-sweep", "i(vh_s)", "v(x_s.xcore.vcn)"], swept, -2e-5 * (swept - 0.65),
           0.78 + 0.9 * (swept - 0.65))
    wrdata(tmp_path / "output.dat", ["v-sweep", "i(vo_o)"], swept, -1e-3 * (swept - 0.76))
    with pytest.raises(waveform.MeasureError):
        blocks.curves(tmp_path, OPERATING_POINT, 0.65)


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
