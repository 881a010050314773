import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import pinzel_model as model

ROOT = Path(__file__).resolve().parent.parent
LSB = 0.025
LEVELS = (np.arange(1, 16) - 8) * LSB


def ideal(**changes):
    params = {
        "lsb": LSB,
        "thresholds": list(LEVELS),
        "kick": [0.0] * 15,
        "injection": 0.0,
        "offset_sigma": 0.0,
        "memory_inputs": [-0.3, 0.0, 0.3],
        "memory_shifts": [0.0, 0.0, 0.0],
        "noise_rms": 0.0,
        "input_gain": 1.0,
        "input_delay": 0.0,
        "tau_latch": 25e-12,
        "gain_lclk": 5.0,
        "time_to_register": 2e-9,
        "latch_decided": 0.6,
    }
    params.update(changes)
    return params


def sndr(params, seed=model.SEED):
    return model.sndr_db(model.convert(params, model.sine(params), seed=seed))


# conversion

def test_ideal_quantiser_gives_textbook_sndr():
    assert sndr(ideal()) == pytest.approx(25.8, abs=0.1)
    assert model.figures(ideal())["ideal_sndr_db"] == pytest.approx(25.8, abs=0.1)


def test_ideal_quantiser_codes_match_rounding():
    x = np.linspace(-0.24, 0.24, 97) + 0.0013
    expected = np.clip(np.floor(x / LSB + 8), 0, 15)
    np.testing.assert_array_equal(model.convert(ideal(), x), expected)


def test_larger_offset_sigma_lowers_sndr_more():
    clean = sndr(ideal())
    single = sndr(ideal(offset_sigma=0.0025))
    double = sndr(ideal(offset_sigma=0.005))
    assert double < single < clean - 0.3
    assert clean - double > 2 * (clean - single)


def test_offsets_are_the_seeded_draw_times_sigma():
    sigma = 0.003
    expected = LEVELS + sigma * np.random.default_rng(model.SEED).standard_normal(15)
    x = np.arange(-0.2, 0.2, 1e-5)
    codes = model.convert(ideal(offset_sigma=sigma), x, previous=x, terms=("offset",))
    found = [x[np.argmax(codes >= j)] for j in range(1, 16)]
    np.testing.assert_allclose(np.sort(found), np.sort(expected), rtol=0, atol=1.1e-5)


@pytest.mark.parametrize("key, shift", [("injection", 0.004), ("injection", -0.004)])
def test_injection_moves_every_level_by_its_own_sign(key, shift):
    levels = model.transition_levels(ideal(**{key: shift}))
    np.testing.assert_allclose(levels - LEVELS, shift, rtol=0, atol=1e-15)


@pytest.mark.parametrize("shift", [0.004, -0.004])
def test_injection_moves_conversions_the_same_way(shift):
    # half the shift past each level: below it with +shift, above it with -shift
    x = LEVELS + shift / 2
    codes = model.convert(ideal(injection=shift), x, previous=x)
    expected = np.arange(15) if shift > 0 else np.arange(1, 16)
    np.testing.assert_array_equal(codes, expected)


def test_kick_adds_tap_by_tap():
    kick = np.linspace(-0.003, 0.004, 15)
    levels = model.transition_levels(ideal(kick=list(kick), injection=0.001))
    np.testing.assert_allclose(levels, LEVELS + kick + 0.001, rtol=0, atol=1e-15)


def test_transition_levels_leave_offset_out():
    levels = model.transition_levels(ideal(offset_sigma=0.01))
    np.testing.assert_allclose(levels, LEVELS, rtol=0, atol=1e-15)


@pytest.mark.parametrize("inputs, shifts", [
    ([-0.3, 0.0, 0.3], [-0.006, 0.0, 0.006]),
    ([-0.3, -0.01, 0.0, 0.01, 0.3], [-0.002, -0.002, 0.0, 0.002, 0.002]),
])
def test_memory_that_follows_previous_input_lowers_sndr(inputs, shifts):
    following = ideal(memory_inputs=inputs, memory_shifts=shifts)
    assert sndr(following) < sndr(ideal()) - 0.2


def test_memory_residue_is_added_to_what_the_comparator_sees():
    # after a previous input 0.3 V above, a residue of +6 mV lifts an input 3 mV under the level
    params = ideal(memory_shifts=[-0.006, 0.0, 0.006])
    x = np.array([-0.003, -0.003])
    previous = np.array([0.3, -0.3])
    np.testing.assert_array_equal(model.convert(params, x, previous=previous), [8, 7])


def test_input_gain_scales_the_sample():
    assert model.convert(ideal(input_gain=1.0), [0.02])[0] == 8
    assert model.convert(ideal(input_gain=1.3), [0.02])[0] == 9
    assert model.convert(ideal(input_gain=0.5), [0.06])[0] == 9


def test_input_gain_scales_the_previous_input_too():
    # the previous 0.2 V reaches C1 as 0.1 V, which leaves 10 mV rather than the held 15 mV
    params = ideal(input_gain=0.5, memory_inputs=[-0.15, 0.15], memory_shifts=[-0.015, 0.015])
    assert model.convert(params, [-0.024], previous=[0.2])[0] == 7


def test_noise_spreads_decisions_by_its_rms():
    # 1 mV above a level with 2 mV rms decides high with probability 0.691
    codes = model.convert(ideal(noise_rms=0.002), np.full(20000, 0.001), terms=("noise",))
    assert np.mean(codes == 8) == pytest.approx(0.691, abs=0.015)
    assert set(codes) == {7, 8}


def test_noise_lowers_sndr_and_seed_repeats():
    noisy = ideal(noise_rms=0.003)
    assert sndr(noisy) < sndr(ideal()) - 0.2
    assert sndr(noisy, seed=5) == sndr(noisy, seed=5)


def test_input_delay_leaves_sndr_unchanged():
    assert sndr(ideal(input_delay=0.137e-9)) == pytest.approx(sndr(ideal()), abs=0.05)


def test_undecided_comparator_gives_random_bits():
    # a window of 10 mV: inputs 9 mV from a level come out either side, about half each, and 11 mV decide
    slow = ideal(tau_latch=1e-9, time_to_register=0.0, gain_lclk=1.0, latch_decided=0.01)
    codes = model.convert(slow, np.full(2000, 0.009))
    assert set(codes) == {7, 8}
    assert 0.4 < np.mean(codes == 8) < 0.6
    assert set(model.convert(slow, np.full(2000, 0.011))) == {8}
    assert set(model.convert(ideal(), np.full(2000, 0.009))) == {8}


def test_metastable_probability_matches_arcsine_density():
    window = 0.0002
    params = ideal(tau_latch=1e-9, time_to_register=0.0, gain_lclk=1.0, latch_decided=window)
    amplitude = 7.5 * LSB
    density = 1 / (np.pi * np.sqrt(amplitude ** 2 - LEVELS ** 2))
    expected = np.sum(2 * window * density)
    assert model.metastable_probability(params) == pytest.approx(expected, rel=1e-3)


def test_metastable_probability_counts_overlapping_windows_once():
    params = ideal(tau_latch=1e-9, time_to_register=0.0, gain_lclk=1.0, latch_decided=1.0)
    assert model.metastable_probability(params) == pytest.approx(1.0)


def test_encoder_maps_single_bubble_to_neighbours_code():
    decisions = np.array([[1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]], dtype=bool)
    assert model.encode(decisions)[0] == 4


# sndr and spectrum

def test_sndr_of_known_tones():
    n = np.arange(4096)
    signal = np.sin(2 * np.pi * 983 * n / 4096)
    spur = 0.1 * np.sin(2 * np.pi * 101 * n / 4096)
    assert model.sndr_db(signal + spur + 3.0) == pytest.approx(20.0, abs=1e-9)

    # a Nyquist tone of amplitude a has power a^2, not a^2 / 2
    nyquist = 0.1 * (-1.0) ** n
    assert model.sndr_db(signal + nyquist) == pytest.approx(10 * math.log10(0.5 / 0.01), abs=1e-9)


def test_sndr_same_for_codes_and_values():
    params = ideal(thresholds=list(LEVELS * 0.94))
    codes = model.convert(params, model.sine(params))
    values = model.output_values(model.checked(params), codes)
    assert model.sndr_db(codes) == pytest.approx(model.sndr_db(values), abs=1e-9)


def test_spectrum_puts_a_full_scale_sine_at_zero_dbfs():
    params = ideal()
    n = np.arange(4096)
    codes = 7.5 + 8 * np.sin(2 * np.pi * 983 * n / 4096)
    frequency, level = model.spectrum(params, codes)
    assert frequency[983] == pytest.approx(model.input_frequency())
    assert level[983] == pytest.approx(0.0, abs=1e-9)
    assert np.max(np.delete(level, 983)) < -200


def test_input_frequency_is_coherent_and_near_60_mhz():
    assert model.input_frequency() == pytest.approx(983 / 4096 * 250e6)
    assert abs(model.input_frequency() - 60e6) < 10e3


def test_gain_error_of_reference_feeds():
    params = model.checked(ideal(thresholds=list(LEVELS * 800 / 850)))
    assert model.gain_error_pct(params) == pytest.approx(-100 * 50 / 850)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 2.0, 3.0, 4.0], [[1.0] * 8]])
def test_sndr_rejects_garbled_records(values):
    with pytest.raises(ValueError):
        model.sndr_db(values, cycles=1)


# transition error

def test_transition_error_reads_a_uniform_gap():
    levels = model.transition_levels(ideal(kick=list(np.linspace(-0.002, 0.003, 15)), injection=0.0007))
    assert model.transition_error_lsb(levels, levels + 0.15 * LSB, LSB) == pytest.approx(0.15)
    assert model.transition_error_lsb(levels, levels - 0.15 * LSB, LSB) == pytest.approx(0.15)


@pytest.mark.parametrize("gaps", [(0.12, -0.18), (-0.18, 0.12), (0.18, -0.12), (-0.12, 0.18)])
def test_transition_error_picks_worst_in_either_order(gaps):
    measured = LEVELS.copy()
    measured[2] += gaps[0] * LSB
    measured[11] += gaps[1] * LSB
    assert model.transition_error_lsb(LEVELS, measured, LSB) == pytest.approx(0.18)
    assert model.transition_error_lsb(measured, LEVELS, LSB) == pytest.approx(0.18)


@pytest.mark.parametrize("model_levels, measured, lsb", [
    (LEVELS, LEVELS[:14], LSB),
    (LEVELS[:14], LEVELS, LSB),
    (LEVELS, np.where(np.arange(15) == 3, np.nan, LEVELS), LSB),
    (LEVELS, LEVELS, 0.0),
    (LEVELS, LEVELS, float("nan")),
    (None, LEVELS, LSB),
])
def test_transition_error_rejects_garbled_levels(model_levels, measured, lsb):
    with pytest.raises(ValueError):
        model.transition_error_lsb(model_levels, measured, lsb)


# parameters

def without(key):
    params = ideal()
    del params[key]
    return params


@pytest.mark.parametrize("params, message", [
    (without("kick"), "missing parameters: kick"),
    (without("latch_decided"), "missing parameters: latch_decided"),
    (ideal(thresholds=list(LEVELS[:14])), "thresholds has 14 values"),
    (ideal(kick=[0.0] * 16), "kick has 16 values"),
    (ideal(memory_shifts=[0.0, 0.0]), "differ in length"),
    (ideal(injection=float("nan")), "injection must be finite"),
    (ideal(kick=[float("nan")] + [0.0] * 14), "kick contains NaN"),
    (ideal(noise_rms=float("inf")), "noise_rms must be finite"),
    (ideal(input_gain="1.0"), "input_gain is not a number"),
    (ideal(tau_latch=0.0), "tau_latch must be above zero"),
    (ideal(gain_lclk=-5.0), "gain_lclk must be above zero"),
    (ideal(lsb=0.0), "lsb must be above zero"),
    (ideal(offset_sigma=-0.001), "offset_sigma must not be negative"),
    (ideal(memory_inputs=[0.0, -0.3, 0.3]), "strictly increasing"),
    (ideal(thresholds=list(-LEVELS)), "must rise"),
])
def test_bad_parameters_raise(params, message):
    with pytest.raises(ValueError, match=message):
        model.convert(params, np.zeros(4))
    with pytest.raises(ValueError, match=message):
        model.figures(params)


def test_convert_rejects_garbled_input():
    with pytest.raises(ValueError):
        model.convert(ideal(), [0.0, float("nan")])
    with pytest.raises(ValueError):
        model.convert(ideal(), [0.0, 0.1], previous=[0.0])
    with pytest.raises(ValueError, match="unknown terms"):
        model.convert(ideal(), [0.0], terms=("ladder", "ladders"))


# command line

def run_command(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    return subprocess.run([sys.executable, "-m", "model.pinzel_model", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_every_figure(tmp_path):
    params = ideal(offset_sigma=0.0025, noise_rms=0.0015, input_gain=0.98)
    result = run_command(tmp_path, json.dumps(params))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    names = ["sndr_db", "ideal_sndr_db", "gain_error_pct", "metastable_probability", "input_frequency_mhz"]
    names += [f"loss_{term}_db" for term in model.TERMS]
    assert sorted(printed) == sorted(names)
    expected = model.figures(params)
    for name, text in printed.items():
        assert float(text) == pytest.approx(expected[name], rel=1e-5, abs=1e-12)
    assert float(printed["input_frequency_mhz"]) == pytest.approx(59.9976)


@pytest.mark.parametrize("text", ["", "{\"lsb\": 0.025}", "[1, 2]", "{\"lsb\": "])
def test_command_fails_on_garbled_file(tmp_path, text):
    result = run_command(tmp_path, text)
    assert result.returncode != 0
    assert result.stdout == ""
