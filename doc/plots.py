"""Datasheet plots from the run records of `signoff run signoff/refbuf.toml` (build/signoff/refbuf).

Writes doc/loop_gain.png, doc/settling.png, doc/startup.png, doc/wake.png and doc/offset.png. Each plot
reads the records of that one run, of the extracted core with the bias blocks as schematic.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402

SIZE, DPI = (5.0, 3.2), 100


def values(runs):
    """Rows of spec/values.csv as (row, where, value)."""
    with open(Path(runs) / "spec" / "values.csv") as handle:
        return [(row["row"], row["where"], float(row["value"])) for row in csv.DictReader(handle)]


def worst_corner(table):
    """Corner of the least phase margin at fast speed and 1 nF."""
    rows = [(value, where.split()[0]) for row, where, value in table
            if row == "pm" and "cload=1n" in where and "speed=1" in where]
    if not rows:
        raise SystemExit("plots: values.csv holds no pm row at fast speed and 1 nF")
    return min(rows)[1]


def loop_gain(runs, corner, out):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI)
    for load in ("200p", "1n", "3n"):
        path = Path(runs) / "spec" / "stab" / f"{corner}_cload_{load}_speed_1_vin_0.55" / "loop.dat"
        frequency, real, imag = waveform.read_columns(path, 3)
        loop = real + 1j * imag
        gain.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=f"{load}F")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), label=f"{load}F")
    gain.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_ylim(-60, 100)
    phase.set_ylim(-270, 0)
    phase.set_xlim(10, 1e8)
    gain.legend(fontsize=8)
    gain.set_title(f"Loop gain, fast speed, inp 0.55 V, {corner} (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png")


def settling(runs, out):
    time, load = waveform.read_columns(Path(runs) / "spec" / "settle" / "tt_cload_1n_speed_1" / "settle.dat", 2)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for start, label in ((40e-6, "rising"), (60e-6, "falling")):
        keep = (time >= start - 0.5e-6) & (time <= start + 4e-6)
        axes.plot((time[keep] - start) * 1e6, load[keep], label=label)
    axes.set_xlabel("time after the input edge (us)")
    axes.set_ylabel("out (V)")
    axes.legend(fontsize=8)
    axes.set_title("0.55 to 0.65 V step, fast speed, 1 nF, tt (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "settling.png")


def startup(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]), dpi=DPI)
    for side, ramp, scale, unit, end in ((axes[0], "1u", 1e6, "us", 30e-6), (axes[1], "1m", 1e3, "ms", 1.2e-3)):
        path = Path(runs) / "spec" / "startup" / f"tt_speed_1_tramp_{ramp}" / "startup.dat"
        time, load, inp, _, _ = waveform.read_columns(path, 5)
        keep = time <= end
        time, load, inp = time[keep], load[keep], inp[keep]
        side.plot(time * scale, load, label="out")
        side.plot(time * scale, inp, label="inp", linestyle="--")
        side.set_xlabel(f"time ({unit})")
        side.set_title(f"{ramp}s supply ramp", fontsize=9)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8)
    figure.suptitle("Start-up, fast speed, tt (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "startup.png")


def wake(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]), dpi=DPI)
    for side, speed in ((axes[0], 1), (axes[1], 0)):
        for case, label in ((1, "held"), (2, "at 0.5 V"), (3, "at 0 V")):
            path = Path(runs) / "spec" / "power_down" / f"tt_cload_200p_pdcase_{case}_speed_{speed}" / "power_down.dat"
            time, load, inp, _ = waveform.read_columns(path, 4)
            keep = (time >= 11e-6) & (time <= 28e-6)
            side.plot(time[keep] * 1e6 - 13, (load[keep] - inp[keep]) * 1e3, label=f"line {label}")
        side.set_ylim(-30, 30)
        side.axhline(0, color="grey", linewidth=0.5)
        side.set_xlabel("time after pd falls (us)")
        side.set_title("fast speed" if speed else "low power", fontsize=9)
    axes[0].set_ylabel("out - inp (mV)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Wake from power-down, 200 pF, tt (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "wake.png")


def offset(runs, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in ("ss_cold", "ss_hot"):
        logs = sorted((Path(runs) / "spec" / "track").glob(f"{corner}_cload_1n_speed_1_sample_*/run.log"))
        errors = [float(line.split("=")[1]) for log in logs for line in log.read_text().splitlines()
                  if line.startswith("err_mv = ")]
        if len(logs) != 30 or len(errors) != 90:
            raise SystemExit(f"plots: {corner} has {len(logs)} mismatch runs and {len(errors)} errors, "
                             "expected 30 and 90")
        axes.hist(errors, bins=np.arange(-10, 10.5, 1), alpha=0.6, label=f"{corner} (30 samples x 3 inputs)")
    axes.set_xlabel("out - inp (mV)")
    axes.set_ylabel("count")
    axes.legend(fontsize=8)
    axes.set_title("Offset under mismatch, fast speed, 1 nF (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "offset.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/refbuf", help="folder of the signoff run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    options = parser.parse_args()
    out = Path(options.out)
    try:
        table = values(options.runs)
        corner = worst_corner(table)
        loop_gain(options.runs, corner, out)
        settling(options.runs, out)
        startup(options.runs, out)
        wake(options.runs, out)
        offset(options.runs, out)
    except (OSError, waveform.MeasureError) as error:
        sys.exit(f"plots: {error}")
    print(f"plots: loop gain at {corner}; written to {out}")


if __name__ == "__main__":
    main()
