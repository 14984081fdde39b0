"""Stage-1 drain-source margins and the cascode-to-pair transconductance ratio."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError

COLUMNS = ["speed", "vin", "vdd", "vsat", "t", "b", "d", "c", "f", "v1", "e", "gm1", "gm6", "gm8"]
SPEEDS = (0.0, 1.0)
INPUTS = (0.55, 0.65)
STACKS = {"fb": ("M0", "M1", "M7", "M5", "M3"), "inp": ("M0", "M2", "M8"), "top": ("M6", "M4")}


def drain_source(row):
    """Drain-source voltage of each stage-1 device from the node voltages."""
    vdd, t, b, d, c, f, v1, e = (row[name] for name in ("vdd", "t", "b", "d", "c", "f", "v1", "e"))
    return {"M0": t, "M1": b - t, "M7": d - b, "M5": c - d, "M3": vdd - c,
            "M2": f - t, "M8": v1 - f, "M6": e - v1, "M4": vdd - e}


def condition(row):
    """Figures and a note for one speed and input level."""
    vds = drain_source(row)
    margins = {}
    for stack, devices in STACKS.items():
        device = min(devices, key=vds.get)
        margins[stack] = (1e3 * (vds[device] - row["vsat"]), device)
    worst = min(margins, key=lambda stack: margins[stack][0])

    if min(row["gm1"], row["gm6"], row["gm8"]) <= 0:
        raise MeasureError(f"speed {row['speed']:g} inp {row['vin']:g}: a transconductance is not positive")
    ratio = min(row["gm6"], row["gm8"]) / row["gm1"]

    figures = [
        ("margin_fb_mv", margins["fb"][0]),
        ("margin_inp_mv", margins["inp"][0]),
        ("margin_top_mv", margins["top"][0]),
        ("margin_mv", margins[worst][0]),
        ("gm1_us", 1e6 * row["gm1"]),
        ("gmc1_us", 1e6 * row["gm6"]),
        ("gmc2_us", 1e6 * row["gm8"]),
        ("gmc_ratio", ratio),
    ]
    listed = ", ".join(f"{device} {1e3 * value:.1f}" for device, value in vds.items())
    note = (f"speed {row['speed']:g} inp {row['vin']:g}: least margin {margins[worst][0]:.1f} mV at "
            f"{margins[worst][1]}; Vds in mV: {listed}; saturation taken as {1e3 * row['vsat']:.1f} mV")
    return figures, note


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="file of one operating point a line: " + " ".join(COLUMNS))
    options = parser.parse_args()

    def measure():
        table = waveform.read_columns(options.data, len(COLUMNS), increasing=False)
        rows = [dict(zip(COLUMNS, values)) for values in np.array(table).T]
        found = sorted((row["speed"], round(row["vin"], 6)) for row in rows)
        wanted = sorted((speed, vin) for speed in SPEEDS for vin in INPUTS)
        if found != wanted:
            raise MeasureError(f"{options.data}: conditions {found}, expected each of {wanted} once")

        figures, notes = [], []
        for row in rows:
            more, note = condition(row)
            figures += more
            notes.append(note)
        return figures, notes

    waveform.run(measure)


if __name__ == "__main__":
    main()
