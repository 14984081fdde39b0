"""Source and sink current at which the line has moved a given shift from its no-load value."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError

# Idle current below this fraction of the ramp's end counts as no load
IDLE = 1e-3


def shift_current(path, ramp_at, shift, sign):
    """Output current where the line first moves shift away from its no-load value.

    The file holds time, line voltage and the buffer's output current (positive when it
    sources). sign is +1 for the sourcing ramp, which pulls the line down, and -1 for the
    sinking ramp, which pushes it up.
    """
    time, line, current = waveform.read_columns(path, 3)
    if not time[0] < ramp_at < time[-1]:
        raise MeasureError(f"{path}: the record ({time[0]:g} s to {time[-1]:g} s) does not hold "
                           f"the ramp start at {ramp_at:g} s")

    idle = time < ramp_at
    if idle.sum() < 2:
        raise MeasureError(f"{path}: fewer than two samples before the ramp start")
    end = current[-1]
    if sign * end <= 0:
        side = "source" if sign > 0 else "sink"
        raise MeasureError(f"{path}: the output current ends at {end * 1e6:.4g} uA, so the buffer "
                           f"does not {side} on this ramp")
    if np.abs(current[idle]).max() > IDLE * abs(end):
        raise MeasureError(f"{path}: {np.abs(current[idle]).max() * 1e6:.4g} uA already flows before the ramp")

    no_load = waveform.tail_mean(time[idle], line[idle], 0.5)
    deviation = line - no_load
    outside = np.flatnonzero(~idle & (np.abs(deviation) >= shift))
    if outside.size == 0:
        raise MeasureError(f"{path}: the line moved at most {np.abs(deviation).max() * 1e3:.4g} mV "
                           f"up to {abs(end) * 1e6:.4g} uA, so the ramp ends before the "
                           f"{shift * 1e3:g} mV point")
    index = outside[0]
    if np.sign(deviation[index]) == sign:
        raise MeasureError(f"{path}: the line moved {'up' if sign > 0 else 'down'} by {shift * 1e3:g} mV "
                           f"against the load at {time[index]:g} s")
    if index == 0 or time[index - 1] < ramp_at:
        raise MeasureError(f"{path}: the line is already {shift * 1e3:g} mV away at the ramp start")

    # Back to the shift itself by linear interpolation, so the figure does not depend on the step
    before, after = abs(deviation[index - 1]), abs(deviation[index])
    fraction = (shift - before) / (after - before)
    at = current[index - 1] + fraction * (current[index] - current[index - 1])
    crossed = time[index - 1] + fraction * (time[index] - time[index - 1])
    return abs(at), crossed, no_load


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", metavar="FILE", required=True,
                        help="wrdata file of time, line, output current under the sourcing ramp")
    parser.add_argument("--sink", metavar="FILE", required=True,
                        help="wrdata file of time, line, output current under the sinking ramp")
    parser.add_argument("--ramp-at", metavar="T", type=waveform.spice_number, required=True,
                        help="time at which both ramps start")
    parser.add_argument("--shift", metavar="V", type=waveform.spice_number, default=1e-3,
                        help="movement of the line that ends the rating (default 1m)")
    options = parser.parse_args()

    def measure():
        if options.shift <= 0:
            raise MeasureError("--shift must be positive")
        figures, notes = [], []
        for name, path, sign in (("source", options.source, 1), ("sink", options.sink, -1)):
            current, crossed, no_load = shift_current(path, options.ramp_at, options.shift, sign)
            figures.append((f"i{name}_ua", current * 1e6))
            notes.append(f"i{name}_ua read at {crossed * 1e6:.6g} us, no-load line {no_load:.6g} V")
        return figures, notes

    waveform.run(measure)


if __name__ == "__main__":
    main()
