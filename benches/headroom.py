"""Stage-1 drain-source margins above each device's own saturation voltage."""

import argparse
from pathlib import Path

import numpy as np

import waveform
from waveform import MeasureError

SIGNAL_SIDE = ("xm0", "xm1", "xm2", "xmb1", "xmb2", "xm7", "xm8", "xm4", "xm6")
DIODE_SIDE = ("xm3", "xm5")
DEVICES = ("xm0", "xm1", "xm2", "xmb1", "xmb2", "xm7", "xm8", "xm3", "xm4", "xm5", "xm6")
COLUMNS = ["speed", "vin"] + [f"{device}_{name}" for device in DEVICES for name in ("vds", "vdss")]
SPEEDS = (0.0, 1.0)
INPUTS = (0.55, 0.65)


def read_rows(path):
    """One dict of named values for each line of the file, whose header must name the columns."""
    table = waveform.read_columns(path, len(COLUMNS), increasing=False)
    header = Path(path).read_text().split("\n", 1)[0].split()
    if header != COLUMNS:
        raise MeasureError(f"{path}: header reads {' '.join(header)}, expected {' '.join(COLUMNS)}")
    return [dict(zip(COLUMNS, values)) for values in np.array(table).T]


def least_margin(row, devices):
    """(margin in mV, device) of the device with the least vds - vdss."""
    margins = {device: 1e3 * (row[f"{device}_vds"] - row[f"{device}_vdss"]) for device in devices}
    device = min(margins, key=margins.get)
    return margins[device], device


def condition(row):
    """Figures and a note for one speed and input level."""
    for device in DEVICES:
        if row[f"{device}_vdss"] <= 0:
            raise MeasureError(f"speed {row['speed']:g} inp {row['vin']:g}: {device} has a saturation "
                               f"voltage of {row[f'{device}_vdss']:g} V, not a positive one")

    signal, signal_device = least_margin(row, SIGNAL_SIDE)
    diode, diode_device = least_margin(row, DIODE_SIDE)
    listed = ", ".join(f"{device} {1e3 * row[f'{device}_vds']:.1f}/{1e3 * row[f'{device}_vdss']:.1f}"
                       for device in DEVICES)
    note = (f"speed {row['speed']:g} inp {row['vin']:g}: margin_mv {signal:.1f} at {signal_device}, "
            f"margin_diode_mv {diode:.1f} at {diode_device}; vds/vdss in mV: {listed}")
    return [("margin_mv", signal), ("margin_diode_mv", diode)], note


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="file of one operating point a line: " + " ".join(COLUMNS))
    options = parser.parse_args()

    def measure():
        rows = read_rows(options.data)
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
