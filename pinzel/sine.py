"""Code stream and power of the whole converter from the sine bench."""

import numpy as np

from pinzel import measure
from pinzel.conversions import PERIOD, cycle_starts, print_figure, read_codes, run_folder, sample_instants

WARMUP = 2
CONVERSIONS = 64
INPUT_FREQUENCY = 60e6
LSB = 0.025
SAMPLE_NET = "v(xadc.s3b)"
SUPPLIES = [("v(vdd)", "i(vdd)"), ("v(vdd)", "i(vclk)"), ("v(srefp)", "i(vrefp)"),
            ("v(srefn)", "i(vrefn)"), ("v(sinp)", "i(bip)"), ("v(sinn)", "i(bin)")]


def group_delay(path):
    """Group delay at the input frequency of an AC response written by the deck."""
    response = measure.read_wrdata(path, ["across"])
    if not np.iscomplexobj(response["across"]):
        raise ValueError(f"{path}: 'across' has one column, so it holds no phase")
    return measure.group_delay(response["frequency"], response["across"], INPUT_FREQUENCY)


def conversions(folder, extra=()):
    """Codes, and the input each should match: the source at S3's release, less the tracking path's delay."""
    path_delay = group_delay(folder / "path_ac.dat")
    wave, sample_times, codes = read_codes(folder / "sine.dat", WARMUP, CONVERSIONS, extra, SAMPLE_NET)
    vin = np.interp(sample_times - path_delay, wave["time"], wave["v(sdiff)"])
    return wave, path_delay, vin, codes


def main():
    currents = sorted({current for _, current in SUPPLIES})
    levels = sorted({voltage for voltage, _ in SUPPLIES} - {"v(vdd)"})
    folder = run_folder()
    input_delay = group_delay(folder / "input_ac.dat")
    wave, path_delay, vin, codes = conversions(folder, [*currents, *levels])
    ideal = measure.ideal_codes(vin, LSB)

    supplies = [(wave[voltage], wave[current]) for voltage, current in SUPPLIES]
    power = measure.average_power(wave["time"], supplies, WARMUP * PERIOD, PERIOD)

    print("codes " + " ".join(map(str, codes)))
    print("ideal " + " ".join(map(str, ideal)))
    vdd = float(np.median(wave["v(vdd)"]))
    instants = sample_instants(wave, vdd, WARMUP, CONVERSIONS, SAMPLE_NET) - cycle_starts(WARMUP, CONVERSIONS)
    print_figure("input_delay_ns", input_delay * 1e9)
    print_figure("path_delay_ns", path_delay * 1e9)
    print_figure("sample_instant_ns", float(np.mean(instants)) * 1e9)
    print_figure("sample_spread_ps", float(np.ptp(instants)) * 1e12)
    print_figure("code_errors", measure.code_errors(codes, vin, LSB))
    print_figure("power_mw", power * 1e3)


if __name__ == "__main__":
    main()
