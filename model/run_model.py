"""The model bench: block runs give the parameters, the whole buffer gives the figures to compare.

Runs at the corner that signoff sets, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in $SIGNOFF_DIR,
at fast speed and 1 nF.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import blocks
import refbuf_model as model
from blocks import BlockError, ROOT
from refbuf_model import ModelError

sys.path.insert(0, str(ROOT / "benches"))
import loopgain  # noqa: E402
import settle  # noqa: E402
import waveform  # noqa: E402

SPEED, CLOAD = 1, 1e-9
LOW_IN, HIGH_IN, STEP = 0.55, 0.65, 0.1


def error_pct(model_value, transistor_value):
    """Absolute error of the model against the transistors, in percent."""
    if transistor_value == 0:
        raise ModelError("the transistor figure is zero, so the error has no scale")
    return abs(model_value / transistor_value - 1) * 100


def worst_error(model_values, transistor_values):
    """Largest absolute error over the operating points that both sides hold."""
    if sorted(model_values) != sorted(transistor_values) or not model_values:
        raise ModelError("the model and the transistors were not run at the same operating points")
    return max(error_pct(model_values[key], transistor_values[key]) for key in model_values)


def bench_deck(bench, header, netlist, values):
    """A bench deck of benches/ with the corner's header and netlist in place of the cell include."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.strip() == ".include cells/refbuf.spice":
            out.append(f".include {ROOT / 'cells' / 'refbuf.spice'}")
        elif line.startswith(".param "):
            out.append(".param " + " ".join(f"{name}={value}" for name, value in values.items()))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def parameters(header, netlist, folder):
    """Model parameters at inp 0.55 and 0.65 V, from block runs."""
    cmim, wire = blocks.netlist_capacitors(netlist)
    values = blocks.cmim_values([size for sizes in cmim.values() for size in sizes], header, folder)
    cc1 = blocks.coupling(cmim, wire, values, "out", "e")
    cc2 = blocks.coupling(cmim, wire, values, "out", "f")
    cm = blocks.coupling(cmim, wire, values, "out", "v1")

    vdd = blocks.supply(header)
    table = {}
    for vin in (LOW_IN, HIGH_IN):
        name = f"vin_{vin}"
        blocks.run_ngspice(blocks.admittance_deck(header, netlist, SPEED, vin), folder, f"y_{name}")
        frequency, y, vcn = blocks.admittances(folder)
        params = blocks.stage_parameters(frequency, y, vcn, cc1, cc2, cm)
        text = blocks.run_ngspice(blocks.curves_deck(header, netlist, SPEED, vin, vdd), folder, f"curves_{name}")
        text += blocks.run_ngspice(blocks.gates_deck(header, netlist, SPEED, vin, vdd), folder, f"gates_{name}")
        table[name] = {"params": params, "curves": blocks.curves(folder, text, vin)}
    return table


def transistors(header, netlist, folder):
    """Unity-gain frequency at both ends of the input range, and the settling times."""
    ugf = {}
    for vin in (LOW_IN, HIGH_IN):
        deck = bench_deck("stab.sp", header, netlist, {"speed": SPEED, "cload": "1n", "vin": vin})
        blocks.run_ngspice(deck, folder, f"stab_{vin}")
        figures, _ = loopgain.margins(Path(folder) / "loop.dat")
        ugf[vin] = dict(figures)["ugf_mhz"] * 1e6

    blocks.run_ngspice(bench_deck("settle.sp", header, netlist, {"speed": SPEED, "cload": "1n"}), folder, "settle")
    time, out = waveform.read_columns(Path(folder) / "settle.dat", 2)
    rise_at, fall_at = 40e-6, 60e-6
    low, high, after = time < rise_at, (time >= rise_at) & (time < fall_at), time >= fall_at
    before = waveform.tail_mean(time[low], out[low], 0.02)
    rise, top = settle.settling_time(time[high], out[high], rise_at, fall_at, before, STEP, "rise")
    fall, _ = settle.settling_time(time[after], out[after], fall_at, time[-1], top, -STEP, "fall")
    return ugf, rise, fall


def model_figures(table):
    frequency = model.sweep()
    ugf, pm, gm = {}, {}, {}
    for vin in (LOW_IN, HIGH_IN):
        p, _ = table[f"vin_{vin}"]
        ugf[vin], pm[vin], gm[vin] = model.margins(frequency, model.loop_gain(p, CLOAD, frequency))
    _, _, rise = model.large_signal_settling(*table[f"vin_{HIGH_IN}"], CLOAD, STEP, rising=True)
    _, _, fall = model.large_signal_settling(*table[f"vin_{LOW_IN}"], CLOAD, STEP, rising=False)
    return ugf, pm, gm, rise, fall


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR)")
    options = parser.parse_args()

    def measure():
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        folder = options.folder or os.environ.get("SIGNOFF_DIR")
        if missing or not folder:
            raise ModelError(f"not set: {', '.join(missing + ([] if folder else ['SIGNOFF_DIR']))}")
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

        table = parameters(header, netlist, folder)
        (Path(folder) / "params.json").write_text(json.dumps(table, indent=1) + "\n")
        table = model.load_params(Path(folder) / "params.json")
        ugf, pm, gm, rise, fall = model_figures(table)
        ugf_t, rise_t, fall_t = transistors(header, netlist, folder)

        figures, notes = [], []
        gbw_err = worst_error(ugf, ugf_t)
        for vin in (LOW_IN, HIGH_IN):
            notes.append(f"inp {vin} V: model {ugf[vin] / 1e6:.4g} MHz, {pm[vin]:.3g} deg, {gm[vin]:.3g} dB; "
                         f"transistors {ugf_t[vin] / 1e6:.4g} MHz")
        for vin in (LOW_IN, HIGH_IN):
            curves = table[f"vin_{vin}"][1]
            notes.append(f"inp {vin} V: output stage sources up to {curves.output_i.max() * 1e6:.4g} uA "
                         f"and sinks up to {-curves.output_i.min() * 1e6:.4g} uA with out held")
        notes.append(f"rising step: model {rise * 1e6:.4g} us, transistors {rise_t * 1e6:.4g} us; "
                     f"falling step: model {fall * 1e6:.4g} us, transistors {fall_t * 1e6:.4g} us")
        figures += [("gbw_err_pct", gbw_err),
                    ("ts_err_pct", error_pct(rise, rise_t)),
                    ("ts_fall_err_pct", error_pct(fall, fall_t)),
                    ("model_ugf_mhz", min(ugf.values()) / 1e6),
                    ("ugf_mhz", min(ugf_t.values()) / 1e6),
                    ("model_pm_deg", min(pm.values())),
                    ("model_gm_db", min(gm.values())),
                    ("model_ts_us", rise * 1e6),
                    ("ts_us", rise_t * 1e6),
                    ("model_ts_fall_us", fall * 1e6),
                    ("ts_fall_us", fall_t * 1e6)]
        return figures, notes

    try:
        waveform.run(measure)
    except (BlockError, ModelError) as error:
        sys.exit(f"run_model: {error}")


if __name__ == "__main__":
    main()
