"""Supply current in power-down, and the move of the line on entry, while off and after the wake."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError

# Entry window after pd-at
ENTRY = 0.5e-6


def check_following(out, inp, name):
    if abs(out - inp) > 10e-3:
        raise MeasureError(f"{name}: the output settles {(out - inp) * 1e3:.4g} mV from inp, more than 10 mV, "
                           "so the buffer is not following its input")


def window_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop, with the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([np.interp([start], time, values), values[inside], np.interp([stop], time, values)])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of time, out, inp, idd_ua")
    parser.add_argument("--pd-at", metavar="T", type=waveform.spice_number, required=True,
                        help="rise of pd, the start of the power-down")
    parser.add_argument("--wake-at", metavar="T", type=waveform.spice_number, required=True,
                        help="fall of pd, the wake")
    parser.add_argument("--band", metavar="V", type=waveform.spice_number, default=0.6e-3,
                        help="settling band around the final output (default 0.6m, 0.1%% of 0.6 V)")
    parser.add_argument("--idd-window", metavar="T", type=waveform.spice_number, default=2e-6,
                        help="window ending at the wake over which the power-down current is averaged (default 2u)")
    options = parser.parse_args()

    def measure():
        if options.band <= 0 or options.idd_window <= 0:
            raise MeasureError("--band and --idd-window must be positive")
        time, out, inp, idd = waveform.read_columns(options.data, 4)
        start, end = time[0], time[-1]
        pd_at, wake = options.pd_at, options.wake_at
        if not start < pd_at < wake < end:
            raise MeasureError(f"{options.data}: the record ({start:g} s to {end:g} s) must hold "
                               "the pd-at and wake-at times in that order")

        # Level before pd-at
        before = time < pd_at
        if np.count_nonzero(before) < 10:
            raise MeasureError(f"{options.data}: fewer than 10 samples before pd-at")
        initial = waveform.tail_mean(time[before], out[before], 0.2)
        span = time[before][-1] - start
        window = before & (time >= time[before][-1] - 0.1 * span)
        drift = float(np.max(np.abs(out[window] - initial)))
        if drift > options.band:
            raise MeasureError(f"before: the output moves {drift * 1e3:.3g} mV from its mean just before "
                               f"pd-at, outside the {options.band * 1e3:g} mV band, so it has not settled")
        check_following(initial, waveform.tail_mean(time[before], inp[before], 0.2), "before")

        # Power-down current
        idd_start = wake - options.idd_window
        if idd_start < pd_at:
            raise MeasureError(f"the idd window starts at {idd_start:g} s, before pd-at at {pd_at:g} s, "
                               "so it would hold current from before the power-down")
        if np.count_nonzero((time >= idd_start) & (time <= wake)) < 10:
            raise MeasureError(f"{options.data}: fewer than 10 samples in the idd window "
                               f"from {idd_start:g} s to {wake:g} s")
        pd_idd = window_mean(time, idd, idd_start, wake)

        # Final level, which must come from samples after the wake
        after = time >= wake
        if np.count_nonzero(after) < 10 or end - 0.1 * (end - start) < wake:
            raise MeasureError(f"{options.data}: the record ends at {end:g} s, too soon after the wake "
                               "to hold a final value")
        final = waveform.tail_mean(time, out, 0.1)
        exit_time = waveform.last_exit(time[after], out[after] - final, options.band)
        if exit_time is not None and exit_time > end - 0.2 * (end - wake):
            raise MeasureError(f"after: the output last leaves the {options.band * 1e3:g} mV band at "
                               f"{exit_time:g} s, in the last 20% of the record after the wake, "
                               "so it is not shown to settle")
        check_following(final, waveform.tail_mean(time, inp, 0.1), "after")

        # Line through the power-down
        at_pd, at_wake = np.interp([pd_at, wake], time, out)
        entry_end = min(pd_at + ENTRY, wake)
        entry = (time > pd_at) & (time < entry_end)
        entry_out = np.concatenate([out[entry], np.interp([entry_end], time, out)])
        entry_move = float(np.max(np.abs(entry_out - at_pd)))

        # Line after the wake
        peak = float(np.max(out[after] - inp[after]))
        fall = max(0.0, float(at_wake - out[after].min()))
        settle = 0.0 if exit_time is None else exit_time - wake

        figures = [("pd_idd_ua", pd_idd),
                   ("wake_peak_mv", peak * 1e3),
                   ("wake_fall_mv", fall * 1e3),
                   ("wake_us", settle * 1e6),
                   ("pd_droop_mv", (at_pd - at_wake) * 1e3),
                   ("pd_entry_mv", entry_move * 1e3)]
        return figures, []

    waveform.run(measure)


if __name__ == "__main__":
    main()
