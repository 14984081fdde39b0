"""Long records through the model: margins over a fine load sweep and settling against step size.

Reads the parameter files that the model bench leaves in each corner's run folder.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

import refbuf_model as model
from refbuf_model import ModelError

LOADS = np.logspace(np.log10(100e-12), np.log10(5e-9), 61)
STEPS = [1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3]


def corner_params(folder):
    """Parameter files by corner, from the run folders of one signoff sim of the model bench."""
    found = {path.parent.name: model.load_params(path) for path in sorted(Path(folder).glob("*/params.json"))}
    if not found:
        raise ModelError(f"{folder}: no */params.json; run the model bench first")
    return found


def load_sweep(points, loads=LOADS):
    """Worst phase and gain margin over the operating points at each load: rows of (load, ugf, pm, gm)."""
    frequency = model.sweep(1.0, 1e9)
    rows = []
    for load in loads:
        figures = [model.margins(frequency, model.loop_gain(p, load, frequency)) for p, _ in points.values()]
        rows.append((load, min(f[0] for f in figures), min(f[1] for f in figures), min(f[2] for f in figures)))
    return rows


def step_sweep(points, cload=1e-9, steps=STEPS):
    """Settling time of rising steps (at the upper operating point) and falling ones (at the lower)."""
    names = sorted(points)
    rising, falling = points[names[-1]], points[names[0]]
    return [(step, model.large_signal_settling(*rising, cload, step, rising=True)[2],
             model.large_signal_settling(*falling, cload, step, rising=False)[2]) for step in steps]


def crossing_load(rows, column, level):
    """The least load at which the column falls below level, or None."""
    for row in rows:
        if row[column] < level:
            return row[0]
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="run folder of the model bench, holding CORNER/params.json")
    parser.add_argument("--out", default="build/records", help="folder for the CSV records")
    options = parser.parse_args()

    try:
        corners = corner_params(options.runs)
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        with open(out / "model_load_sweep.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "cload_f", "ugf_hz", "pm_deg", "gm_db"])
            for corner, points in corners.items():
                rows = load_sweep(points)
                writer.writerows([corner, *(f"{value:.6g}" for value in row)] for row in rows)
                inside = [row for row in rows if 200e-12 <= row[0] <= 1e-9 * 1.0001]
                low_pm = crossing_load(rows, 2, 45)
                print(f"{corner}: 200 pF to 1 nF: pm >= {min(r[2] for r in inside):.1f} deg, "
                      f"gm >= {min(r[3] for r in inside):.1f} dB; "
                      f"100 pF to 5 nF: pm {min(r[2] for r in rows):.1f} to {max(r[2] for r in rows):.1f} deg; "
                      f"pm below 45 deg from {'none' if low_pm is None else f'{low_pm * 1e9:.2f} nF'}")
        with open(out / "model_step_sweep.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "step_v", "ts_rise_s", "ts_fall_s"])
            for corner, points in corners.items():
                rows = step_sweep(points)
                writer.writerows([corner, *(f"{value:.6g}" for value in row)] for row in rows)
                print(f"{corner}: settling " + ", ".join(
                    f"{step * 1e3:g} mV {rise * 1e6:.2f}/{fall * 1e6:.2f} us" for step, rise, fall in rows))
    except ModelError as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()
