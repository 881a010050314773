"""Plots for the datasheet, from the run folders of one sign-off run of signoff/pinzel.toml.

Usage: python3 -m pinzel.datasheet_plots SPEC_FOLDER OUTPUT_FOLDER

SPEC_FOLDER is the run's spec folder (build/signoff/pinzel/spec), which holds one folder per bench.
"""

import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import pinzel_model as model  # noqa: E402
from pinzel import measure, ramp  # noqa: E402

SIZE = (8, 3.2)
DPI = 80
RAMP_CORNER = "typical"
OFFSET_CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
OFFSET_FIGURES = ("residual_mv", "noaz_mv")
MODEL_CORNER = "slow_cold"
RAMP_PNG = "pinzel_ramp_typical.png"
OFFSET_PNG = "pinzel_offset.png"
MODEL_PNG = "pinzel_model_spectrum.png"


def fail(message):
    raise SystemExit(f"datasheet_plots: {message}")


def folder(path):
    if not path.is_dir():
        fail(f"no folder {path}")
    return path


def file(path):
    if not path.is_file():
        fail(f"no file {path}")
    return path


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"{path} was not written")
    print(f"wrote {path}")


# ramp

def read_ramp(spec):
    source = folder(spec / "ramp" / RAMP_CORNER)
    vin, codes = ramp.conversions(source)
    dnl, inl = measure.dnl_inl(measure.ramp_transition_levels(vin, codes))
    print(f"read {source}")
    print(f"ramp {RAMP_CORNER}: max |DNL| {np.max(np.abs(dnl)):.3f} LSB, max |INL| {np.max(np.abs(inl)):.3f} LSB")
    return vin, codes, dnl, inl


def plot_ramp(vin, codes, dnl, inl, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    left.step(1e3 * vin, measure.ideal_codes(vin), where="post", color="0.7", label="ideal quantiser")
    left.plot(1e3 * vin, codes, ".", markersize=3, label="pz_adc")
    left.set(xlabel="differential input (mV)", ylabel="code", title=f"ramp at {RAMP_CORNER}")
    left.set_yticks(range(0, 16, 3))
    left.legend(loc="upper left", fontsize=7)

    # dnl[k - 1] is the width of code k, inl[k - 1] the error of the transition into code k
    right.axhline(0, color="0.7", linewidth=0.8)
    right.plot(np.arange(1, dnl.size + 1), dnl, "o-", markersize=3, label="DNL")
    right.plot(np.arange(1, inl.size + 1), inl, "s--", markersize=3, label="INL")
    right.set(xlabel="code", ylabel="LSB",
              title=f"max |DNL| {np.max(np.abs(dnl)):.2f} LSB, max |INL| {np.max(np.abs(inl)):.2f} LSB")
    right.set_xticks(range(1, 16, 2))
    right.legend(loc="upper right", fontsize=7)

    for axes in (left, right):
        axes.grid(alpha=0.3)
    save(figure, path)


# offset samples

def run_figures(log):
    text = file(log).read_text(errors="replace")
    found = {}
    for name in OFFSET_FIGURES:
        printed = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if not printed:
            fail(f"{log} prints no {name}, so that sample failed")
        if len(printed) > 1:
            fail(f"{log} prints {name} {len(printed)} times, where one sample prints it once")
        try:
            value = float(printed[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            fail(f"{log}: {name} = {printed[0]} is not a finite number")
        found[name] = value
    return found


def read_offsets(spec):
    bench = folder(spec / "offset")
    samples = {}
    for corner in OFFSET_CORNERS:
        numbered = {}
        for path in bench.iterdir():
            match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
            if match and path.is_dir():
                numbered[int(match[1])] = path
        numbers = sorted(numbered)
        if len(numbers) < 2:
            fail(f"{bench} holds {len(numbers)} samples at {corner}, and a sigma needs 2 or more")
        if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
            fail(f"{bench}: the samples at {corner} are numbered {numbers[0]} to {numbers[-1]} with gaps")

        runs = [run_figures(numbered[number] / "run.log") for number in numbers]
        samples[corner] = {name: np.array([run[name] for run in runs]) for name in OFFSET_FIGURES}
        print(f"read {bench}/{corner}_sample_N, N = {numbers[0]} to {numbers[-1]}")

        # sample sigma, as in the sign-off table
        summary = ", ".join(f"{name} sigma {np.std(values, ddof=1):.4g} mean {np.mean(values):.4g}"
                            for name, values in samples[corner].items())
        print(f"offset {corner}: {len(numbers)} samples, {summary}")
    return samples


def plot_offsets(samples, path):
    figure, panels = plt.subplots(1, len(samples), figsize=SIZE, dpi=DPI, sharey=True)
    styles = {"residual_mv": ("residual", {"marker": "o"}),
              "noaz_mv": ("no autozero", {"marker": "o", "markerfacecolor": "none"})}
    for axes, (corner, figures) in zip(panels, samples.items()):
        for column, (name, values) in enumerate(figures.items()):
            style = styles[name][1]
            spread = column + np.linspace(-0.25, 0.25, values.size)
            axes.plot(spread, np.sort(values), linestyle="none", markersize=3, **style,
                      label=f"\u03c3 {np.std(values, ddof=1):.2f}, mean {np.mean(values):.2f}")
        axes.set_xticks(range(len(figures)), [styles[name][0] for name in figures], fontsize=7)
        axes.set(xlim=(-0.6, len(figures) - 0.4), title=corner)
        axes.grid(alpha=0.3)

    # headroom above the samples for the legends
    low, high = panels[0].get_ylim()
    panels[0].set_ylim(low, high + 0.4 * (high - low))
    for axes in panels:
        axes.legend(loc="upper left", fontsize=6)
    panels[0].set_ylabel("input-referred offset (mV)")
    save(figure, path)


# model spectrum

def read_model(spec):
    source = file(folder(spec / "model" / MODEL_CORNER) / "params.json")
    try:
        params = json.loads(source.read_text())
    except json.JSONDecodeError as error:
        fail(f"{source}: {error}")
    if not isinstance(params, dict):
        fail(f"{source} must hold one JSON object of model parameters")
    codes = model.convert(params, model.sine(params))
    frequency, power = model.spectrum(params, codes)
    sndr = model.sndr_db(codes)
    print(f"read {source}")
    print(f"model {MODEL_CORNER}: SNDR {sndr:.2f} dB at {model.input_frequency() / 1e6:.2f} MHz")
    return frequency, power, sndr


def plot_model(frequency, power, sndr, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(frequency / 1e6, power, linewidth=0.7)
    axes.set(xlabel="frequency (MHz)", ylabel="power (dBFS)", xlim=(0, frequency[-1] / 1e6),
             title=f"model at {MODEL_CORNER}, {model.input_frequency() / 1e6:.0f} MHz input, "
                   f"{frequency.size * 2 - 2} samples: SNDR {sndr:.2f} dB")
    axes.grid(alpha=0.3)
    save(figure, path)


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__.strip())
    spec, output = (Path(argument) for argument in argv)
    folder(spec)

    # old plots are removed and every input read before any plot is drawn, so a failed run leaves none
    output.mkdir(parents=True, exist_ok=True)
    for name in (RAMP_PNG, OFFSET_PNG, MODEL_PNG):
        (output / name).unlink(missing_ok=True)

    try:
        ramp_data = read_ramp(spec)
        offsets = read_offsets(spec)
        model_data = read_model(spec)
    except (OSError, ValueError) as error:
        fail(str(error))

    plot_ramp(*ramp_data, output / RAMP_PNG)
    plot_offsets(offsets, output / OFFSET_PNG)
    plot_model(*model_data, output / MODEL_PNG)


if __name__ == "__main__":
    main(sys.argv[1:])
