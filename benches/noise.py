"""Spot noise density and integrated rms noise from an ngspice .noise spectrum."""

import argparse
import math

import numpy as np

import waveform
from waveform import MeasureError


def band_power(frequency, density, low, high):
    """Noise power (V^2) from low to high, taking the PSD as a power law between samples.

    The power law is exact for white and for 1/f noise, as in ngspice's own integration.
    """
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    psd = np.concatenate(([spot(frequency, density, low)], density[inside], [spot(frequency, density, high)])) ** 2

    f1, f2, s1, s2 = f[:-1], f[1:], psd[:-1], psd[1:]
    ratio = f2 / f1
    slope = np.log(s2 / s1) / np.log(ratio)
    near_one = np.abs(slope + 1) < 1e-9
    exponent = np.where(near_one, 1.0, slope + 1)
    power = np.where(near_one, s1 * f1 * np.log(ratio), s1 * f1 * (ratio ** exponent - 1) / exponent)
    return float(power.sum())


def spot(frequency, density, at):
    """Density at one frequency, interpolated in log-log between the samples around it."""
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of frequency, output noise density (V/rtHz)")
    parser.add_argument("--spot", metavar="F", type=waveform.spice_number, required=True,
                        help="frequency of the spot density")
    parser.add_argument("--low", metavar="F", type=waveform.spice_number, required=True,
                        help="lower end of the integration band")
    parser.add_argument("--high", metavar="F", type=waveform.spice_number, required=True,
                        help="upper end of the integration band")
    options = parser.parse_args()

    def measure():
        frequency, density = waveform.read_columns(options.data, 2)
        if frequency[0] <= 0 or np.any(density <= 0):
            raise MeasureError(f"{options.data}: frequencies and densities must be positive")
        decades = math.log10(frequency[-1] / frequency[0])
        if len(frequency) < 10 * decades:
            raise MeasureError(f"{options.data}: {len(frequency)} points over {decades:.3g} decades, "
                               "fewer than 10 a decade")
        if not options.low < options.high:
            raise MeasureError("--low must lie below --high")
        for name, value in [("--spot", options.spot), ("--low", options.low), ("--high", options.high)]:
            if not frequency[0] * (1 - 1e-9) <= value <= frequency[-1] * (1 + 1e-9):
                raise MeasureError(f"{options.data}: {name} {value:g} Hz lies outside the sweep "
                                   f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")

        # Band edges a rounding error outside the sweep are moved onto it
        low = max(options.low, frequency[0])
        high = min(options.high, frequency[-1])
        rms = math.sqrt(band_power(frequency, density, low, high))
        notes = ["small-signal estimate from .noise at the operating point"]
        return [("noise_spot_nv", spot(frequency, density, options.spot) * 1e9), ("noise_rms_uv", rms * 1e6)], notes

    waveform.run(measure)


if __name__ == "__main__":
    main()
