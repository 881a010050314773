"""Code stream and power of the whole converter from the sine bench."""

import numpy as np

from pinzel import measure
from pinzel.conversions import PERIOD, print_figure, read_codes, run_folder

WARMUP = 2
CONVERSIONS = 64
INPUT_FREQUENCY = 60e6
LSB = 0.025
SUPPLIES = [("v(vdd)", "i(vdd)"), ("v(vdd)", "i(vclk)"), ("v(srefp)", "i(vrefp)"),
            ("v(srefn)", "i(vrefn)"), ("v(sinp)", "i(bip)"), ("v(sinn)", "i(bin)")]


def conversions(folder, extra=()):
    """Codes, and the input each should match, delayed by the group delay of the input network."""
    response = measure.read_wrdata(folder / "input_ac.dat", ["across"])
    delay = measure.group_delay(response["frequency"], response["across"], INPUT_FREQUENCY)
    wave, sample_times, codes = read_codes(folder / "sine.dat", WARMUP, CONVERSIONS, extra)
    vin = np.interp(sample_times - delay, wave["time"], wave["v(sdiff)"])
    return wave, delay, vin, codes


def main():
    currents = sorted({current for _, current in SUPPLIES})
    levels = sorted({voltage for voltage, _ in SUPPLIES} - {"v(vdd)"})
    wave, delay, vin, codes = conversions(run_folder(), [*currents, *levels])
    ideal = measure.ideal_codes(vin, LSB)

    supplies = [(wave[voltage], wave[current]) for voltage, current in SUPPLIES]
    power = measure.average_power(wave["time"], supplies, WARMUP * PERIOD, PERIOD)

    print("codes " + " ".join(map(str, codes)))
    print("ideal " + " ".join(map(str, ideal)))
    print_figure("input_delay_ns", delay * 1e9)
    print_figure("code_errors", measure.code_errors(codes, vin, LSB))
    print_figure("power_mw", power * 1e3)


if __name__ == "__main__":
    main()
