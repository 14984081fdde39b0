"""Supply at which the supervisor trips and supply at which the line has moved, from a falling DC sweep."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError


def falling_crossing(supply, values, level):
    """Highest supply, scanning down, at which values first drop below level, interpolated."""
    below = np.flatnonzero(values < level)
    if below.size == 0:
        return None
    first = below[0]
    if first == 0:
        return float(supply[0])
    above, under = values[first - 1] - level[first - 1], values[first] - level[first]
    fraction = above / (above - under)
    return float(supply[first - 1] + fraction * (supply[first] - supply[first - 1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the falling supply, vok, ready and out - inp in mV")
    parser.add_argument("--reference", metavar="V", type=waveform.spice_number, default=1.08,
                        help="supply at which the line's own level is read (default 1.08)")
    parser.add_argument("--band", metavar="MV", type=float, default=1.0,
                        help="move of the line that counts as the buffer's limit, in mV (default 1)")
    options = parser.parse_args()

    def measure():
        supply, vok, ready, error = waveform.read_columns(options.data, 4, increasing=False)
        if np.any(np.diff(supply) >= 0):
            row = int(np.argmax(np.diff(supply) >= 0)) + 2
            raise MeasureError(f"{options.data}: the supply does not fall at data row {row}")
        if not supply[-1] < options.reference <= supply[0]:
            raise MeasureError(f"{options.data}: the sweep from {supply[0]:g} to {supply[-1]:g} V "
                               f"does not hold --reference {options.reference:g} V")

        # Supervisor
        half = supply / 2
        if vok[0] < half[0]:
            raise MeasureError(f"vok is below half the supply at the top of the sweep ({supply[0]:g} V), "
                               "so the supervisor never lets go")
        trip = falling_crossing(supply, vok, half)
        if trip is None:
            raise MeasureError(f"vok stays above half the supply down to {supply[-1]:g} V, so the supervisor never trips")

        # Buffer's own limit
        level = float(np.interp(options.reference, supply[::-1], error[::-1]))
        below = supply <= options.reference
        moved = np.abs(error[below] - level)
        limit = falling_crossing(supply[below], -moved, np.full(moved.size, -options.band))
        if limit is None:
            raise MeasureError(f"the line stays within {options.band:g} mV down to {supply[-1]:g} V, "
                               "so the sweep does not reach the buffer's limit")

        # A hold above the limit would show in the line in place of the buffer's own limit
        held = (supply >= limit) & (ready < half)
        if held.any():
            raise MeasureError(f"ready is below half the supply at {supply[np.argmax(held)]:g} V, above the limit, "
                               "so the line shows the hold, not the buffer's own limit")

        return [("trip_v", trip), ("limit_v", limit), ("margin_mv", (trip - limit) * 1e3)], []

    waveform.run(measure)


if __name__ == "__main__":
    main()
