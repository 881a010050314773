"""Code streams of the whole-converter benches, read from their waveform files."""

import os
from pathlib import Path

import numpy as np

from pinzel import measure

PERIOD = 4e-9
# the ramp moves 1/8 LSB a conversion, so its fixed instant costs under 0.01 LSB; the other benches
# take the instant from S3's release in their own run
SAMPLE_INSTANT = 1.95e-9
# decisions are read where the encoder registers them, at the following PH1 fall
READ_INSTANT = PERIOD + 1.85e-9
DECISIONS = [f"v(d{j})" for j in range(1, 16)]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run this after the bench, in its folder")
    return Path(folder)


def run_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise SystemExit("SIGNOFF_TEMP is not set: run this after the bench, with the corner's temperature")
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP is not a temperature in Celsius: {text!r}") from None


def cycle_starts(warmup, count):
    return (warmup + np.arange(count)) * PERIOD


def conversion_times(warmup, count):
    starts = cycle_starts(warmup, count)
    return starts + SAMPLE_INSTANT, starts + READ_INSTANT


def rising_edges(time, values, level, starts, name="signal"):
    """First rise through level in each period from its start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= level
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    before, after = rises - 1, rises
    edges = time[before] + (level - values[before]) * (time[after] - time[before]) / (values[after] - values[before])
    found = []
    for start in np.atleast_1d(starts):
        inside = edges[(edges >= start) & (edges < start + PERIOD)]
        if inside.size == 0:
            raise ValueError(f"{name} does not rise through {level:g} V between {start:g} s and {start + PERIOD:g} s")
        found.append(inside[0])
    return np.array(found)


def sample_instants(wave, vdd, warmup, count, net="v(xadc.s3b)"):
    """The input is sampled when S3 opens, at its gate's rise through mid-supply."""
    return rising_edges(wave["time"], wave[net], vdd / 2, cycle_starts(warmup, count), net)


def read_codes(path, warmup, count, extra=(), sample_net=None):
    wave = measure.read_wrdata(path, ["v(sdiff)", "v(vdd)", *DECISIONS, *extra,
                                      *([sample_net] if sample_net else [])])
    time = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    sample_times, read_times = conversion_times(warmup, count)
    if read_times[-1] > time[-1]:
        raise ValueError(f"{path}: the run ends at {time[-1]:g} s, before conversion {count} is read")
    if sample_net:
        sample_times = sample_instants(wave, vdd, warmup, count, sample_net)
    bits = np.column_stack([measure.sample_levels(time, wave[name], read_times, vdd) for name in DECISIONS])
    codes = measure.thermometer_to_code(bits)
    return wave, sample_times, codes


def print_figure(name, value):
    print(f"{name} = {value:.6g}")
