"""Post script of the overrange bench on synthetic run folders with known answers."""

import math

import numpy as np
import pytest

from pinzel import overrange
from pinzel.conversions import DECISIONS, PERIOD
from test_posts import figures, write_columns

VDD = 1.2
STEP = 0.0243906
SPAN = 8 * STEP
TIME_STEP = 10e-12
S3_RELEASE = 2.15e-9
SREF_CLOSE = 2.3e-9
LCLK_RISE = 2.9e-9
DECIDED = 3.2e-9
KICK_TAU = 0.2e-9
# what a kick of 1 at SREF has left at LCLK
LEFT_AT_LCLK = math.exp(-(LCLK_RISE - SREF_CLOSE) / KICK_TAU)

# warm-up, then each test 6.25 mV beyond a threshold after +/-300 mV
TESTS = [(0.3, 0, -1), (-0.3, 0, 1), (0.3, -7, -1), (-0.3, -7, 1), (0.3, 7, -1), (-0.3, 7, 1),
         (0.3, 0, 1), (-0.3, 0, -1), (0.3, -7, 1), (-0.3, -7, -1), (0.3, 7, 1), (-0.3, 7, -1)]


def input_sequence(step):
    return [0.5 * step, 0.5 * step] + [value for previous, threshold, side in TESTS
                                       for value in (previous, threshold * step + side * 0.00625)]


def high_pulse(time, rise, fall, edge=40e-12):
    """High from rise to fall in every period, each edge crossing mid-supply at its nominal time."""
    phase = time % PERIOD
    return VDD * np.clip((phase - rise) / edge + 0.5, 0, 1) * np.clip((fall - phase) / edge + 0.5, 0, 1)


def overrange_wave(kicks=None, forced=None, span_at_lclk=None, step=STEP):
    """Decisions on each cycle's input, held from 3.2 ns into the cycle to the same point in the next.

    kicks maps (tap, conversion) to the voltage that a tap is pulled by at SREF; it decays to
    LEFT_AT_LCLK of that at LCLK rise.
    """
    inputs = np.asarray(input_sequence(step))
    span_at_lclk = 8 * step if span_at_lclk is None else span_at_lclk
    cycles = inputs.size
    time = np.arange(0, (cycles + 1) * PERIOD, TIME_STEP)
    cycle = np.minimum((time // PERIOD).astype(int), cycles - 1)
    vin = inputs[cycle]
    thresholds = (np.arange(1, 16) - 8) * step
    decided = np.clip(np.floor((time - DECIDED) / PERIOD).astype(int), 0, cycles - 1)
    bits = inputs[decided][:, np.newaxis] > thresholds[np.newaxis, :]
    for conversion, code in (forced or {}).items():
        pattern = np.arange(15) < code if np.isscalar(code) else np.asarray(code, dtype=bool)
        bits[decided == overrange.WARMUP + conversion] = pattern

    # references quiet at the operating point, and span_at_lclk from the first SREF on
    span = np.where(time < SREF_CLOSE, 8 * step, span_at_lclk)
    columns = {"time": time, "v(sdiff)": vin, "v(vdd)": np.full_like(time, VDD)}
    columns.update({name: VDD * bits[:, j] for j, name in enumerate(DECISIONS)})
    columns["v(refp)"] = 0.25 + span / 2
    columns["v(refn)"] = 0.25 - span / 2
    columns["v(xadc.lclk)"] = high_pulse(time, LCLK_RISE, 3.85e-9)
    columns["v(xadc.s3b)"] = high_pulse(time, S3_RELEASE, 3.95e-9)

    since_sref = (time % PERIOD) - SREF_CLOSE
    decay = np.where(since_sref >= 0, np.exp(-np.maximum(since_sref, 0) / KICK_TAU), 0.0)
    for j in range(1, 16):
        tap = 0.25 + (j - 8) * span / 16
        for (kicked, conversion), volts in (kicks or {}).items():
            if kicked == j:
                tap = tap + volts * decay * (cycle == overrange.WARMUP + conversion)
        columns[f"v(xadc.tap{j})"] = tap
    return columns


def run(folder, monkeypatch, capsys, columns):
    write_columns(folder / "overrange.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    overrange.main()
    return figures(capsys.readouterr().out)


def test_clean_converter_and_quiet_ladder(tmp_path, monkeypatch, capsys):
    result = run(tmp_path, monkeypatch, capsys, overrange_wave())
    assert result["code_errors"] == 0
    assert result["tap_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["reference_step_mv"] == pytest.approx(STEP * 1e3, rel=1e-6)


@pytest.mark.parametrize("forced, errors", [({1: 7}, 0), ({1: 8}, 1), ({3: 1, 4: 14}, 2), ({0: 0, 1: 0, 23: 0}, 3)])
def test_each_wrong_thermometer_counts_once(tmp_path, monkeypatch, capsys, forced, errors):
    # conversion 1 lies 6.25 mV below threshold 8 after +300 mV, so code 7 is right and code 8 is not
    result = run(tmp_path, monkeypatch, capsys, overrange_wave(forced=forced))
    assert result["code_errors"] == errors


def test_thresholds_follow_the_ladder_as_the_references_load_it(tmp_path, monkeypatch, capsys):
    # with a 20 mV step, 146.25 mV is above threshold 15 of the ladder but below its nominal 150 mV
    result = run(tmp_path, monkeypatch, capsys, overrange_wave(step=0.020))
    assert result["reference_step_mv"] == pytest.approx(20.0, rel=1e-6)
    assert result["code_errors"] == 0


def test_bubble_with_the_right_count_is_an_error(tmp_path, monkeypatch, capsys):
    # conversion 1 should be slices 1 to 7 high; 1 to 6 and 8 has as many ones
    bubble = [1] * 6 + [0, 1] + [0] * 7
    result = run(tmp_path, monkeypatch, capsys, overrange_wave(forced={1: bubble}))
    assert result["code_errors"] == 1


def test_kick_at_lclk_known_answer(tmp_path, monkeypatch, capsys):
    # tap 12 pulled down 20 mV and tap 4 up 10 mV: pair 12 loses 30 mV at SREF
    kicks = {(12, 5): -0.020, (4, 5): 0.010}
    result = run(tmp_path, monkeypatch, capsys, overrange_wave(kicks))
    assert result["tap_error_lsb"] == pytest.approx(0.030 * LEFT_AT_LCLK / 0.025, rel=0.02)


def test_common_kick_of_a_pair_is_no_error(tmp_path, monkeypatch, capsys):
    kicks = {(12, 5): -0.020, (4, 5): -0.020}
    result = run(tmp_path, monkeypatch, capsys, overrange_wave(kicks))
    assert result["tap_error_lsb"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("kicks", [{(13, 2): 0.02, (6, 9): -0.01}, {(13, 9): -0.01, (6, 2): 0.02}])
def test_worst_tap_in_either_order(tmp_path, monkeypatch, capsys, kicks):
    result = run(tmp_path, monkeypatch, capsys, overrange_wave(kicks))
    assert result["tap_error_lsb"] == pytest.approx(0.020 * LEFT_AT_LCLK / 0.025, rel=0.02)


def test_ideal_follows_the_references_at_lclk(tmp_path, monkeypatch, capsys):
    # a ladder that is exact along references that have sagged is not in error
    result = run(tmp_path, monkeypatch, capsys, overrange_wave(span_at_lclk=0.9 * SPAN))
    assert result["tap_error_lsb"] == pytest.approx(0, abs=1e-6)


def test_missing_tap_fails(tmp_path, monkeypatch, capsys):
    columns = overrange_wave()
    del columns["v(xadc.tap7)"]
    with pytest.raises(ValueError, match="no vector 'v\\(xadc.tap7\\)'"):
        run(tmp_path, monkeypatch, capsys, columns)


def test_latch_clock_missing_in_one_cycle_fails(tmp_path, monkeypatch, capsys):
    columns = overrange_wave()
    columns["v(xadc.lclk)"][(columns["time"] >= 40e-9) & (columns["time"] < 44e-9)] = 0
    with pytest.raises(ValueError, match="lclk.*does not rise"):
        run(tmp_path, monkeypatch, capsys, columns)


def test_undecided_output_fails(tmp_path, monkeypatch, capsys):
    columns = overrange_wave()
    columns["v(d15)"] = np.full_like(columns["time"], VDD / 2)
    with pytest.raises(ValueError, match="undecided"):
        run(tmp_path, monkeypatch, capsys, columns)


def test_garbled_row_fails(tmp_path, monkeypatch, capsys):
    write_columns(tmp_path / "overrange.dat", overrange_wave())
    path = tmp_path / "overrange.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="line 101: non-numeric"):
        overrange.main()


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    columns = overrange_wave()
    keep = columns["time"] < 100e-9
    with pytest.raises(ValueError, match="before the last conversion|does not rise"):
        run(tmp_path, monkeypatch, capsys, {name: values[keep] for name, values in columns.items()})


def test_missing_run_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="overrange.dat: no such file"):
        overrange.main()
