"""Loop gain and margins from an AC sweep of T, and the ringing after a kick."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError


def crossing(y, level):
    """(index, fraction) of the first fall of y through level, or None."""
    falls = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    if falls.size == 0:
        return None
    index = falls[0]
    return index, (y[index] - level) / (y[index] - y[index + 1])


def between(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def margins(path):
    frequency, real, imag = waveform.read_columns(path, 3)
    return margins_of(frequency, real + 1j * imag, path)


def margins_of(frequency, loop, path="T"):
    """a0, unity-gain frequency, phase and gain margin of the loop gain T(f), with notes."""
    real = np.real(loop)
    if np.any(loop == 0):
        raise MeasureError(f"{path}: T is exactly zero at some frequency")
    if real[0] <= 0:
        raise MeasureError(f"{path}: T is not positive at {frequency[0]:g} Hz, so its sign or the sweep start is wrong")

    # np.unwrap keeps the first sample, which np.angle already puts in (-180, 180]
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_f = np.log10(frequency)

    # Unity-gain frequency and phase margin
    found = crossing(gain_db, 0.0)
    if gain_db[0] <= 0 or found is None:
        raise MeasureError(f"{path}: |T| does not start above 0 dB and fall through it within the sweep")
    ugf = 10 ** between(log_f, *found)
    pm = 180 + between(phase, *found)

    # Gain margin, searched above the ugf on a copy that starts at the ugf itself
    above = found[0] + 1
    above_f = np.concatenate(([np.log10(ugf)], log_f[above:]))
    above_phase = np.concatenate(([pm - 180], phase[above:]))
    above_gain = np.concatenate(([0.0], gain_db[above:]))
    notes = []
    if pm <= 0:
        # Already past -180 at the ugf, so the phase crossover lies below it
        above_f, above_phase, above_gain = log_f, phase, gain_db
        notes.append("gm_db taken at the first -180 degree crossing, which lies below the unity-gain frequency")

    found = crossing(above_phase, -180.0)
    if found is not None:
        gm = -between(above_gain, *found)
        f180 = 10 ** between(above_f, *found)
        if pm > 0:
            notes.append("gm_db taken at the first -180 degree crossing above the unity-gain frequency")
        notes.append(f"gm_db read at {f180 / 1e6:.6g} MHz")
    else:
        lowest = int(np.argmin(above_phase[1:])) + 1
        gm = -above_gain[lowest]
        notes.append(f"gm_db taken at the phase minimum ({above_phase[lowest]:.6g} deg), "
                     "no -180 degree crossing above the unity-gain frequency")
        end = ", the end of the sweep" if lowest == len(above_f) - 1 else ""
        notes.append(f"gm_db read at {10 ** above_f[lowest] / 1e6:.6g} MHz{end}")

    return [("a0_db", gain_db[0]), ("ugf_mhz", ugf / 1e6), ("pm_deg", pm), ("gm_db", gm)], notes


def ring_ratio(path, kick_at, end=None):
    time, out = waveform.read_columns(path, 2)
    if end is not None:
        if not time[0] < end <= time[-1]:
            raise MeasureError(f"{path}: the record ({time[0]:g} s to {time[-1]:g} s) does not hold "
                               f"--ring-end {end:g} s")
        keep = time <= end
        time, out = time[keep], out[keep]
    if time[-1] <= kick_at:
        raise MeasureError(f"{path}: the record ends at {time[-1]:g} s, before the kick at {kick_at:g} s")

    final = waveform.tail_mean(time, out, 0.05)
    deviation = np.abs(out - final)
    after = time > kick_at
    late = time >= time[-1] - 0.25 * (time[-1] - kick_at)
    kicked = deviation[after].max()
    if kicked < 1e-6:
        raise MeasureError(f"{path}: the kick at {kick_at:g} s moved the output by less than 1 uV")
    return deviation[late].max() / kicked


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loop", nargs="?", help="wrdata file of frequency, Re T, Im T")
    parser.add_argument("--ring", metavar="FILE", help="wrdata file of time, out after a kick")
    parser.add_argument("--kick-at", metavar="T", type=waveform.spice_number, default=1e-6,
                        help="time of the kick (default 1u)")
    parser.add_argument("--ring-end", metavar="T", type=waveform.spice_number,
                        help="end of the ring record, where the file runs on past it")
    options = parser.parse_args()
    if options.loop is None and options.ring is None:
        parser.error("give a loop file, a --ring file or both")

    def measure():
        figures, notes = margins(options.loop) if options.loop else ([], [])
        if options.ring:
            figures.append(("ring_ratio", ring_ratio(options.ring, options.kick_at, options.ring_end)))
        return figures, notes

    waveform.run(measure)


if __name__ == "__main__":
    main()
