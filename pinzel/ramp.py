"""Static linearity of the whole converter from the ramp bench."""

import numpy as np

from pinzel import measure
from pinzel.conversions import print_figure, read_codes, run_folder

WARMUP = 2
CONVERSIONS = 128
LSB = 0.025


def conversions(folder):
    wave, sample_times, codes = read_codes(folder / "ramp.dat", WARMUP, CONVERSIONS)
    return np.interp(sample_times, wave["time"], wave["v(sdiff)"]), codes


def main():
    vin, codes = conversions(run_folder())

    levels = measure.ramp_transition_levels(vin, codes)
    dnl, inl = measure.dnl_inl(levels)
    print("codes " + " ".join(map(str, codes)))
    print("levels_mv " + " ".join(f"{1000 * level:.2f}" for level in levels))
    print_figure("dnl_lsb", np.max(np.abs(dnl)))
    print_figure("inl_lsb", np.max(np.abs(inl)))
    print_figure("missing_codes", measure.missing_codes(codes))
    print_figure("code_errors", measure.code_errors(codes, vin, LSB))


if __name__ == "__main__":
    main()
