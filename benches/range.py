"""Peak deviation of the output and its recovery after each change of the range pin."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError


def deviation(time, out, start, stop, level, band, name):
    """Peak deviation from the settled value and the time to stay within band, after the edge at start."""
    final = waveform.tail_mean(time, out, 0.02)
    if level is not None and abs(final - level) > 10e-3:
        raise MeasureError(f"{name}: the output settles at {final:.4g} V, more than 10 mV from --level {level:g} V, "
                           "so the buffer is not following its input")

    offset = out - final
    peak = float(offset[np.argmax(np.abs(offset))])
    exit_time = waveform.last_exit(time, offset, band)
    if exit_time is None:
        return peak, 0.0
    if exit_time > stop - 0.2 * (stop - start):
        raise MeasureError(f"{name}: the output last leaves the {band * 1e3:g} mV band at {exit_time:g} s, "
                           "in the last 20% of the segment, so it is not shown to settle")
    return peak, exit_time - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of time, out, idd_ua")
    parser.add_argument("--up-at", metavar="T", type=waveform.spice_number, required=True,
                        help="time of the range edge from low power to fast speed")
    parser.add_argument("--down-at", metavar="T", type=waveform.spice_number, required=True,
                        help="time of the range edge from fast speed back to low power")
    parser.add_argument("--band", metavar="V", type=waveform.spice_number, default=0.6e-3,
                        help="recovery band around the settled output (default 0.6m, 0.1%% of 0.6 V)")
    parser.add_argument("--level", metavar="V", type=waveform.spice_number,
                        help="input level of the deck, which each settled output must lie within 10 mV of")
    options = parser.parse_args()

    def measure():
        if options.band <= 0:
            raise MeasureError("--band must be positive")
        time, out, idd = waveform.read_columns(options.data, 3)
        start, end = time[0], time[-1]
        if not start < options.up_at < options.down_at < end:
            raise MeasureError(f"{options.data}: the record ({start:g} s to {end:g} s) must hold "
                               "the up-at and down-at edges in that order")

        # A sample on an edge goes to the segment after it
        fast = (time >= options.up_at) & (time < options.down_at)
        low = time >= options.down_at

        # The supply current shows that the pin changed the speed, so a dead pin cannot pass
        idd_fast = waveform.tail_mean(time[fast], idd[fast], 0.02)
        idd_low = waveform.tail_mean(time[low], idd[low], 0.02)
        if not idd_fast > 1.2 * idd_low > 0:
            raise MeasureError(f"the settled supply current is {idd_fast:.4g} uA in fast speed and {idd_low:.4g} uA "
                               "in low power, not 1.2 times higher, so the range pin did not change the speed")

        up = deviation(time[fast], out[fast], options.up_at, options.down_at, options.level, options.band, "up")
        down = deviation(time[low], out[low], options.down_at, end, options.level, options.band, "down")

        # Worse direction, each figure on its own
        peak = max(up[0], down[0], key=abs)
        recover = max(up[1], down[1])
        figures = [("range_peak_mv", peak * 1e3), ("range_recover_us", recover * 1e6),
                   ("peak_up_mv", up[0] * 1e3), ("recover_up_us", up[1] * 1e6),
                   ("peak_down_mv", down[0] * 1e3), ("recover_down_us", down[1] * 1e6)]
        return figures, []

    waveform.run(measure)


if __name__ == "__main__":
    main()
