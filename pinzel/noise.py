"""Input-referred noise of one slice: .noise in two states plus kT/C of the coupling capacitors."""

import numpy as np

from pinzel import measure
from pinzel.conversions import print_figure, run_folder, run_temperature

C1 = 150e-15
C2 = 60e-15
C3 = 60e-15
BAND = (1e6, 10e9)
GAIN_FREQUENCY = 10e6


def gain_at(response, name):
    frequency = response["frequency"]
    return float(np.abs(np.interp(GAIN_FREQUENCY, frequency, response[name])))


def main():
    folder = run_folder()
    temp_c = run_temperature()

    response = measure.read_wrdata(folder / "compare_gain.dat", ["gain_p1", "gain_p2", "gain_latch"])
    gain_p1, gain_p2, gain_latch = (gain_at(response, name) for name in ("gain_p1", "gain_p2", "gain_latch"))
    if min(gain_p1, gain_p2, gain_latch) <= 0:
        raise ValueError("a gain of the compare phase is zero")

    compare = measure.read_wrdata(folder / "compare_noise.dat", ["onoise_spectrum"])
    hold = measure.read_wrdata(folder / "hold_noise.dat", ["onoise_spectrum"])
    compare_rms = measure.integrated_noise(compare["frequency"], compare["onoise_spectrum"], *BAND) / gain_latch
    hold_rms = measure.integrated_noise(hold["frequency"], hold["onoise_spectrum"], *BAND) / gain_latch

    # both plates of each pair sample kT/C, so the differential term is sqrt(2 kT/C)
    ktc_c1 = np.sqrt(2) * measure.ktc_noise(C1, temp_c) / gain_p1
    ktc_c2 = np.sqrt(2) * measure.ktc_noise(C2, temp_c) / gain_p2
    ktc_c3 = np.sqrt(2) * measure.ktc_noise(C3, temp_c) / gain_latch
    terms = {"compare_mv": compare_rms, "hold_mv": hold_rms, "ktc_c1_mv": ktc_c1, "ktc_c2_mv": ktc_c2, "ktc_c3_mv": ktc_c3}

    print_figure("gain_latch", gain_latch)
    for name, value in terms.items():
        print_figure(name, 1e3 * value)
    print_figure("input_rms_mv", 1e3 * np.sqrt(sum(value ** 2 for value in terms.values())))


if __name__ == "__main__":
    main()
