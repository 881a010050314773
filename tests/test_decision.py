"""The decision bench's post, on synthetic runs of three slices with known answers."""

import numpy as np
import pytest

from pinzel import decision
from pinzel.conversions import PERIOD
from tests.test_posts import figures, write_columns

VDD = 1.2
STEP = 10e-12
TRACKED = 0.98
STAGE_GAINS = {"divider_c1": 0.75, "gain_preamp1": 3.2, "settled_preamp1": 0.92, "divider_c2": 0.6,
               "gain_preamp2": 3.1, "settled_preamp2": 0.9, "divider_c3": 0.77}

# clock edges within a cycle, each a 50 ps ramp; its mid-supply crossing is the edge's time plus 25 ps
PH2_RISE, PH2_FALL = 2.0e-9, 3.8e-9
SREF_RISE, SREF_FALL = 2.1e-9, 0.2e-9
LCLK_RISE, LCLK_FALL = 2.6e-9, 3.85e-9
SETTLE_START, SETTLE_END = 2.2e-9, 2.5e-9
PH2_EDGE = PH2_RISE + 25e-12
LCLK_EDGE = LCLK_RISE + 25e-12
LATCH_DELAY = 0.3e-9
SR_DELAY = 0.2e-9


def pulse(time, rise, fall, period=PERIOD, edge=50e-12):
    """High from rise to fall in every period (fall may come in the next period), 50 ps edges."""
    phase = np.mod(time, period)
    up = np.clip((phase - rise) / edge, 0, 1)
    if fall > rise:
        down = np.clip((phase - fall) / edge, 0, 1)
        return VDD * (up - down)
    down = np.clip((phase - fall) / edge, 0, 1)
    return VDD * np.where(phase >= rise, up, 1 - down)


def schedule(time, threshold):
    """The deck's input: each cycle's value, moved over the last 0.1 ns of the cycle before."""
    values = []
    for previous, sign in decision.PAIRS:
        values += [threshold if previous is None else previous, threshold + sign * decision.OVERDRIVE]
    values = np.array(values)
    cycle = np.minimum((time // PERIOD).astype(int), len(values) - 1)
    after = np.minimum(cycle + 1, len(values) - 1)
    moving = np.clip((np.mod(time, PERIOD) - 3.9e-9) / 0.1e-9, 0, 1)
    return values[cycle] + moving * (values[after] - values[cycle])


def ramp(time, start, end):
    return np.clip((time - start) / (end - start), 0, 1)


def synthetic(folder, stage_gains=None, memory=None, latch=None, sr=None, flipped=(), missed=(), baseline=(1, -1),
              bounced=(), relapsed=(), late=()):
    """Run and held files of the decision bench with known dividers, gains, memory and timing.

    stage_gains maps a slice to its own STAGE_GAINS entries, memory maps (slice, pair) to an input-referred
    shift in volts, latch and sr map (slice, pair) to the delay of the latch after LCLK and of the SR stage,
    flipped lists (slice, cycle) decided the wrong way, missed lists (slice, pair) whose latch never resolves,
    baseline gives the decisions of the two cycles at the threshold, and bounced, relapsed and late list
    (slice, pair) as latch_outputs takes them.
    """
    time = np.arange(0, 2 * len(decision.PAIRS) * PERIOD + STEP / 2, STEP)
    held_time = time[time <= 2 * decision.HELD_PAIRS * PERIOD + STEP / 2]
    run = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(ph2)": pulse(time, PH2_RISE, PH2_FALL),
           "v(sref)": pulse(time, SREF_RISE, SREF_FALL), "v(lclk)": pulse(time, LCLK_RISE, LCLK_FALL)}
    held = {"time": held_time, "v(vdd)": np.full_like(held_time, VDD), "v(ph2)": pulse(held_time, PH2_RISE, PH2_FALL),
            "v(sref)": pulse(held_time, SREF_RISE, SREF_FALL)}

    for number, threshold in decision.THRESHOLDS.items():
        gains = dict(STAGE_GAINS, **(stage_gains or {}).get(number, {}))
        chain = np.prod(list(gains.values()))
        run[f"v(sdiff{number})"] = schedule(time, threshold)
        held[f"v(sdiff{number})"] = schedule(held_time, threshold)

        # stage steps from SREF to LCLK; a disturbance common to every cycle and, ahead of the latch input,
        # a level that moves from cycle to cycle must both cancel
        stages = {name: np.zeros_like(time) for name in decision.STAGES}
        settled = {name: np.zeros_like(held_time) for name in decision.HELD_STAGES}
        for pair, (previous, sign) in enumerate(decision.PAIRS):
            start = (2 * pair + 1) * PERIOD
            inside = (time >= start) & (time < start + PERIOD)
            moving = ramp(time[inside] - start, SETTLE_START, SETTLE_END)
            p1 = gains["divider_c1"] * TRACKED * sign * decision.OVERDRIVE
            o1 = gains["gain_preamp1"] * gains["settled_preamp1"] * p1
            p2 = gains["divider_c2"] * o1
            o2 = gains["gain_preamp2"] * gains["settled_preamp2"] * p2
            shift = TRACKED * chain * (memory or {}).get((number, pair), 0.0)
            steps = {"a": -TRACKED * sign * decision.OVERDRIVE, "p1": p1, "o1": o1, "p2": p2, "o2": o2,
                     "l": gains["divider_c3"] * o2}
            for name, step in steps.items():
                level = 0.004 + shift if name == "l" else 0.003 * pair
                stages[name][inside] = level + (step + 0.002) * moving

            if pair < decision.HELD_PAIRS:
                inside = (held_time >= start) & (held_time < start + PERIOD)
                moving = ramp(held_time[inside] - start, SETTLE_START, 3.0e-9)
                full = {"p1": p1, "o1": gains["gain_preamp1"] * p1}
                full["p2"] = gains["divider_c2"] * full["o1"]
                full["o2"] = gains["gain_preamp2"] * full["p2"]
                for name, step in full.items():
                    settled[name][inside] = -0.01 + (step + 0.004) * moving
        for name in decision.STAGES:
            run[f"{name}_{number}"] = stages[name]
        for name in decision.HELD_STAGES:
            held[f"{name}_{number}"] = settled[name]

        run[f"sa_{number}"], run[f"v(d{number})"] = latch_outputs(
            time, number, threshold, latch or {}, sr or {}, flipped, missed, baseline, bounced, relapsed, late)

    write_columns(folder / decision.RUN_FILE, run)
    write_columns(folder / decision.HELD_FILE, held)


def latch_outputs(time, number, threshold, latch, sr, flipped, missed, baseline, bounced, relapsed, late):
    """Latch outputs and D of one slice: the latch resolves after LCLK, D follows it after the SR delay.

    A bounced case first swings both the wrong way round, a relapsed one has D fall back before the cycle ends,
    and a late one has the cycle before its test resolve 3.95 ns into that cycle, after its decision is read.
    """
    split = np.zeros_like(time)
    moves = []
    state = -1
    for cycle in range(2 * len(decision.PAIRS)):
        pair, test = divmod(cycle, 2)
        previous, sign = decision.PAIRS[pair]
        if not test:
            sign = baseline[pair] if previous is None else int(np.sign(previous - threshold))
        if (number, cycle) in flipped:
            sign = -sign
        case = (number, pair) if test else None
        start = cycle * PERIOD
        resolved = start + LCLK_EDGE + latch.get(case, LATCH_DELAY)
        if not test and (number, pair) in late:
            resolved = start + 3.95e-9
        inside = (time >= start) & (time < start + PERIOD)
        opened = 1 - ramp(time[inside] - start, LCLK_FALL, LCLK_FALL + 50e-12)
        if case in missed:
            split[inside] = 0.2 * sign * VDD * ramp(time[inside], resolved - 50e-12, resolved + 50e-12) * opened
            continue
        split[inside] = sign * VDD * ramp(time[inside], resolved - 50e-12, resolved + 50e-12) * opened

        if case in bounced:
            early = start + LCLK_EDGE + 50e-12
            blip = ramp(time[inside], early - 50e-12, early + 50e-12) - ramp(time[inside], early + 100e-12, early + 200e-12)
            split[inside] += sign * VDD * blip
            if sign != state:
                moves += [(early, sign), (early + 150e-12, -sign)]
        if sign != state:
            moves.append((resolved + sr.get(case, SR_DELAY), sign))
            state = sign
            if case in relapsed:
                moves.append((start + 3.6e-9, -sign))
                state = -sign

    output = np.zeros_like(time)
    for instant, direction in moves:
        output += direction * VDD * ramp(time, instant - 50e-12, instant + 50e-12)
    return split, output


def analyse(tmp_path, **changes):
    synthetic(tmp_path, **changes)
    return decision.analyse(tmp_path)


def run_post(tmp_path, monkeypatch, capsys, **changes):
    synthetic(tmp_path, **changes)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decision.main()
    return figures("\n".join(line for line in capsys.readouterr().out.splitlines() if " = " in line))


# known answers

def test_known_gain_chain_memory_and_decision_time(tmp_path, monkeypatch, capsys):
    chain = np.prod(list(STAGE_GAINS.values()))
    weaker = {15: {"divider_c3": 0.7}}
    memory = {(8, 3): 1.5e-3, (8, 4): -0.5e-3}
    found = run_post(tmp_path, monkeypatch, capsys, stage_gains=weaker, memory=memory)

    # printed to six digits

    assert found["wrong_decisions"] == 0
    # opposite cases: LCLK 0.6 ns after PH2, latch 0.3 ns, SR 0.2 ns
    assert found["t_decide_ns"] == pytest.approx(1.1, abs=1e-3)
    assert found["sr_delay_ns"] == pytest.approx(0.2, abs=1e-3)

    # slice 15 has the least gain, so its chain is printed
    assert found["gain_lclk"] == pytest.approx(TRACKED * chain * 0.7 / 0.77, rel=1e-5)
    assert found["slice8_gain_lclk"] == pytest.approx(TRACKED * chain, rel=1e-5)
    assert found["divider_c3"] == pytest.approx(0.7, rel=1e-5)
    for name in ("divider_c1", "gain_preamp1", "settled_preamp1", "divider_c2", "gain_preamp2", "settled_preamp2"):
        assert found[name] == pytest.approx(STAGE_GAINS[name], rel=1e-5), name
    assert found["gain_chain"] == pytest.approx(chain * 0.7 / 0.77, rel=1e-5)

    assert found["memory_mv"] == pytest.approx(1.5, rel=1e-5)


def test_memory_keeps_its_sign_and_case(tmp_path):
    summary = analyse(tmp_path, memory={(8, 3): 1.5e-3, (8, 4): -2.5e-3, (15, 9): 0.5e-3})
    assert summary["memory"] == {"slice": 8, "previous": 0.3, "sign": -1, "value": pytest.approx(-2.5e-3, rel=1e-6)}
    assert summary["slices"][8]["memory"][(-0.2, 1)] == pytest.approx(1.5e-3, rel=1e-6)
    assert summary["slices"][15]["memory"][(0.3, 1)] == pytest.approx(0.5e-3, rel=1e-6)
    assert summary["slices"][1]["memory"][(0.2, -1)] == pytest.approx(0, abs=1e-9)


def test_memory_shifts_average_the_two_test_signs(tmp_path):
    summary = analyse(tmp_path, memory={(8, 2): 1e-3, (8, 7): 3e-3, (8, 5): -4e-3})
    shifts = decision.memory_shifts(summary["slices"][8])
    assert shifts == {-0.3: pytest.approx(-2e-3), -0.2: pytest.approx(0, abs=1e-9),
                      0.2: pytest.approx(2e-3), 0.3: pytest.approx(0, abs=1e-9)}


# the worst in either place

@pytest.mark.parametrize("memory, worst", [
    ({(1, 2): -2.0e-3, (15, 9): 1.5e-3}, (1, 0.2, -1)),
    ({(1, 2): 1.5e-3, (15, 9): -2.0e-3}, (15, 0.3, 1)),
])
def test_worst_memory_in_the_first_or_the_last_slice_and_case(tmp_path, memory, worst):
    summary = analyse(tmp_path, memory=memory)
    found = summary["memory"]
    assert (found["slice"], found["previous"], found["sign"]) == worst
    assert found["value"] == pytest.approx(-2.0e-3, rel=1e-6)


@pytest.mark.parametrize("weak", [1, 15])
def test_chain_of_the_slice_with_the_least_gain(tmp_path, weak):
    summary = analyse(tmp_path, stage_gains={weak: {"gain_preamp2": 2.5}})
    assert summary["worst_slice"] == weak
    assert summary["chain"]["gain_preamp2"] == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("number, pair", [(1, 2), (15, 5)])
def test_slowest_opposite_case_in_the_first_or_the_last_slice(tmp_path, number, pair):
    summary = analyse(tmp_path, latch={(number, pair): 0.5e-9})
    assert summary["t_decide"] == pytest.approx(1.3e-9, abs=1e-12)


@pytest.mark.parametrize("number, pair", [(1, 6), (15, 9)])
def test_same_sign_case_adds_the_slowest_sr_delay(tmp_path, number, pair):
    # D does not move: 0.6 ns to LCLK, 0.6 ns of latch and the slice's slowest SR delay of 0.25 ns
    summary = analyse(tmp_path, latch={(number, pair): 0.6e-9}, sr={(number, 3): 0.25e-9})
    assert summary["t_decide"] == pytest.approx(1.45e-9, abs=1e-12)


@pytest.mark.parametrize("number, pair", [(1, 2), (15, 5)])
def test_decision_that_starts_the_wrong_way_is_timed_at_its_last_crossing(tmp_path, number, pair):
    summary = analyse(tmp_path, latch={(number, pair): 0.5e-9}, bounced=[(number, pair)])
    assert summary["wrong"] == 0
    assert summary["t_decide"] == pytest.approx(1.3e-9, abs=1e-12)


def test_same_sign_latch_is_timed_at_its_last_crossing(tmp_path):
    summary = analyse(tmp_path, latch={(8, 7): 0.6e-9}, bounced=[(8, 7)])
    assert summary["t_decide"] == pytest.approx(1.4e-9, abs=1e-12)


# wrong decisions

@pytest.mark.parametrize("number", [8, 15])
@pytest.mark.parametrize("fault, cycle", [("relapsed", 2), ("flipped", 9), ("flipped", 8), ("missed", 4)],
                         ids=["turns_back", "wrong_test", "wrong_previous", "never_resolves"])
def test_wrong_decision_on_a_later_slice_prints_no_time(tmp_path, monkeypatch, capsys, number, fault, cycle):
    found = run_post(tmp_path, monkeypatch, capsys, **{fault: [(number, cycle)]})
    assert found["wrong_decisions"] >= 1
    assert "t_decide_ns" not in found


def test_baseline_decisions_of_either_sign_are_not_wrong(tmp_path):
    summary = analyse(tmp_path, baseline=(-1, 1))
    assert summary["wrong"] == 0
    assert summary["t_decide"] == pytest.approx(1.1e-9, abs=1e-12)


@pytest.mark.parametrize("number, pair", [(1, 0), (15, 1)])
def test_baseline_resolved_after_its_read_times_the_test_as_same_sign(tmp_path, number, pair):
    # D already holds the test's decision at PH2: 0.6 ns to LCLK, 0.6 ns of latch and the 0.2 ns SR delay
    summary = analyse(tmp_path, late=[(number, pair)], latch={(number, pair): 0.6e-9})
    assert summary["wrong"] == 0
    assert summary["t_decide"] == pytest.approx(1.4e-9, abs=1e-12)


# missing and garbled input

@pytest.mark.parametrize("name", [decision.RUN_FILE, decision.HELD_FILE])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    synthetic(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        decision.main()
    assert stop.value.code != 0
    assert " = " not in capsys.readouterr().out


def test_missing_vector_fails(tmp_path):
    synthetic(tmp_path)
    path = tmp_path / decision.RUN_FILE
    path.write_text(path.read_text().replace("l_15", "l_16", 1))
    with pytest.raises(ValueError, match="l_15"):
        decision.analyse(tmp_path)


def garbled(lines):
    lines[40] = lines[40].replace("e", "x", 1)
    return lines


def cut_short(lines):
    return lines[:6000]


@pytest.mark.parametrize("name, damage, match", [(decision.HELD_FILE, garbled, "non-numeric"),
                                                 (decision.RUN_FILE, cut_short, "ends at")])
def test_damaged_file_fails(tmp_path, name, damage, match):
    synthetic(tmp_path)
    path = tmp_path / name
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(ValueError, match=match):
        decision.analyse(tmp_path)


def test_input_off_the_schedule_fails(tmp_path):
    synthetic(tmp_path)
    run = decision.measure.read_wrdata(tmp_path / decision.RUN_FILE, decision.run_vectors())
    run["v(sdiff15)"] = -run["v(sdiff15)"]
    write_columns(tmp_path / decision.RUN_FILE, {name: run[name] for name in ["time", *decision.run_vectors()]})
    with pytest.raises(ValueError, match="sdiff15"):
        decision.analyse(tmp_path)
