"""Supply rejection 20 log10 |vdd / out| at two spot frequencies and its worst value at high frequency."""

import argparse
import math

import numpy as np

import waveform
from waveform import MeasureError

SWEEP = (1.0, 100e6)
LEAST_PER_DECADE = 20
SPOTS = [("psrr_1k_db", 1e3), ("psrr_100k_db", 100e3)]
WORST_BAND = (100e3, 100e6)


def rejection_at(frequency, psrr, at):
    """PSRR at one frequency, interpolated in log frequency between the samples around it."""
    return float(np.interp(math.log10(at), np.log10(frequency), psrr))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of frequency, Re and Im of out / vdd")
    options = parser.parse_args()

    def measure():
        frequency, real, imag = waveform.read_columns(options.data, 3)
        gain = np.hypot(real, imag)
        if frequency[0] <= 0:
            raise MeasureError(f"{options.data}: frequencies must be positive")
        if np.any(gain == 0):
            raise MeasureError(f"{options.data}: out / vdd is exactly zero at some frequency")

        # Sweep span, with room for rounding in the printed frequencies
        if not (frequency[0] <= SWEEP[0] * (1 + 1e-6) and frequency[-1] >= SWEEP[1] * (1 - 1e-6)):
            raise MeasureError(f"{options.data}: the sweep runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
                               f"not over {SWEEP[0]:g} Hz to {SWEEP[1]:g} Hz")
        decades = math.log10(frequency[-1] / frequency[0])
        if len(frequency) < LEAST_PER_DECADE * decades:
            raise MeasureError(f"{options.data}: {len(frequency)} points over {decades:.3g} decades, "
                               f"fewer than {LEAST_PER_DECADE} a decade")

        psrr = -20 * np.log10(gain)
        figures = [(name, rejection_at(frequency, psrr, at)) for name, at in SPOTS]

        # Worst over the band, with its two ends interpolated
        low, high = WORST_BAND
        inside = (frequency > low) & (frequency < high)
        band_f = np.concatenate(([low], frequency[inside], [high]))
        band_psrr = np.concatenate(([rejection_at(frequency, psrr, low)], psrr[inside],
                                    [rejection_at(frequency, psrr, high)]))
        worst = int(np.argmin(band_psrr))
        figures += [("psrr_worst_db", float(band_psrr[worst])), ("psrr_worst_mhz", float(band_f[worst]) / 1e6)]
        return figures, []

    waveform.run(measure)


if __name__ == "__main__":
    main()
