"""Input-referred noise of one slice: .noise in the compare phase, across C3 at the release of S3 and of
the latch alone, plus the kT/C of the coupling capacitors. ngspice cannot simulate the noise of the
clocked circuit, so the figure is an estimate."""

import numpy as np

from pinzel import measure
from pinzel.conversions import print_figure, run_folder, run_temperature

BAND = (1e6, 10e9)
GAIN_FREQUENCY = 10e6


def value_at(response, name):
    frequency = response["frequency"]
    return float(np.abs(np.interp(GAIN_FREQUENCY, frequency, response[name])))


def input_noise(folder, temp_c):
    """Gains of the compare phase and each input-referred term in volts, from a noise run's folder."""
    names = ["gain_p1", "gain_p2", "gain_latch", "cap_c1", "cap_c2", "cap_c3"]
    response = measure.read_wrdata(folder / "compare_gain.dat", names)
    gain_p1, gain_p2, gain_latch, c1, c2, c3 = (value_at(response, name) for name in names)
    if min(gain_p1, gain_p2, gain_latch) <= 0:
        raise ValueError("a gain of the compare phase is zero")

    def band_rms(name, column):
        spectrum = measure.read_wrdata(folder / name, [column])
        return measure.integrated_noise(spectrum["frequency"], spectrum[column], *BAND)

    # both plates of each pair sample kT/C, so the differential term is sqrt(2 kT/C)
    terms = {
        "compare_mv": band_rms("compare_noise.dat", "onoise_spectrum") / gain_latch,
        "hold_mv": band_rms("hold_noise.dat", "onoise_spectrum") / gain_latch,
        "latch_mv": band_rms("latch_noise.dat", "inoise_spectrum") / gain_latch,
        "ktc_c1_mv": np.sqrt(2) * measure.ktc_noise(c1, temp_c) / gain_p1,
        "ktc_c2_mv": np.sqrt(2) * measure.ktc_noise(c2, temp_c) / gain_p2,
        "ktc_c3_mv": np.sqrt(2) * measure.ktc_noise(c3, temp_c) / gain_latch,
    }
    gains = {"gain_p1": gain_p1, "gain_p2": gain_p2, "gain_latch": gain_latch}
    return gains, terms


def main():
    gains, terms = input_noise(run_folder(), run_temperature())
    for name, value in gains.items():
        print_figure(name, value)
    for name, value in terms.items():
        print_figure(name, 1e3 * value)
    print_figure("input_rms_mv", 1e3 * np.sqrt(sum(value ** 2 for value in terms.values())))


if __name__ == "__main__":
    main()
