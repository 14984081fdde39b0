"""Move of the line through a supply dip or a supply step, and its recovery after the last edge."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError


def check_level(value, level, name):
    if abs(value - level) > 10e-3:
        raise MeasureError(f"{name}: the output settles at {value:.4g} V, more than 10 mV from "
                           f"--level {level:g} V, so the buffer is not following its input")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of time, out, supply at the pin")
    parser.add_argument("--first-edge", metavar="T", type=waveform.spice_number, required=True,
                        help="start of the first supply edge")
    last_edge = parser.add_mutually_exclusive_group(required=True)
    last_edge.add_argument("--last-edge", metavar="T", type=waveform.spice_number,
                           help="end of the last supply edge (the end of the one edge for a step)")
    last_edge.add_argument("--after", metavar="T", type=waveform.spice_number,
                           help="time from the end of the last supply edge to the end of the record, "
                                "for a deck whose edges move with its case")
    parser.add_argument("--level", metavar="V", type=waveform.spice_number, required=True,
                        help="input level of the deck, which each settled output must lie within 10 mV of")
    parser.add_argument("--band", metavar="V", type=waveform.spice_number, default=1e-3,
                        help="recovery band around the final output (default 1m)")
    options = parser.parse_args()

    def measure():
        if options.band <= 0:
            raise MeasureError("--band must be positive")
        time, out, supply = waveform.read_columns(options.data, 3)
        start, end = time[0], time[-1]
        first = options.first_edge
        last = options.last_edge if options.after is None else end - options.after
        if not start < first <= last < end:
            raise MeasureError(f"{options.data}: the record ({start:g} s to {end:g} s) must hold "
                               "the first-edge and last-edge times in that order")

        # Supply event
        before = time < first
        if np.count_nonzero(before) < 10:
            raise MeasureError(f"{options.data}: fewer than 10 samples before the first edge")
        inside = (time > first) & (time < last)
        during = np.concatenate([np.interp([first, last], time, supply), supply[inside]])
        if np.ptp(during) < 20e-3:
            raise MeasureError(f"the supply moves by {np.ptp(during) * 1e3:.3g} mV from {first:g} s "
                               f"to {last:g} s, less than 20 mV, so the deck made no dip or step")

        # Level before the first edge
        initial = waveform.tail_mean(time[before], out[before], 0.2)
        span = time[before][-1] - start
        window = before & (time >= time[before][-1] - 0.1 * span)
        drift = float(np.max(np.abs(out[window] - initial)))
        if drift > options.band:
            raise MeasureError(f"before: the output moves {drift * 1e3:.3g} mV from its mean just before "
                               f"the first edge, outside the {options.band * 1e3:g} mV band, so it has not settled")
        check_level(initial, options.level, "before")

        # Final level, which must come from samples after the last edge
        after = time >= last
        if np.count_nonzero(after) < 10 or end - 0.1 * (end - start) < last:
            raise MeasureError(f"{options.data}: the record ends at {end:g} s, too soon after the last edge "
                               "to hold a final value")
        final = waveform.tail_mean(time, out, 0.1)
        exit_time = waveform.last_exit(time[after], out[after] - final, options.band)
        if exit_time is not None and exit_time > end - 0.2 * (end - last):
            raise MeasureError(f"after: the output last leaves the {options.band * 1e3:g} mV band at "
                               f"{exit_time:g} s, in the last 20% of the record after the last edge, "
                               "so it is not shown to settle")
        check_level(final, options.level, "after")

        # Excursions from the level before, recovery to the final level
        offset = out[time >= first] - initial
        recover = 0.0 if exit_time is None else exit_time - last
        figures = [("dip_peak_mv", max(0.0, float(offset.max())) * 1e3),
                   ("dip_below_mv", min(0.0, float(offset.min())) * 1e3),
                   ("dip_recover_us", recover * 1e6),
                   ("dip_shift_mv", (final - initial) * 1e3),
                   ("dip_supply_min_v", float(supply.min()))]
        return figures, []

    waveform.run(measure)


if __name__ == "__main__":
    main()
