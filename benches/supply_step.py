"""Peak deviation of the line and its recovery after a supply step up and the step back down."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError


def settled(time, out, start, stop, band, name):
    """Settled value of a segment, which the line must have stayed within band of over its last 20%."""
    final = waveform.tail_mean(time, out, 0.02)
    exit_time = waveform.last_exit(time, out - final, band)
    if exit_time is not None and exit_time > stop - 0.2 * (stop - start):
        raise MeasureError(f"{name}: the output last leaves the {band * 1e3:g} mV band at {exit_time:g} s, "
                           "in the last 20% of the segment, so it is not shown to settle")
    return final, exit_time


def edge_time(time, supply, low, high, rising, name):
    """Time at which the supply crosses halfway from low to high, which it must do once, in the given sense."""
    middle = 0.5 * (low + high)
    above = supply > middle
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size != 1 or above[crossings[0] + 1] != rising:
        raise MeasureError(f"{name}: the supply crosses {middle:.6g} V {crossings.size} times, "
                           f"not once {'upward' if rising else 'downward'}")
    index = crossings[0]
    fraction = (middle - supply[index]) / (supply[index + 1] - supply[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of time, out, supply at the pin")
    parser.add_argument("--up-at", metavar="T", type=waveform.spice_number, required=True,
                        help="start of the supply's step up")
    parser.add_argument("--down-at", metavar="T", type=waveform.spice_number, required=True,
                        help="start of the supply's step back down")
    parser.add_argument("--step", metavar="V", type=waveform.spice_number, default=20e-3,
                        help="size of each supply step, which the record must show within 10%% (default 20m)")
    parser.add_argument("--edge", metavar="T", type=waveform.spice_number, default=100e-9,
                        help="duration of each supply edge (default 100n)")
    parser.add_argument("--band", metavar="V", type=waveform.spice_number, default=0.6e-3,
                        help="recovery band around the settled output (default 0.6m, 0.1%% of 0.6 V)")
    parser.add_argument("--level", metavar="V", type=waveform.spice_number,
                        help="input level of the deck, which each settled output must lie within 10 mV of")
    options = parser.parse_args()

    def measure():
        if options.band <= 0 or options.step <= 0 or options.edge <= 0:
            raise MeasureError("--band, --step and --edge must be positive")
        time, out, supply = waveform.read_columns(options.data, 3)
        start, end = time[0], time[-1]
        up_at, down_at = options.up_at, options.down_at
        if not start < up_at < up_at + options.edge < down_at < down_at + options.edge < end:
            raise MeasureError(f"{options.data}: the record ({start:g} s to {end:g} s) must hold "
                               "the up-at and down-at edges in that order, each with its whole edge")

        # A sample on an edge goes to the segment after it
        segments = [("before", time < up_at, start, up_at),
                    ("up", (time >= up_at) & (time < down_at), up_at, down_at),
                    ("down", time >= down_at, down_at, end)]
        for name, keep, _, _ in segments:
            if np.count_nonzero(keep) < 10:
                raise MeasureError(f"{options.data}: fewer than 10 samples in the {name} segment")

        # Supply steps
        levels = [waveform.tail_mean(time[keep], supply[keep], 0.02) for _, keep, _, _ in segments]
        halves = [time < 0.5 * (up_at + down_at), time >= 0.5 * (up_at + down_at)]
        for name, (low, high), half, at, sign in [("up", levels[0:2], halves[0], up_at, 1),
                                                  ("down", levels[1:3], halves[1], down_at, -1)]:
            size = high - low
            if abs(sign * size - options.step) > 0.1 * options.step:
                raise MeasureError(f"{name}: the supply moves by {size * 1e3:.4g} mV, "
                                   f"not by {sign * options.step * 1e3:g} mV")
            crossing = edge_time(time[half], supply[half], low, high, sign > 0, name)
            if not at <= crossing <= at + options.edge:
                raise MeasureError(f"{name}: the supply edge passes halfway at {crossing:g} s, "
                                   f"outside {at:g} s to {at + options.edge:g} s")

        # Settled output of each segment, the one before the first edge included
        finals, exits = [], []
        for name, keep, first, last in segments:
            final, exit_time = settled(time[keep], out[keep], first, last, options.band, name)
            if options.level is not None and abs(final - options.level) > 10e-3:
                raise MeasureError(f"{name}: the output settles at {final:.4g} V, more than 10 mV from "
                                   f"--level {options.level:g} V, so the buffer is not following its input")
            finals.append(final)
            exits.append(exit_time)

        # Peak from the level before the edge, recovery to the level after it
        edges = []
        for index, (_, keep, first, _) in enumerate(segments[1:], 1):
            offset = out[keep] - finals[index - 1]
            peak = float(offset[np.argmax(np.abs(offset))])
            edges.append((peak, 0.0 if exits[index] is None else exits[index] - first))

        (peak_up, recover_up), (peak_down, recover_down) = edges
        figures = [("step_peak_mv", max(peak_up, peak_down, key=abs) * 1e3),
                   ("step_recover_us", max(recover_up, recover_down) * 1e6),
                   ("peak_up_mv", peak_up * 1e3), ("recover_up_us", recover_up * 1e6),
                   ("peak_down_mv", peak_down * 1e3), ("recover_down_us", recover_down * 1e6)]
        return figures, []

    waveform.run(measure)


if __name__ == "__main__":
    main()
