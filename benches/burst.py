"""Droop, ripple and recovery of the output under a burst of charge kicks."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError

# 0.1% of a 0.6 V line
BAND = 0.6e-3
RIPPLE_PERIODS = 5


def kick_edges(time, current):
    """Start and end times of each kick, where the drawn current crosses half its peak."""
    peak = np.abs(current).max()
    if peak == 0:
        raise MeasureError("the kick current is zero throughout the record")
    high = np.abs(current) > 0.5 * peak
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    return time[rises], time[falls]


def window_mean(time, values, start, stop):
    """Time-weighted mean of values over the samples from start up to, not including, stop."""
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} s and {stop:g} s")
    t, v = time[inside], values[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of time, out, kick current drawn from the load")
    parser.add_argument("--start", metavar="T", type=waveform.spice_number, required=True,
                        help="time at which the first kick starts")
    parser.add_argument("--period", metavar="T", type=waveform.spice_number, required=True,
                        help="time from one kick to the next")
    parser.add_argument("--count", metavar="N", type=int, required=True, help="kicks in the burst")
    options = parser.parse_args()

    def measure():
        if options.period <= 0 or options.count < 2 * RIPPLE_PERIODS:
            raise MeasureError(f"--period must be positive and --count at least {2 * RIPPLE_PERIODS}")
        time, out, current = waveform.read_columns(options.data, 3)
        burst_end = options.start + options.count * options.period
        if not time[0] < options.start or not burst_end < time[-1]:
            raise MeasureError(f"{options.data}: the record ({time[0]:g} s to {time[-1]:g} s) must hold "
                               f"idle time before {options.start:g} s and after the burst end at {burst_end:g} s")

        # The bench's kicks must be the ones the options describe
        rises, falls = kick_edges(time, current)
        if rises.size != options.count or falls.size != options.count:
            raise MeasureError(f"{options.data}: {rises.size} kicks found, expected {options.count}")
        expected = options.start + options.period * np.arange(options.count)
        if np.abs(rises - expected).max() > 0.25 * options.period:
            raise MeasureError(f"{options.data}: the kicks do not start every {options.period:g} s from {options.start:g} s")
        charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time))) / options.count

        # Droop over the second half of the burst, in whole periods, against the idle level before it
        before = window_mean(time, out, time[0] + 0.5 * (options.start - time[0]), options.start)
        half = options.start + (options.count - options.count // 2) * options.period
        droop = window_mean(time, out, half, burst_end) - before

        last = (time >= burst_end - RIPPLE_PERIODS * options.period) & (time < burst_end)
        ripple = float(out[last].max() - out[last].min())

        # Recovery from the end of the last kick back into the band around the idle level
        after = time >= falls[-1]
        exit_time = waveform.last_exit(time[after], out[after] - before, BAND)
        if exit_time is None:
            recover = 0.0
        elif exit_time > time[-1] - 0.1 * (time[-1] - falls[-1]):
            raise MeasureError(f"the output last leaves {BAND * 1e3:g} mV of its idle level at {exit_time:g} s, "
                               "in the last 10% of the record, so it is not shown to recover")
        else:
            recover = exit_time - falls[-1]

        notes = [f"idle level {before:.6g} V, {options.count} kicks of {charge * 1e12:.4g} pC"]
        return [("charge_pc", charge * 1e12), ("droop_mv", droop * 1e3), ("ripple_mv", ripple * 1e3),
                ("recover_us", recover * 1e6)], notes

    waveform.run(measure)


if __name__ == "__main__":
    main()
