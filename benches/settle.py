"""Settling time of the output after the rising and the falling input step."""

import argparse

import waveform
from waveform import MeasureError


def settling_time(time, out, start, stop, previous, step, name):
    """Settling time after the edge at start, and the final value, from the samples of one segment."""
    final = waveform.tail_mean(time, out, 0.02)
    if abs(final - previous - step) > 0.1 * abs(step):
        raise MeasureError(f"{name}: the output moved by {final - previous:.4g} V, expected {step:.4g} V within 10%")

    exit_time = waveform.last_exit(time, out - final, 1e-3 * abs(step))
    if exit_time is None:
        return 0.0, final
    if exit_time > stop - 0.1 * (stop - start):
        raise MeasureError(f"{name}: the output last leaves the band at {exit_time:g} s, "
                           "in the last 10% of the segment, so it is not shown to settle")
    return exit_time - start, final


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of time, out")
    parser.add_argument("--rise-at", metavar="T", type=waveform.spice_number, required=True,
                        help="time of the rising input edge")
    parser.add_argument("--fall-at", metavar="T", type=waveform.spice_number, required=True,
                        help="time of the falling input edge")
    parser.add_argument("--step", metavar="V", type=waveform.spice_number, required=True,
                        help="height of the input step")
    options = parser.parse_args()

    def measure():
        if options.step == 0:
            raise MeasureError("--step must not be zero")
        time, out = waveform.read_columns(options.data, 2)
        start, end = time[0], time[-1]
        if not start < options.rise_at < options.fall_at < end:
            raise MeasureError(f"{options.data}: the record ({start:g} s to {end:g} s) must hold "
                               "the rise-at and fall-at edges in that order")

        # A sample on an edge goes to the segment after it, where it cannot disturb a final value
        low, high = time < options.rise_at, (time >= options.rise_at) & (time < options.fall_at)
        after = time >= options.fall_at
        before = waveform.tail_mean(time[low], out[low], 0.02)
        rise, top = settling_time(time[high], out[high], options.rise_at, options.fall_at, before, options.step, "rise")
        fall, _ = settling_time(time[after], out[after], options.fall_at, end, top, -options.step, "fall")
        return [("ts_us", rise * 1e6), ("ts_fall_us", fall * 1e6)], []

    waveform.run(measure)


if __name__ == "__main__":
    main()
