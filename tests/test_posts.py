"""Post scripts of the ramp, sine and noise benches, run on synthetic run folders with known answers."""

import math

import numpy as np
import pytest

from pinzel import measure, noise, ramp, sine
from pinzel.conversions import DECISIONS, PERIOD, SAMPLE_INSTANT

LSB = 0.025
VDD = 1.2
THRESHOLDS = (np.arange(1, 16) - 8) * LSB
STEP = 0.1e-9
DECIDED = 3e-9


def write_columns(path, columns):
    """A wrdata file: one header of names, a complex vector as two columns under its name twice."""
    names, values = [], []
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    rows = np.column_stack(values)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def converter_wave(vin_of_time, conversions, thresholds=THRESHOLDS, forced=None, sample_instant=SAMPLE_INSTANT):
    """Each decision taken on the input at its period's sample instant, held from 3 ns into that period."""
    time = np.arange(0, (conversions + 1.5) * PERIOD, STEP)
    period = np.floor((time - DECIDED) / PERIOD)
    sampled = vin_of_time(period * PERIOD + sample_instant)
    bits = sampled[:, np.newaxis] > np.asarray(thresholds)[np.newaxis, :]
    for index, code in (forced or {}).items():
        bits[period == index] = np.arange(15) < code
    columns = {"time": time, "v(sdiff)": vin_of_time(time), "v(vdd)": np.full_like(time, VDD)}
    columns.update({name: VDD * bits[:, j] for j, name in enumerate(DECISIONS)})
    return columns


def figures(text):
    result = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name.strip()] = float(value)
    return result


def run(module, folder, monkeypatch, capsys, temp="27"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    module.main()
    return figures(capsys.readouterr().out)


# ramp

def ramp_input(time):
    # sample instants of conversions 2 to 129 span -0.2 V to 0.2 V
    first = ramp.WARMUP * PERIOD + SAMPLE_INSTANT
    return -0.2 + (time - first) * 0.4 / ((ramp.CONVERSIONS - 1) * PERIOD)


def write_ramp(folder, thresholds=THRESHOLDS, forced=None):
    columns = converter_wave(ramp_input, ramp.WARMUP + ramp.CONVERSIONS, thresholds, forced)
    write_columns(folder / "ramp.dat", columns)


def test_ramp_ideal_quantiser(tmp_path, monkeypatch, capsys):
    write_ramp(tmp_path)
    result = run(ramp, tmp_path, monkeypatch, capsys)
    assert result["dnl_lsb"] < 0.15
    assert result["inl_lsb"] < 0.15
    assert result["missing_codes"] == 0
    assert result["code_errors"] == 0


@pytest.mark.parametrize("shifts", [{3: 0.5, 10: -0.25}, {3: -0.25, 10: 0.5}])
def test_ramp_worst_level_in_both_orders(tmp_path, monkeypatch, capsys, shifts):
    thresholds = THRESHOLDS.copy()
    for index, shift in shifts.items():
        thresholds[index] += shift * LSB
    write_ramp(tmp_path, thresholds)
    result = run(ramp, tmp_path, monkeypatch, capsys)
    # one ramp step is 0.126 LSB, so 0.5 LSB reads within 0.15 LSB
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=0.15)
    assert result["inl_lsb"] == pytest.approx(0.5, abs=0.15)


def test_ramp_counts_a_missing_code(tmp_path, monkeypatch, capsys):
    thresholds = THRESHOLDS.copy()
    thresholds[5] = thresholds[4]
    write_ramp(tmp_path, thresholds)
    result = run(ramp, tmp_path, monkeypatch, capsys)
    assert result["missing_codes"] == 1
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.15)


@pytest.mark.parametrize("forced, errors", [({20: 15}, 1), ({20: 15, 120: 0}, 2)])
def test_ramp_counts_code_errors(tmp_path, monkeypatch, capsys, forced, errors):
    write_ramp(tmp_path, forced=forced)
    result = run(ramp, tmp_path, monkeypatch, capsys)
    assert result["code_errors"] == errors


def test_ramp_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        ramp.main()


def test_ramp_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError, match="no such file"):
        run(ramp, tmp_path, monkeypatch, capsys)


def test_ramp_missing_decision_fails(tmp_path, monkeypatch, capsys):
    columns = converter_wave(ramp_input, ramp.WARMUP + ramp.CONVERSIONS)
    del columns["v(d7)"]
    write_columns(tmp_path / "ramp.dat", columns)
    with pytest.raises(ValueError, match="no vector 'v\\(d7\\)'"):
        run(ramp, tmp_path, monkeypatch, capsys)


def test_ramp_short_run_fails(tmp_path, monkeypatch, capsys):
    write_columns(tmp_path / "ramp.dat", converter_wave(ramp_input, 100))
    with pytest.raises(ValueError, match="before conversion"):
        run(ramp, tmp_path, monkeypatch, capsys)


def test_ramp_undecided_output_fails(tmp_path, monkeypatch, capsys):
    columns = converter_wave(ramp_input, ramp.WARMUP + ramp.CONVERSIONS)
    columns["v(d3)"] = np.full_like(columns["time"], VDD / 2)
    write_columns(tmp_path / "ramp.dat", columns)
    with pytest.raises(ValueError, match="undecided"):
        run(ramp, tmp_path, monkeypatch, capsys)


# sine

DELAY = 0.7e-9
INPUT_DELAY = 0.25e-9
AMPLITUDE = 0.19
S3_RELEASE = 2.157e-9
DRAWN = {"i(vdd)": 1.0e-3, "i(vclk)": 0.2e-3, "i(vrefp)": 0.1e-3, "i(vrefn)": -0.1e-3, "i(bip)": 0.0, "i(bin)": 0.0}
LEVELS = {"v(srefp)": 0.35, "v(srefn)": 0.15, "v(sinp)": 0.25, "v(sinn)": 0.25}
# power = 1.2 V x (1.0 + 0.2) mA + 0.35 V x 0.1 mA - 0.15 V x 0.1 mA
POWER_MW = 1.44 + 0.035 - 0.015


def sine_input(time):
    return AMPLITUDE * np.sin(2 * math.pi * sine.INPUT_FREQUENCY * time)


def s3_gate(time, release):
    """Low while S3 is closed in each period, up from the release, crossing mid-supply at it."""
    phase = time % PERIOD
    edge = 2.5 * STEP
    return VDD * np.clip((phase - release) / edge + 0.5, 0, 1) * np.clip((3.95e-9 - phase) / edge, 0, 1)


def ac_response(delay):
    frequency = np.logspace(7, 9, 101)
    return {"frequency": frequency, "across": -8.6 * np.exp(-2j * math.pi * frequency * delay)}


def write_sine(folder, delay=DELAY, drawn=DRAWN, input_delay=INPUT_DELAY, path_delay=DELAY, release=S3_RELEASE):
    def delayed(time):
        return sine_input(time - delay)

    columns = converter_wave(delayed, sine.WARMUP + sine.CONVERSIONS, sample_instant=release)
    columns["v(sdiff)"] = sine_input(columns["time"])
    columns["v(xadc.s3b)"] = s3_gate(columns["time"], release)
    for name, current in drawn.items():
        # a source delivering power reads a negative current; half of each period draws twice the mean
        in_first_half = (columns["time"] % PERIOD) < PERIOD / 2
        columns[name] = -2 * current * in_first_half
    for name, level in LEVELS.items():
        columns[name] = np.full_like(columns["time"], level)
    write_columns(folder / "sine.dat", columns)

    write_columns(folder / "input_ac.dat", ac_response(input_delay))
    write_columns(folder / "path_ac.dat", ac_response(path_delay))


def test_sine_known_delay_power_and_clean_stream(tmp_path, monkeypatch, capsys):
    write_sine(tmp_path)
    result = run(sine, tmp_path, monkeypatch, capsys)
    assert result["input_delay_ns"] == pytest.approx(0.25, rel=0.01)
    assert result["path_delay_ns"] == pytest.approx(0.7, rel=0.01)
    assert result["sample_instant_ns"] == pytest.approx(2.157, abs=0.002)
    assert result["code_errors"] == 0
    assert result["power_mw"] == pytest.approx(POWER_MW, rel=0.01)


@pytest.mark.parametrize("release", [1.2e-9, 2.9e-9])
def test_sine_samples_at_the_s3_release_of_the_run(tmp_path, monkeypatch, capsys, release):
    # the fixed 1.95 ns instant would put some of these conversions more than one code off
    starts = (sine.WARMUP + np.arange(sine.CONVERSIONS)) * PERIOD
    at_release = measure.ideal_codes(sine_input(starts + release - DELAY))
    at_fixed = measure.ideal_codes(sine_input(starts + 1.95e-9 - DELAY))
    assert np.max(np.abs(at_release - at_fixed)) > 1
    write_sine(tmp_path, release=release)
    result = run(sine, tmp_path, monkeypatch, capsys)
    assert result["sample_instant_ns"] == pytest.approx(release * 1e9, abs=0.002)
    assert result["code_errors"] == 0


def test_sine_without_s3_gate_fails(tmp_path, monkeypatch, capsys):
    write_sine(tmp_path)
    path = tmp_path / "sine.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xadc.s3b)", "v(xadc.s2b)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="no vector 'v\\(xadc.s3b\\)'"):
        run(sine, tmp_path, monkeypatch, capsys)


def test_sine_cycle_without_s3_release_fails(tmp_path, monkeypatch, capsys):
    def stuck(folder):
        write_sine(folder)
        path = folder / "sine.dat"
        lines = path.read_text().splitlines()
        column = lines[0].split().index("v(xadc.s3b)")
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            if 40e-9 <= float(row[0]) < 44e-9:
                row[column] = "0.0"
        path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    stuck(tmp_path)
    with pytest.raises(ValueError, match=r"s3b\) does not rise"):
        run(sine, tmp_path, monkeypatch, capsys)


def test_sine_reversed_supply_current_reads_negative_power(tmp_path, monkeypatch, capsys):
    write_sine(tmp_path, drawn={name: -current for name, current in DRAWN.items()})
    result = run(sine, tmp_path, monkeypatch, capsys)
    assert result["power_mw"] == pytest.approx(-POWER_MW, rel=0.01)


@pytest.mark.parametrize("input_delay, path_delay", [(0.1e-9, 0.9e-9), (0.9e-9, 0.1e-9)])
def test_sine_delays_are_read_from_their_own_ac_runs(tmp_path, monkeypatch, capsys, input_delay, path_delay):
    write_sine(tmp_path, delay=path_delay, input_delay=input_delay, path_delay=path_delay)
    result = run(sine, tmp_path, monkeypatch, capsys)
    assert result["input_delay_ns"] == pytest.approx(input_delay * 1e9, rel=0.01)
    assert result["path_delay_ns"] == pytest.approx(path_delay * 1e9, rel=0.01)
    assert result["code_errors"] == 0


def test_sine_quantiser_takes_the_source_one_path_delay_before_the_release(tmp_path):
    starts = (sine.WARMUP + np.arange(sine.CONVERSIONS)) * PERIOD
    shifts = (-DELAY, DELAY, -INPUT_DELAY)
    ideal = {shift: measure.ideal_codes(sine_input(starts + S3_RELEASE + shift)) for shift in shifts}
    # the source after the release, or the input network's delay alone, would put conversions more than one code off
    assert np.max(np.abs(ideal[DELAY] - ideal[-DELAY])) > 1
    assert np.max(np.abs(ideal[-INPUT_DELAY] - ideal[-DELAY])) > 1
    write_sine(tmp_path)
    _, delay, vin, codes = sine.conversions(tmp_path)
    assert delay == pytest.approx(DELAY, rel=0.01)
    np.testing.assert_allclose(vin, sine_input(starts + S3_RELEASE - DELAY), atol=1e-3)
    assert measure.code_errors(codes, vin, LSB) == 0


def garble_line(path, index):
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name, index, match", [("path_ac.dat", 40, "path_ac.dat, line 41: non-numeric"),
                                               ("sine.dat", 10, "line 11: non-numeric")])
def test_sine_garbled_file_fails(tmp_path, monkeypatch, capsys, name, index, match):
    write_sine(tmp_path)
    garble_line(tmp_path / name, index)
    with pytest.raises(ValueError, match=match):
        run(sine, tmp_path, monkeypatch, capsys)


def test_sine_path_response_without_phase_fails(tmp_path, monkeypatch, capsys):
    write_sine(tmp_path)
    response = ac_response(DELAY)
    magnitude = {"frequency": response["frequency"], "across": np.abs(response["across"])}
    write_columns(tmp_path / "path_ac.dat", magnitude)
    with pytest.raises(ValueError, match="path_ac.dat: 'across' has one column"):
        run(sine, tmp_path, monkeypatch, capsys)


def test_sine_counts_a_sparkle(tmp_path, monkeypatch, capsys):
    write_sine(tmp_path)
    columns_path = tmp_path / "sine.dat"
    text = columns_path.read_text().splitlines()
    header = text[0].split()
    rows = np.array([[float(value) for value in line.split()] for line in text[1:]])
    time = rows[:, 0]
    conversion = 30
    inside = np.floor((time - DECIDED) / PERIOD) == conversion
    # all decisions low in one conversion near the top of the sine would be many codes off
    vin = AMPLITUDE * math.sin(2 * math.pi * sine.INPUT_FREQUENCY * (conversion * PERIOD + S3_RELEASE - DELAY))
    assert vin > 0.05
    for j, name in enumerate(header):
        if name in DECISIONS:
            rows[inside, j] = 0.0
    columns_path.write_text("\n".join([text[0]] + [" ".join(f"{v:.9e}" for v in row) for row in rows]) + "\n")
    result = run(sine, tmp_path, monkeypatch, capsys)
    assert result["code_errors"] == 1


def test_sine_missing_supply_current_fails(tmp_path, monkeypatch, capsys):
    write_sine(tmp_path, drawn={name: value for name, value in DRAWN.items() if name != "i(vrefn)"})
    with pytest.raises(ValueError, match="no vector 'i\\(vrefn\\)'"):
        run(sine, tmp_path, monkeypatch, capsys)


# noise

DENSITY = 1e-6
GAINS = {"gain_p1": 3.0, "gain_p2": 6.0, "gain_latch": 10.0}
CAPS = {"cap_c1": 150e-15, "cap_c2": 60e-15, "cap_c3": 100e-15}


def write_noise(folder, compare=DENSITY, hold=DENSITY / 2, latch=DENSITY * 4, gains=GAINS, caps=CAPS):
    frequency = np.logspace(6, 10, 81)
    columns = {name: np.full(frequency.size, gain + 0j) for name, gain in gains.items()}
    columns.update({name: np.full(frequency.size, cap + 0j) for name, cap in caps.items()})
    write_columns(folder / "compare_gain.dat", {"frequency": frequency, **columns})
    write_columns(folder / "compare_noise.dat", {"frequency": frequency, "onoise_spectrum": np.full(frequency.size, compare)})
    write_columns(folder / "hold_noise.dat", {"frequency": frequency, "onoise_spectrum": np.full(frequency.size, hold)})
    write_columns(folder / "latch_noise.dat", {"frequency": frequency, "inoise_spectrum": np.full(frequency.size, latch)})


def expected_noise(compare=DENSITY, hold=DENSITY / 2, latch=DENSITY * 4, gains=GAINS, caps=CAPS, temp_c=27.0):
    band = math.sqrt(10e9 - 1e6)
    kt = 1.380649e-23 * (temp_c + 273.15)
    terms = {
        "compare_mv": 1e3 * compare * band / gains["gain_latch"],
        "hold_mv": 1e3 * hold * band / gains["gain_latch"],
        "latch_mv": 1e3 * latch * band / gains["gain_latch"],
        "ktc_c1_mv": 1e3 * math.sqrt(2 * kt / caps["cap_c1"]) / gains["gain_p1"],
        "ktc_c2_mv": 1e3 * math.sqrt(2 * kt / caps["cap_c2"]) / gains["gain_p2"],
        "ktc_c3_mv": 1e3 * math.sqrt(2 * kt / caps["cap_c3"]) / gains["gain_latch"],
    }
    terms["input_rms_mv"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def test_noise_known_terms(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path)
    result = run(noise, tmp_path, monkeypatch, capsys)
    for name, value in expected_noise().items():
        assert result[name] == pytest.approx(value, rel=1e-3), name
    assert result["gain_latch"] == pytest.approx(10.0)


def test_noise_follows_temperature(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path)
    result = run(noise, tmp_path, monkeypatch, capsys, temp="125")
    assert result["ktc_c1_mv"] == pytest.approx(expected_noise(temp_c=125.0)["ktc_c1_mv"], rel=1e-3)


@pytest.mark.parametrize("caps", [{"cap_c1": 150e-15, "cap_c2": 60e-15, "cap_c3": 200e-15},
                                  {"cap_c1": 300e-15, "cap_c2": 60e-15, "cap_c3": 100e-15}])
def test_noise_ktc_follows_the_simulated_capacitors(tmp_path, monkeypatch, capsys, caps):
    write_noise(tmp_path, caps=caps)
    result = run(noise, tmp_path, monkeypatch, capsys)
    for name in ("ktc_c1_mv", "ktc_c2_mv", "ktc_c3_mv"):
        assert result[name] == pytest.approx(expected_noise(caps=caps)[name], rel=1e-3), name


@pytest.mark.parametrize("compare, hold, latch", [(2e-6, 1e-6, 3e-6), (1e-6, 3e-6, 2e-6), (3e-6, 2e-6, 1e-6)])
def test_noise_terms_land_in_their_own_names(tmp_path, monkeypatch, capsys, compare, hold, latch):
    write_noise(tmp_path, compare, hold, latch)
    result = run(noise, tmp_path, monkeypatch, capsys)
    expected = expected_noise(compare, hold, latch)
    for name in ("compare_mv", "hold_mv", "latch_mv"):
        assert result[name] == pytest.approx(expected[name], rel=1e-3), name


def test_noise_zero_gain_fails(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, gains={**GAINS, "gain_p2": 0.0})
    with pytest.raises(ValueError, match="gain of the compare phase is zero"):
        run(noise, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("module, writer, name", [
    (sine, write_sine, "input_ac.dat"), (sine, write_sine, "path_ac.dat"), (sine, write_sine, "sine.dat"),
    (noise, write_noise, "compare_gain.dat"), (noise, write_noise, "hold_noise.dat"),
    (noise, write_noise, "latch_noise.dat"), (noise, write_noise, "compare_noise.dat")])
def test_missing_run_file_fails(tmp_path, monkeypatch, capsys, module, writer, name):
    writer(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError, match=f"{name}: no such file"):
        run(module, tmp_path, monkeypatch, capsys)


def test_noise_gain_file_without_capacitors_fails(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, caps={})
    with pytest.raises(ValueError, match="no vector 'cap_c1'"):
        run(noise, tmp_path, monkeypatch, capsys)


def test_noise_garbled_temperature_fails(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path)
    with pytest.raises(ValueError, match="SIGNOFF_TEMP"):
        run(noise, tmp_path, monkeypatch, capsys, temp="warm")


def test_noise_without_temperature_fails(tmp_path, monkeypatch):
    write_noise(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_TEMP"):
        noise.main()


# plot

def test_plot_writes_png_and_prints_streams(tmp_path, capsys):
    from pinzel import plot
    write_ramp(tmp_path)
    write_sine(tmp_path)
    output = tmp_path / "codes.png"
    plot.main([str(tmp_path), str(tmp_path), str(output)])
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    lines = {line[:10]: line[12:].split() for line in capsys.readouterr().out.splitlines() if "codes" in line or "ideal" in line}
    ramp_codes = [int(code) for code in lines["ramp codes"]]
    assert len(ramp_codes) == ramp.CONVERSIONS and ramp_codes[0] == 0 and ramp_codes[-1] == 15
    assert lines["sine codes"] == lines["sine ideal"]


def test_plot_without_sine_run_fails(tmp_path):
    from pinzel import plot
    write_ramp(tmp_path)
    with pytest.raises(ValueError, match="no such file"):
        plot.main([str(tmp_path), str(tmp_path), str(tmp_path / "codes.png")])
