import math
from pathlib import Path

import numpy as np
import pytest

from pinzel.measure import (average_power, code_errors, dnl_inl, group_delay, ideal_codes, integrated_noise,
                            ktc_noise, missing_codes, ramp_transition_levels, read_wrdata, sample_levels,
                            thermometer_to_code)

CASES = Path(__file__).resolve().parent / "cases"
LSB = 0.025
THRESHOLDS = (np.arange(1, 16) - 8) * LSB
RC_TAU = 1e-9


def worst(values):
    return values[np.argmax(np.abs(values))]


def ramp(offset=0.0011, points=128):
    return np.linspace(-0.2, 0.2, points) + offset


def write(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return path


# read_wrdata

def test_read_wrdata_real_vectors():
    data = read_wrdata(CASES / "rc_tran.dat", ["v(vdd)", "i(vdd)"])
    assert set(data) == {"time", "v(vdd)", "i(vdd)"}
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(10e-9)
    assert data["v(vdd)"].dtype == float
    np.testing.assert_allclose(data["i(vdd)"], -1.2e-3, rtol=1e-9)


def test_read_wrdata_complex_vector_from_ac_run():
    data = read_wrdata(CASES / "rc_ac.dat", ["v(out)", "V(IN)"])
    frequency = data["frequency"]
    assert frequency.dtype == float and frequency[0] == 1e6
    expected = 1 / (1 + 2j * math.pi * frequency * RC_TAU)
    np.testing.assert_allclose(data["v(out)"], expected, atol=1e-7)
    assert np.iscomplexobj(data["V(IN)"])
    np.testing.assert_allclose(data["V(IN)"], 1 + 0j)


def test_read_wrdata_accepts_one_name():
    data = read_wrdata(CASES / "rc_noise.dat", "onoise_spectrum")
    assert data["onoise_spectrum"].size == data["frequency"].size == 251


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "no data rows"),
    (" 0.0 1.0\n 1.0 2.0\n", "no header"),
    (" time v(a)\n 0.0 1.0\n 1.0 abc\n", "line 3: non-numeric"),
    (" time v(a)\n 0.0 1.0\n 1.0 nan\n", "NaN"),
    (" time v(a)\n 0.0 1.0\n 1.0\n", "line 3: 1 values under 2"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n", "appears twice"),
    (" time v(b)\n 0.0 1.0\n", r"no vector 'v\(a\)'"),
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat", ["v(a)"])


# sample_levels

VDD = 1.2
EDGES_T = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0]) * 1e-9
EDGES_V = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])


def test_sample_levels_reads_both_levels():
    levels = sample_levels(EDGES_T, EDGES_V, np.array([0.5, 1.5, 2.5]) * 1e-9, VDD)
    assert levels.tolist() == [0, 1, 0]
    assert levels.dtype.kind == "i"


def test_sample_levels_interpolates_near_edges():
    # 1.015 ns is 15 % up the rising edge and 2.085 ns is 15 % up the falling one
    levels = sample_levels(EDGES_T, EDGES_V, [1.015e-9, 1.085e-9, 2.015e-9, 2.085e-9], VDD)
    assert levels.tolist() == [0, 1, 1, 0]


def test_sample_levels_decides_at_the_thresholds():
    levels = sample_levels([0, 1, 2, 3], [0, 0.2 * VDD, 0.8 * VDD, VDD], [1, 2], VDD)
    assert levels.tolist() == [0, 1]


@pytest.mark.parametrize("time", [1.03e-9, 1.07e-9, 2.05e-9])
def test_sample_levels_rejects_undecided_level(time):
    with pytest.raises(ValueError, match="undecided level"):
        sample_levels(EDGES_T, EDGES_V, [0.5e-9, time], VDD)


@pytest.mark.parametrize("times, vdd, message", [
    ([3.5e-9], VDD, "outside the waveform"),
    ([-1e-12], VDD, "outside the waveform"),
    ([0.5e-9], 0.0, "vdd must be positive"),
    ([float("nan")], VDD, "NaN"),
    (["soon"], VDD, "not numeric"),
])
def test_sample_levels_rejects_bad_arguments(times, vdd, message):
    with pytest.raises(ValueError, match=message):
        sample_levels(EDGES_T, EDGES_V, times, vdd)


def test_sample_levels_rejects_unequal_lengths():
    with pytest.raises(ValueError, match="v has 5 values but t has 6"):
        sample_levels(EDGES_T, EDGES_V[:-1], [0.5e-9], VDD)


# ideal_codes and thermometer_to_code

def test_ideal_codes_counts_thresholds_below():
    vin = [-0.3, -0.176, -0.174, -0.001, 0.0, 0.001, 0.174, 0.176, 0.3]
    assert ideal_codes(vin).tolist() == [0, 0, 1, 7, 7, 8, 14, 15, 15]


def test_ideal_codes_uses_lsb():
    assert ideal_codes([0.2, 0.21], lsb=0.05).tolist() == [11, 12]


@pytest.mark.parametrize("vin, lsb, message", [([0.1], 0, "lsb must be positive"), ([], LSB, "at least 1"),
                                               ([float("inf")], LSB, "infinite")])
def test_ideal_codes_rejects_bad_arguments(vin, lsb, message):
    with pytest.raises(ValueError, match=message):
        ideal_codes(vin, lsb)


def test_thermometer_to_code_counts_ones():
    bits = np.zeros((4, 15), dtype=int)
    bits[1] = 1
    bits[2, :5] = 1
    bits[3, [0, 1, 2, 4]] = 1
    assert thermometer_to_code(bits).tolist() == [0, 15, 5, 4]


@pytest.mark.parametrize("bits, message", [(np.zeros((3, 14)), r"shape \(n, 15\)"), (np.zeros(15), "shape"),
                                           (np.full((1, 15), 2), "0 or 1"), ([["x"] * 15], "not numeric")])
def test_thermometer_to_code_rejects_bad_bits(bits, message):
    with pytest.raises(ValueError, match=message):
        thermometer_to_code(bits)


# transition levels, DNL, INL

def test_ramp_transition_levels_lie_between_codes():
    vin = np.arange(20.0)
    codes = np.minimum(np.arange(20), 15)
    np.testing.assert_allclose(ramp_transition_levels(vin, codes), np.arange(1, 16) - 0.5)


def test_ideal_ramp_gives_levels_dnl_and_inl_near_zero():
    vin = ramp()
    levels = ramp_transition_levels(vin, ideal_codes(vin))
    step = vin[1] - vin[0]
    assert np.max(np.abs(levels - THRESHOLDS)) <= step / 2 + 1e-12
    dnl, inl = dnl_inl(levels)
    assert dnl.shape == (14,) and inl.shape == (15,)
    assert np.max(np.abs(dnl)) < 1 / 8
    assert np.max(np.abs(inl)) < 1 / 8


@pytest.mark.parametrize("vin, codes, message", [
    (np.linspace(0.2, -0.2, 16), np.arange(16), "increasing ramp"),
    (np.r_[0.0, 1.0, 3.0, 4.0], [0, 1, 2, 3], "uniformly spaced"),
    (np.linspace(-0.2, 0.2, 16), np.arange(15), "codes has 15 values but vin has 16"),
    (np.linspace(-0.2, 0.2, 3), [0, 1, 16], "whole codes"),
    (np.linspace(-0.2, 0.2, 3), [-1, 1, 2], "whole codes"),
    (np.linspace(-0.2, 0.2, 3), [0, 2.5, 3], "whole codes"),
    ([0.1], [3], "at least 2"),
])
def test_ramp_transition_levels_rejects_bad_ramps(vin, codes, message):
    with pytest.raises(ValueError, match=message):
        ramp_transition_levels(vin, codes)


def test_dnl_inl_of_ideal_levels_is_zero_after_gain_and_offset():
    dnl, inl = dnl_inl(1.1 * THRESHOLDS + 0.003)
    np.testing.assert_allclose(dnl, 0, atol=1e-12)
    np.testing.assert_allclose(inl, 0, atol=1e-12)


@pytest.mark.parametrize("up, down", [(0.3, 0.2), (0.2, 0.3)])
def test_dnl_inl_signs_and_worst_in_both_orders(up, down):
    levels = THRESHOLDS.copy()
    levels[4] += up * LSB
    levels[9] -= down * LSB
    dnl, inl = dnl_inl(levels)
    expected_dnl = np.zeros(14)
    expected_dnl[[3, 4, 8, 9]] = [up, -up, -down, down]
    expected_inl = np.zeros(15)
    expected_inl[[4, 9]] = [up, -down]
    np.testing.assert_allclose(dnl, expected_dnl, atol=1e-12)
    np.testing.assert_allclose(inl, expected_inl, atol=1e-12)
    assert worst(inl) == pytest.approx(up if up > down else -down)
    assert np.max(np.abs(dnl)) == pytest.approx(max(up, down))


@pytest.mark.parametrize("levels, message", [
    (THRESHOLDS[:14], "15 transition levels"),
    (np.r_[THRESHOLDS[:7], np.nan, THRESHOLDS[8:]], "NaN"),
    (THRESHOLDS[::-1], "must lie above T1"),
    (np.full(15, 0.1), "must lie above T1"),
    (["a"] * 15, "not numeric"),
])
def test_dnl_inl_rejects_bad_levels(levels, message):
    with pytest.raises(ValueError, match=message):
        dnl_inl(levels)


# missing codes and code errors

def test_missing_codes_of_ideal_ramp_is_zero():
    assert missing_codes(ideal_codes(ramp())) == 0


def test_removed_code_is_missing_with_dnl_of_minus_one():
    vin = ramp()
    codes = ideal_codes(vin)
    codes[codes == 5] = 4
    assert missing_codes(codes) == 1
    dnl, _ = dnl_inl(ramp_transition_levels(vin, codes))
    assert dnl[4] == pytest.approx(-1)
    assert dnl[3] == pytest.approx(1, abs=1 / 8)


def test_missing_codes_counts_unreached_end_codes():
    vin = np.linspace(-0.1, 0.2, 100)
    assert missing_codes(ideal_codes(vin)) == 3


@pytest.mark.parametrize("codes", [[], [0, 16], [0, 1.5]])
def test_missing_codes_rejects_bad_codes(codes):
    with pytest.raises(ValueError):
        missing_codes(codes)


@pytest.mark.parametrize("shift, errors", [(0, 0), (1, 0), (-1, 0), (2, 1), (-2, 1)])
def test_code_errors_counts_codes_more_than_one_away(shift, errors):
    vin = ramp()
    codes = ideal_codes(vin)
    codes[60] += shift
    assert code_errors(codes, vin) == errors


def test_code_errors_uses_lsb():
    vin = ramp()
    codes = ideal_codes(vin, lsb=0.05)
    assert code_errors(codes, vin, lsb=0.05) == 0
    assert code_errors(codes, vin) > 0


def test_code_errors_rejects_unequal_lengths():
    with pytest.raises(ValueError, match="vin has 127 values but codes has 128"):
        code_errors(ideal_codes(ramp()), ramp()[:-1])


# average_power

def test_average_power_of_resistor_load_from_ngspice():
    data = read_wrdata(CASES / "rc_tran.dat", ["v(vdd)", "i(vdd)"])
    assert average_power(data["time"], [(data["v(vdd)"], data["i(vdd)"])], 1e-9, 4e-9) == pytest.approx(1.44e-3)


def test_average_power_sums_supplies():
    data = read_wrdata(CASES / "rc_tran.dat", ["v(vdd)", "i(vdd)", "v(p)", "i(vp)"])
    supplies = [(data["v(vdd)"], data["i(vdd)"]), (data["v(p)"], data["i(vp)"])]

    # 100 ohm and 1 pF charged by 50 ps ramps: each edge dissipates C V^2 (tau/tr) (1 - (tau/tr) (1 - exp(-tr/tau)))
    ratio = 100e-12 / 50e-12
    per_edge = 1e-12 * 1.2 ** 2 * ratio * (1 - ratio * (1 - math.exp(-1 / ratio)))
    expected = 1.44e-3 + 2 * per_edge / 4e-9
    assert average_power(data["time"], supplies, 1e-9, 4e-9) == pytest.approx(expected, rel=0.01)


def test_average_power_uses_whole_periods_only():
    rng = np.random.default_rng(7)
    t = np.sort(np.r_[0.0, 9e-9, 10e-9, rng.uniform(0, 10e-9, 4000)])
    current = -(1e-3 + 0.5e-3 * np.sin(2 * math.pi * t / 4e-9))
    current[t > 9.5e-9] = -1.0
    power = average_power(t, [(np.ones_like(t), current)], 1e-9, 4e-9)
    assert power == pytest.approx(1e-3, rel=1e-4)


def test_average_power_fits_periods_that_end_on_the_last_point():
    t = np.linspace(0, 8e-9, 81)
    current = np.where(t < 6e-9, -2e-3, -1e-3)
    assert average_power(t, [(np.full_like(t, 1.2), current)], 0.0, 4e-9) == pytest.approx(1.2 * 1.75e-3, rel=1e-2)


@pytest.mark.parametrize("t_start, period, supplies, message", [
    (7e-9, 4e-9, None, "not one whole period"),
    (0.0, 0.0, None, "period must be positive"),
    (11e-9, 4e-9, None, "outside the waveform"),
    (0.0, 4e-9, [], "no supplies"),
    (0.0, 4e-9, [(np.ones(11), np.ones(10))], "has 10 values but t has 11"),
    (0.0, 4e-9, [(np.ones(11), np.r_[np.ones(10), np.nan])], "NaN"),
    (0.0, 4e-9, [np.ones(11)], "pair"),
])
def test_average_power_rejects_bad_arguments(t_start, period, supplies, message):
    t = np.linspace(0, 10e-9, 11)
    if supplies is None:
        supplies = [(np.ones(11), -np.ones(11))]
    with pytest.raises(ValueError, match=message):
        average_power(t, supplies, t_start, period)


# noise

LOG_GRID = np.logspace(0, 9, 28)


def test_integrated_noise_of_white_density():
    density = np.full_like(LOG_GRID, 10e-9)
    assert integrated_noise(LOG_GRID, density, 1.5e3, 7.3e5) == pytest.approx(10e-9 * math.sqrt(7.3e5 - 1.5e3))


def test_integrated_noise_interpolates_the_band_ends():
    # a power density rising linearly with frequency is integrated exactly by the trapezoid rule
    slope = 1e-20
    density = np.sqrt(slope * LOG_GRID)
    f_low, f_high = 2.2e4, 4.7e7
    expected = math.sqrt(slope * (f_high ** 2 - f_low ** 2) / 2)
    assert integrated_noise(LOG_GRID, density, f_low, f_high) == pytest.approx(expected, rel=1e-9)


def test_integrated_rc_noise_from_ngspice_matches_ktc():
    data = read_wrdata(CASES / "rc_noise.dat", ["onoise_spectrum"])
    total = integrated_noise(data["frequency"], data["onoise_spectrum"], 1e6, 1e11)
    assert total == pytest.approx(ktc_noise(1e-12, 27), rel=0.01)


@pytest.mark.parametrize("freq, density, f_low, f_high, message", [
    (LOG_GRID, np.ones(28), 0.5, 1e3, "outside the data"),
    (LOG_GRID, np.ones(28), 1e3, 2e9, "outside the data"),
    (LOG_GRID, np.ones(28), 1e6, 1e3, "must lie below f_high"),
    (LOG_GRID, -np.ones(28), 1e3, 1e6, "negative"),
    (LOG_GRID, np.r_[np.ones(27), np.nan], 1e3, 1e6, "NaN"),
    (LOG_GRID[::-1], np.ones(28), 1e3, 1e6, "strictly increasing"),
    (LOG_GRID, np.ones(27), 1e3, 1e6, "has 27 values but freq has 28"),
])
def test_integrated_noise_rejects_bad_arguments(freq, density, f_low, f_high, message):
    with pytest.raises(ValueError, match=message):
        integrated_noise(freq, density, f_low, f_high)


def test_ktc_noise_at_300_kelvin():
    assert ktc_noise(100e-15, 300 - 273.15) == pytest.approx(0.2035e-3, rel=2e-4)
    assert ktc_noise(400e-15, 300 - 273.15) == pytest.approx(0.2035e-3 / 2, rel=2e-4)
    assert ktc_noise(1e-12, 0) == pytest.approx(61.410e-6, rel=2e-5)


@pytest.mark.parametrize("capacitance, temp_c, message", [(0.0, 27, "capacitance must be positive"),
                                                         (1e-12, -300, "absolute zero"),
                                                         ("big", 27, "not a number")])
def test_ktc_noise_rejects_bad_arguments(capacitance, temp_c, message):
    with pytest.raises(ValueError, match=message):
        ktc_noise(capacitance, temp_c)


# group delay

def rc_response(freq):
    return 1 / (1 + 2j * math.pi * freq * RC_TAU)


@pytest.mark.parametrize("f0", [1e7, 1 / (2 * math.pi * RC_TAU), 1e9])
def test_group_delay_of_first_order_lowpass(f0):
    freq = np.logspace(6, 10, 201)
    expected = RC_TAU / (1 + (2 * math.pi * f0 * RC_TAU) ** 2)
    assert group_delay(freq, rc_response(freq), f0) == pytest.approx(expected, rel=2e-3)


def test_group_delay_unwraps_a_pure_delay():
    freq = np.logspace(6, 9, 301)
    response = 0.5 * np.exp(-2j * math.pi * freq * 5e-9)
    assert group_delay(freq, response, 3e8) == pytest.approx(5e-9, rel=1e-9)


def test_group_delay_of_ngspice_rc():
    data = read_wrdata(CASES / "rc_ac.dat", ["v(out)"])
    f0 = 1 / (2 * math.pi * RC_TAU)
    assert group_delay(data["frequency"], data["v(out)"], f0) == pytest.approx(RC_TAU / 2, rel=0.01)


@pytest.mark.parametrize("response, f0, message", [
    (None, 1e6, "needs a grid point on each side"),
    (None, 2e10, "needs a grid point on each side"),
    (np.r_[rc_response(np.logspace(6, 10, 200)), 0], 1e8, "phase is undefined"),
    (np.r_[rc_response(np.logspace(6, 10, 200)), np.nan], 1e8, "NaN"),
    (rc_response(np.logspace(6, 10, 200)), 1e8, "has 200 values but freq has 201"),
    (["x"] * 201, 1e8, "not numeric"),
])
def test_group_delay_rejects_bad_arguments(response, f0, message):
    freq = np.logspace(6, 10, 201)
    if response is None:
        response = rc_response(freq)
    with pytest.raises(ValueError, match=message):
        group_delay(freq, response, f0)
