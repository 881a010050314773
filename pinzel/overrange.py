"""Overrange recovery and the ladder's kick at LCLK, from the overrange bench."""

import numpy as np

from pinzel import measure
from pinzel.conversions import (DECISIONS, READ_INSTANT, cycle_starts, print_figure, rising_edges, run_folder,
                                sample_instants)

WARMUP = 2
CONVERSIONS = 24
LSB = 0.025
TAPS = [f"v(xadc.tap{j})" for j in range(1, 16)]
REFERENCES = ["v(refp)", "v(refn)"]
LATCH_CLOCK = "v(xadc.lclk)"
SAMPLE_NET = "v(xadc.s3b)"


def read_run(path):
    return measure.read_wrdata(path, ["v(sdiff)", "v(vdd)", *DECISIONS, *REFERENCES, LATCH_CLOCK, SAMPLE_NET, *TAPS])


def thermometers(wave, vdd, starts):
    read_times = starts + READ_INSTANT
    if read_times[-1] > wave["time"][-1]:
        raise ValueError(f"the run ends at {wave['time'][-1]:g} s, before the last conversion is read")
    return np.column_stack([measure.sample_levels(wave["time"], wave[name], read_times, vdd) for name in DECISIONS])


def ideal_thermometers(vin, step):
    """Thresholds (j - 8) steps of the ladder as the references actually stand, quiet."""
    vin = np.asarray(vin, dtype=float)
    if not step > 0:
        raise ValueError(f"the reference step must be positive, got {step:g} V")
    thresholds = (np.arange(1, 16) - 8) * step
    return (vin[:, np.newaxis] > thresholds[np.newaxis, :]).astype(int)


def code_errors(bits, ideal):
    bits = np.asarray(bits)
    ideal = np.asarray(ideal)
    if bits.shape != ideal.shape or bits.ndim != 2 or bits.shape[1] != 15:
        raise ValueError(f"thermometers of shape {bits.shape} and {ideal.shape} do not match")
    return int(np.count_nonzero(np.any(bits != ideal, axis=1)))


def tap_errors(wave, vdd, starts):
    """Each pair's difference at LCLK rise against (j - 8)/8 of the references' difference then, in LSB."""
    edges = rising_edges(wave["time"], wave[LATCH_CLOCK], vdd / 2, starts, LATCH_CLOCK)
    taps = np.array([np.interp(edges, wave["time"], wave[name]) for name in TAPS])
    span = np.interp(edges, wave["time"], wave["v(refp)"] - wave["v(refn)"])
    pairs = taps - taps[::-1]
    ideal = (np.arange(1, 16) - 8)[:, np.newaxis] / 8 * span[np.newaxis, :]
    return (pairs - ideal) / LSB


def main():
    wave = read_run(run_folder() / "overrange.dat")
    vdd = float(np.median(wave["v(vdd)"]))
    starts = cycle_starts(WARMUP, CONVERSIONS)

    # the operating point at time zero has every reference switch open
    step = float(wave["v(refp)"][0] - wave["v(refn)"][0]) / 8
    vin = np.interp(sample_instants(wave, vdd, WARMUP, CONVERSIONS, SAMPLE_NET), wave["time"], wave["v(sdiff)"])
    bits = thermometers(wave, vdd, starts)
    ideal = ideal_thermometers(vin, step)

    errors = tap_errors(wave, vdd, starts)
    worst = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)

    print("inputs_mv " + " ".join(f"{1000 * value:.2f}" for value in vin))
    print("codes " + " ".join(map(str, bits.sum(axis=1))))
    print("ideal " + " ".join(map(str, ideal.sum(axis=1))))
    print(f"worst tap pair {worst[0] + 1} in conversion {worst[1]}: {errors[worst]:+.4f} LSB")
    print_figure("reference_step_mv", step * 1e3)
    print_figure("code_errors", code_errors(bits, ideal))
    print_figure("tap_error_lsb", float(np.abs(errors[worst])))


if __name__ == "__main__":
    main()
