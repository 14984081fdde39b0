"""Cascode over input-pair transconductance, and the balance of the two HCFC paths, from stage-1 AC voltages."""

import argparse

import numpy as np

import waveform
from waveform import MeasureError

COLUMNS = ["frequency", "b_re", "b_im", "f_re", "f_im", "e_out_re", "e_out_im", "f_out_re", "f_out_im"]


def at_frequency(path, frequency):
    """Each column interpolated to frequency on a log scale."""
    table = dict(zip(COLUMNS, waveform.read_columns(path, len(COLUMNS))))
    swept = table.pop("frequency")
    if np.any(swept <= 0):
        raise MeasureError(f"{path}: the first column is not a frequency above zero")
    if not swept[0] <= frequency <= swept[-1]:
        raise MeasureError(f"{path}: the sweep ({swept[0]:g} Hz to {swept[-1]:g} Hz) "
                           f"does not hold {frequency:g} Hz")
    return {name: float(np.interp(np.log10(frequency), np.log10(swept), values)) for name, values in table.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of frequency and the complex v(b), v(f) with the signal "
                                     "at the input, then v(e), v(f) with the signal at out")
    parser.add_argument("--at", metavar="F", type=waveform.spice_number, default=1e5,
                        help="frequency to read at (default 100k)")
    options = parser.parse_args()

    def measure():
        values = at_frequency(options.data, options.at)

        # The pair's current enters b and f with opposite signs, so the difference is gm1/gmC
        difference = values["b_re"] - values["f_re"]
        if difference == 0:
            raise MeasureError(f"{options.data}: v(b) and v(f) have equal real parts, so no pair current reached them")

        # CC1 and CC2 inject j w CC vout, which gives e and f a positive imaginary part
        injected_e, injected_f = values["e_out_im"], values["f_out_im"]
        if injected_e <= 0 or injected_f <= 0:
            raise MeasureError(f"{options.data}: Im v(e) = {injected_e:.4g} and Im v(f) = {injected_f:.4g} "
                               "with the signal at out, expected both above zero")

        note = (f"read at {options.at / 1e3:g} kHz: Re(v(b) - v(f)) {difference:.6g} per volt at the input; "
                f"Im v(e) {injected_e:.6g} and Im v(f) {injected_f:.6g} per volt at out")
        return [("gmc_ratio", 1 / abs(difference)), ("hcfc_ratio", injected_f / injected_e)], [note]

    waveform.run(measure)


if __name__ == "__main__":
    main()
