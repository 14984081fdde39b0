"""Settling time after the supply ramp, the state at the end, and the peaks of the output and the supply current."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of time, out, inp, iref_ua, idd_ua")
    parser.add_argument("--ramp-end", metavar="T", type=waveform.spice_number, required=True,
                        help="end of the supply ramp")
    parser.add_argument("--iref-min", metavar="UA", type=float, default=2.0,
                        help="least reference current in uA that counts as running (default 2.0)")
    parser.add_argument("--band", metavar="V", type=waveform.spice_number, default=1e-3,
                        help="settling band around the final output (default 1m)")
    parser.add_argument("--inp", metavar="V", type=waveform.spice_number,
                        help="input level of the deck, which the inp column must end within 1 mV of")
    options = parser.parse_args()

    def measure():
        time, out, inp, iref, idd = waveform.read_columns(options.data, 5)
        ramp_end, end = options.ramp_end, time[-1]
        if end <= ramp_end:
            raise MeasureError(f"{options.data}: the record ends at {end:g} s, "
                               f"not after the ramp end at {ramp_end:g} s")
        if options.inp is not None and abs(inp[-1] - options.inp) > 1e-3:
            raise MeasureError(f"{options.data}: inp ends at {inp[-1]:.4g} V, not at --inp {options.inp:g} V")

        # Ready time
        last = waveform.last_exit(time, out - out[-1], options.band)
        ready = 0.0 if last is None else max(0.0, last - ramp_end)
        if last is not None and last > end - 0.2 * (end - ramp_end):
            raise MeasureError(f"the output last leaves the {options.band * 1e3:g} mV band at {last:g} s, "
                               "in the last 20% of the record after the ramp, so it never settles")

        # State at the end
        error = out[-1] - inp[-1]
        if abs(error) > 10e-3:
            raise MeasureError(f"out ends {error * 1e3:.4g} mV from inp, so the buffer is not following its input")
        if iref[-1] < options.iref_min:
            raise MeasureError(f"iref ends at {iref[-1]:.4g} uA, below {options.iref_min:g} uA, "
                               "so the reference has not started")

        # Peaks over the whole record, which starts with the ramp
        overshoot = float(np.max(out - inp))
        idd_peak = float(np.max(idd))
        if idd_peak <= 0:
            raise MeasureError(f"{options.data}: the supply current is never positive, so its sign or column is wrong")

        return [("t_ready_us", ready * 1e6), ("startup_err_mv", error * 1e3), ("iref_ua", iref[-1]),
                ("startup_peak_mv", overshoot * 1e3), ("idd_peak_ua", idd_peak)], []

    waveform.run(measure)


if __name__ == "__main__":
    main()
