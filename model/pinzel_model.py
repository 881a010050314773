"""Behavioural model of the Pinzel converter, with parameters from block simulations at one corner."""

import argparse
import json
import math
import sys

import numpy as np

COMPARATORS = 15
MID_CODE = 7.5
FULL_SCALE_STEPS = 8
SAMPLE_RATE = 250e6
SAMPLES = 4096
# prime, so every sample falls on its own phase of the sine
CYCLES = 983
# the test sine peaks at the end codes' output values, -0.56 dBFS. An exact 4-bit quantiser gives 25.77 dB
# there but 25.59 dB at full scale, because its error is far from uniform at so few levels. Here its SNDR
# rises with amplitude as in any converter, so an input network that attenuates counts as a loss.
AMPLITUDE_STEPS = 7.5
# seed 5 draws offsets that cost 0.52 dB at 2.5 mV sigma, against a mean of 0.47 dB over seeds 0 to 39,
# so the figure rests on neither a lucky nor an unlucky draw
SEED = 5
TERMS = ("ladder", "kick", "injection", "offset", "memory", "noise", "sampling", "metastability")

ARRAYS = {"thresholds": COMPARATORS, "kick": COMPARATORS, "memory_inputs": None, "memory_shifts": None}
NUMBERS = ("lsb", "injection", "offset_sigma", "noise_rms", "input_gain", "input_delay", "tau_latch",
           "gain_lclk", "time_to_register", "latch_decided")
POSITIVE = ("lsb", "input_gain", "tau_latch", "gain_lclk", "latch_decided")
NOT_NEGATIVE = ("offset_sigma", "noise_rms", "time_to_register")


def checked(params):
    """A copy of params with arrays and floats, or ValueError for a missing, short or non-finite entry."""
    missing = [key for key in (*ARRAYS, *NUMBERS) if key not in params]
    if missing:
        raise ValueError(f"missing parameters: {', '.join(missing)}")
    clean = {}

    for key, length in ARRAYS.items():
        try:
            array = np.asarray(params[key], dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{key} is not numeric") from None
        if array.ndim != 1 or array.size == 0:
            raise ValueError(f"{key} must be a list of numbers")
        if length is not None and array.size != length:
            raise ValueError(f"{key} has {array.size} values, needs {length}")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{key} contains NaN or infinite values")
        clean[key] = array

    for key in NUMBERS:
        value = params[key]
        if isinstance(value, (bool, str)):
            raise ValueError(f"{key} is not a number: {value!r}")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{key} is not a number: {value!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{key} must be finite, got {value}")
        clean[key] = value

    for key in POSITIVE:
        if clean[key] <= 0:
            raise ValueError(f"{key} must be above zero, got {clean[key]}")
    for key in NOT_NEGATIVE:
        if clean[key] < 0:
            raise ValueError(f"{key} must not be negative, got {clean[key]}")
    if clean["memory_inputs"].size != clean["memory_shifts"].size:
        raise ValueError("memory_inputs and memory_shifts differ in length")
    if np.any(np.diff(clean["memory_inputs"]) <= 0):
        raise ValueError("memory_inputs must be strictly increasing")
    if clean["thresholds"][-1] <= clean["thresholds"][0]:
        raise ValueError("thresholds must rise from comparator 1 to comparator 15")
    return clean


# scale

def step(params):
    """Mean threshold step of the static ladder, (thresholds[15] - thresholds[1]) / 14."""
    levels = params["thresholds"]
    return (levels[-1] - levels[0]) / (COMPARATORS - 1)


def full_scale(params):
    """The converter's own full-scale amplitude, 8 steps, so the ladder's gain error never clips."""
    return FULL_SCALE_STEPS * step(params)


def gain_error_pct(params):
    """Full scale against nominal, 100 (step / lsb - 1); the reference feeds make it about -5.9%."""
    return 100 * (step(params) / params["lsb"] - 1)


def amplitude(params):
    """Amplitude of the test sine at the source, 7.5 steps."""
    return AMPLITUDE_STEPS * step(params)


def output_values(params, codes):
    """Output of code k, (k - 7.5) step."""
    return (np.asarray(codes, dtype=float) - MID_CODE) * step(params)


# threshold terms

def ideal_thresholds(params):
    """Comparator j at (j - 8) step, the ladder without segment or feed errors."""
    return (np.arange(1, COMPARATORS + 1) - (MID_CODE + 0.5)) * step(params)


def ladder(params):
    """V(TAP j) - V(TAP 16-j), static, with segment values and the feeds' drop."""
    return params["thresholds"]


def kick(params):
    """Error of tap pair j left at LCLK by the SREF kick."""
    return params["kick"]


def injection(params):
    """Input-referred shift of a slice without mismatch, the same for all fifteen."""
    return params["injection"]


def residual_offsets(params, normal):
    """Residual offset of comparator j, normal(0, offset_sigma), drawn once."""
    return params["offset_sigma"] * normal


def thresholds(params, normal_offsets, terms=TERMS):
    """Threshold of each slice: ladder + kick + injection + residual offset, each term when listed."""
    total = ladder(params) if "ladder" in terms else ideal_thresholds(params)
    if "kick" in terms:
        total = total + kick(params)
    if "injection" in terms:
        total = total + injection(params)
    if "offset" in terms:
        total = total + residual_offsets(params, normal_offsets)
    return total


def transition_levels(params):
    """Levels that the static search on the transistor converter finds: thresholds + kick + injection.

    No residual offset is added, because the converter bench draws no mismatch. Memory is left out
    too, since the search's previous input sits within a step of the level it looks for.
    """
    params = checked(params)
    return ladder(params) + kick(params) + injection(params)


def transition_error_lsb(model_levels, measured_levels, lsb):
    """Worst |model - measured| over the fifteen levels, in LSB."""
    gaps = []
    for name, levels in (("model_levels", model_levels), ("measured_levels", measured_levels)):
        try:
            levels = np.asarray(levels, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not numeric") from None
        if levels.shape != (COMPARATORS,) or not np.all(np.isfinite(levels)):
            raise ValueError(f"{name} must be {COMPARATORS} finite levels")
        gaps.append(levels)
    try:
        lsb = float(lsb)
    except (TypeError, ValueError):
        raise ValueError(f"lsb is not a number: {lsb!r}") from None
    if not math.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"lsb must be finite and above zero, got {lsb}")
    return float(np.max(np.abs(gaps[0] - gaps[1])) / lsb)


# input terms

def sampled_input(params, x):
    """Input on C1 when S3 opens, input_gain x(t_n)."""
    return params["input_gain"] * x


def residue(params, previous_relative):
    """Input-referred residue of the previous input (relative to the threshold) at LCLK.

    Interpolated from the bench's points and held at the end values outside them.
    """
    return np.interp(previous_relative, params["memory_inputs"], params["memory_shifts"])


def input_noise(params, normal):
    """Noise at each comparator input in each conversion, normal(0, noise_rms)."""
    return params["noise_rms"] * normal


# latch and encoder

def undecided_window(params):
    """Largest |v| still undecided at the register edge: gain_lclk |v| exp(T / tau_latch) < latch_decided."""
    return params["latch_decided"] / params["gain_lclk"] * math.exp(-params["time_to_register"] / params["tau_latch"])


def undecided(params, seen):
    """Comparators whose latch has not reached latch_decided by time_to_register."""
    return np.abs(seen) < undecided_window(params)


def encode(decisions):
    """Code as the count of high decisions, which maps a single bubble to its neighbours' code."""
    return np.count_nonzero(decisions, axis=-1)


# conversion

def convert(params, x, previous=None, seed=SEED, terms=TERMS):
    """Codes for source samples x; previous defaults to the sample before each, wrapping round the record."""
    params = checked(params)
    unknown = set(terms) - set(TERMS)
    if unknown:
        raise ValueError(f"unknown terms: {', '.join(sorted(unknown))}")
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError("x must be a non-empty list of finite numbers")
    previous = np.roll(x, 1) if previous is None else np.asarray(previous, dtype=float)
    if previous.shape != x.shape or not np.all(np.isfinite(previous)):
        raise ValueError("previous must match x and be finite")

    # every draw is made whichever terms are on, so each term sees the same numbers
    rng = np.random.default_rng(seed)
    normal_offsets = rng.standard_normal(COMPARATORS)
    normal_noise = rng.standard_normal((x.size, COMPARATORS))
    coins = rng.random((x.size, COMPARATORS)) < 0.5

    if "sampling" in terms:
        x, previous = sampled_input(params, x), sampled_input(params, previous)
    threshold = thresholds(params, normal_offsets, terms)
    seen = x[:, None] - threshold
    if "memory" in terms:
        seen = seen + residue(params, previous[:, None] - threshold)
    if "noise" in terms:
        seen = seen + input_noise(params, normal_noise)

    decisions = seen > 0
    if "metastability" in terms:
        decisions = np.where(undecided(params, seen), coins, decisions)
    return encode(decisions)


# test signal and figures

def input_frequency(cycles=CYCLES, samples=SAMPLES):
    return cycles / samples * SAMPLE_RATE


def sine(params, cycles=CYCLES, samples=SAMPLES):
    """Coherent source sine of 7.5 steps, the converter's own scale, taken at t_n - input_delay.

    The delay shifts every sample alike, so it is carried but leaves the SNDR unchanged.
    """
    params = checked(params)
    time = np.arange(samples) / SAMPLE_RATE - params["input_delay"]
    return amplitude(params) * np.sin(2 * np.pi * input_frequency(cycles, samples) * time)


def _bin_powers(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4 or not np.all(np.isfinite(values)):
        raise ValueError("values must be a list of at least 4 finite numbers")
    power = np.abs(np.fft.rfft(values)) ** 2

    # bins below Nyquist stand for both signs of frequency
    weight = np.full(power.size, 2.0)
    weight[0] = 1.0
    if values.size % 2 == 0:
        weight[-1] = 1.0
    return power * weight


def sndr_db(values, cycles=CYCLES):
    """Signal bin over every other bin but DC; codes and output values give the same figure."""
    power = _bin_powers(values)
    if not 0 < cycles < power.size:
        raise ValueError(f"signal bin {cycles} is outside the spectrum of {power.size} bins")
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no power in the signal bin")
    return 10 * math.log10(signal / rest) if rest > 0 else math.inf


def spectrum(params, codes):
    """Frequency (Hz) and power (dBFS) of each bin of the output, 0 dBFS being a full-scale sine."""
    params = checked(params)
    values = output_values(params, codes)
    power = _bin_powers(values) / values.size ** 2
    full_scale_power = full_scale(params) ** 2 / 2
    frequency = np.fft.rfftfreq(values.size, 1 / SAMPLE_RATE)
    return frequency, 10 * np.log10(np.maximum(power / full_scale_power, 1e-30))


def metastable_probability(params, seed=SEED):
    """Chance per conversion that some comparator is undecided, for the test sine.

    The sine's phase is uniform, so its sampled value has the arcsine distribution, and comparator j
    is undecided while the input is within the window of its threshold. Noise and memory move a
    window by a few mV, where that density hardly changes, and are left out.
    """
    params = checked(params)
    normal_offsets = np.random.default_rng(seed).standard_normal(COMPARATORS)
    centre = thresholds(params, normal_offsets, ("ladder", "kick", "injection", "offset"))
    peak = sampled_input(params, amplitude(params))
    window = undecided_window(params)

    def below(level):
        return np.arcsin(np.clip(level / peak, -1, 1)) / np.pi + 0.5

    # windows that overlap are merged so no input is counted twice
    probability = 0.0
    merged = []
    for low, high in sorted(zip(centre - window, centre + window)):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        probability += below(high) - below(low)
    return float(probability)


def figures(params, seed=SEED):
    """Every figure of the model at one corner, name to value."""
    params = checked(params)
    x = sine(params)

    def sndr(terms):
        return sndr_db(convert(params, x, seed=seed, terms=terms))

    ideal = sndr(())
    result = {"sndr_db": sndr(TERMS), "ideal_sndr_db": ideal}
    for term in TERMS:
        result[f"loss_{term}_db"] = ideal - sndr((term,))
    result["gain_error_pct"] = gain_error_pct(params)
    result["metastable_probability"] = metastable_probability(params, seed)
    result["input_frequency_mhz"] = input_frequency() / 1e6
    return result


def print_figures(params, seed=SEED, stream=None):
    for name, value in figures(params, seed).items():
        print(f"{name} = {value:.6g}", file=stream or sys.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pinzel_model")
    parser.add_argument("params", help="JSON file of the model parameters at one corner")
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.params) as file:
            params = json.load(file)
        if not isinstance(params, dict):
            raise ValueError("the parameter file must hold one JSON object")
        print_figures(params, arguments.seed)
    except (OSError, ValueError) as error:
        sys.exit(f"pinzel_model: {error}")


if __name__ == "__main__":
    main()
