"""Code streams of the whole-converter benches, read from their waveform files."""

import os
from pathlib import Path

import numpy as np

from pinzel import measure

PERIOD = 4e-9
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


def conversion_times(warmup, count):
    starts = (warmup + np.arange(count)) * PERIOD
    return starts + SAMPLE_INSTANT, starts + READ_INSTANT


def read_codes(path, warmup, count, extra=()):
    wave = measure.read_wrdata(path, ["v(sdiff)", "v(vdd)", *DECISIONS, *extra])
    time = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    sample_times, read_times = conversion_times(warmup, count)
    if read_times[-1] > time[-1]:
        raise ValueError(f"{path}: the run ends at {time[-1]:g} s, before conversion {count} is read")
    bits = np.column_stack([measure.sample_levels(time, wave[name], read_times, vdd) for name in DECISIONS])
    codes = measure.thermometer_to_code(bits)
    return wave, sample_times, codes


def print_figure(name, value):
    print(f"{name} = {value:.6g}")
