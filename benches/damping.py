"""Overshoot of the output after a load-current step is switched on and off."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError

# The final value of a level is the mean of its last tenth; it must stay within 1% of the
# peak deviation of the output over the last quarter of the level.
TAIL = 0.1
BAND = 0.01
LATE = 0.25


def overshoot(time, out, start, stop, before, name):
    """Overshoot in percent of the peak deviation, and the final value, from the samples of one level."""
    final = waveform.tail_mean(time, out, TAIL)
    deviation = out - before
    peak = int(np.argmax(np.abs(deviation)))
    size = abs(deviation[peak])
    if size < 1e-6:
        raise MeasureError(f"{name}: the output moved by less than 1 uV")

    exit_time = waveform.last_exit(time, out - final, BAND * size)
    if exit_time is not None and exit_time > stop - LATE * (stop - start):
        raise MeasureError(f"{name}: the output last leaves {100 * BAND:g}% of its peak deviation around "
                           f"its final value at {exit_time:g} s, in the last quarter of the level, "
                           "so it is not shown to settle")

    # Overshoot lies past the final value on the side away from the peak
    beyond = -np.sign(deviation[peak]) * (out[peak:] - final)
    return 100 * max(0.0, float(beyond.max())) / size, final


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of time, out")
    parser.add_argument("--on-at", metavar="T", type=waveform.spice_number, required=True,
                        help="time at which the load current starts to rise")
    parser.add_argument("--off-at", metavar="T", type=waveform.spice_number, required=True,
                        help="time at which the load current starts to fall")
    options = parser.parse_args()

    def measure():
        time, out = waveform.read_columns(options.data, 2)
        start, end = time[0], time[-1]
        if not start < options.on_at < options.off_at < end:
            raise MeasureError(f"{options.data}: the record ({start:g} s to {end:g} s) must hold "
                               "the on-at and off-at edges in that order")

        # A sample on an edge goes to the level after it
        idle = time < options.on_at
        loaded = (time >= options.on_at) & (time < options.off_at)
        released = time >= options.off_at
        before = waveform.tail_mean(time[idle], out[idle], TAIL)
        on, level = overshoot(time[loaded], out[loaded], options.on_at, options.off_at, before, "load on")
        off, _ = overshoot(time[released], out[released], options.off_at, end, level, "load off")

        edges = {"load-on": (on, options.on_at), "load-off": (off, options.off_at)}
        worst = max(edges, key=lambda edge: edges[edge][0])
        other = "load-off" if worst == "load-on" else "load-on"
        if edges[worst][0] == 0:
            note = "neither edge overshoots"
        else:
            note = (f"overshoot_pct from the {worst} edge at {edges[worst][1] * 1e6:g} us; "
                    f"the {other} edge at {edges[other][1] * 1e6:g} us gives {edges[other][0]:.3g}%")
        return [("overshoot_pct", edges[worst][0])], [note]

    waveform.run(measure)


if __name__ == "__main__":
    main()
