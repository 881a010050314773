"""Decision time, memory and the gain chain of the three slices of the decision bench."""

import sys

import numpy as np

from pinzel import measure
from pinzel.conversions import PERIOD, print_figure, run_folder

RUN_FILE = "decision.dat"
HELD_FILE = "decision_held.dat"

THRESHOLDS = {1: -0.175, 8: 0.0, 15: 0.175}
OVERDRIVE = 0.00625
# previous input of each pair (None for one at the slice's own threshold) and the sign of its test input
PAIRS = [(None, 1), (None, -1), (0.2, -1), (-0.2, 1), (0.3, -1), (-0.3, 1), (-0.2, -1), (0.2, 1), (-0.3, -1), (0.3, 1)]
BASELINE = {1: 0, -1: 1}
HELD_PAIRS = 2

STAGES = ("a", "p1", "o1", "p2", "o2", "l")
HELD_STAGES = ("p1", "o1", "p2", "o2")
CLOCKS = ("v(vdd)", "v(ph2)", "v(sref)", "v(lclk)")

# instants within a cycle: the input is read mid-cycle, a decision just before the next cycle starts
INPUT_READ = 2e-9
PREVIOUS_READ = 3.9e-9
DECISION_READ = 3.95e-9
INPUT_TOLERANCE = 1e-6


def inputs(slice_number):
    return f"v(sdiff{slice_number})"


def decisions(slice_number):
    return f"v(d{slice_number})"


def vector(stage, slice_number):
    return f"{stage}_{slice_number}"


def run_vectors():
    names = list(CLOCKS)
    for number in THRESHOLDS:
        names += [inputs(number), decisions(number), vector("sa", number)]
        names += [vector(stage, number) for stage in STAGES]
    return names


def held_vectors():
    names = ["v(vdd)", "v(ph2)", "v(sref)"]
    for number in THRESHOLDS:
        names += [inputs(number)] + [vector(stage, number) for stage in HELD_STAGES]
    return names


def crossing(time, values, level, start, stop, direction=0, last=False):
    """First (or last) crossing of level between start and stop, rising (1), falling (-1) or either (0)."""
    above = values >= level
    changes = np.flatnonzero(above[:-1] != above[1:])
    if direction > 0:
        changes = changes[above[changes + 1]]
    elif direction < 0:
        changes = changes[~above[changes + 1]]
    before, after = changes, changes + 1
    times = time[before] + (level - values[before]) * (time[after] - time[before]) / (values[after] - values[before])
    times = times[(times >= start) & (times <= stop)]
    if times.size == 0:
        return None
    return float(times[-1] if last else times[0])


def clock_edge(wave, name, level, start, stop, direction):
    edge = crossing(wave["time"], wave[name], level, start, stop, direction)
    if edge is None:
        raise ValueError(f"{name} does not cross {level:g} V between {start:g} s and {stop:g} s")
    return edge


def at(wave, name, instant):
    time = wave["time"]
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, wave[name]))


def read(path, names, pairs):
    wave = measure.read_wrdata(path, names)
    time = wave["time"]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    end = 2 * pairs * PERIOD - PERIOD + DECISION_READ
    if time[-1] < end:
        raise ValueError(f"{path}: the run ends at {time[-1]:g} s, before its last cycle at {end:g} s")

    # the sources must follow the schedule, or every case below is read against the wrong input
    for number, threshold in THRESHOLDS.items():
        for pair, (previous, sign) in enumerate(PAIRS[:pairs]):
            expected = [threshold if previous is None else previous, threshold + sign * OVERDRIVE]
            for offset, value in enumerate(expected):
                instant = (2 * pair + offset) * PERIOD + INPUT_READ
                found = at(wave, inputs(number), instant)
                if abs(found - value) > INPUT_TOLERANCE:
                    raise ValueError(f"{path}: {inputs(number)} is {found:g} V at {instant:g} s, "
                                     f"where the schedule has {value:g} V")
    return wave


def supply(wave):
    return float(np.median(wave["v(vdd)"]))


def judge(wave, number):
    """Wrong decisions and decision time of one slice; None for the time if any decision is wrong.

    A test decision is wrong if D ends on the wrong side, or if the latch outputs or D never cross.
    Whether D must move is read at the test's PH2 rise: a baseline cycle's input sits at the slice's own
    threshold, so its decision may resolve after it is read and before the test begins.
    """
    time = wave["time"]
    half = supply(wave) / 2
    threshold = THRESHOLDS[number]
    wrong = 0
    opposite_delays, same_delays, regeneration = [], [], []
    for pair, (previous, sign) in enumerate(PAIRS):
        start = (2 * pair + 1) * PERIOD
        stop = start + DECISION_READ
        before = 1 if at(wave, decisions(number), start - PERIOD + PREVIOUS_READ) > half else -1
        if previous is not None and before != np.sign(previous - threshold):
            wrong += 1

        ph2 = clock_edge(wave, "v(ph2)", half, start, stop, 1)
        after = 1 if at(wave, decisions(number), stop) > half else -1
        latched = crossing(time, wave[vector("sa", number)], sign * half, ph2, stop, sign, last=True)
        if after != sign or latched is None:
            wrong += 1
            continue

        # d moves only when the decision changes, so a same-sign case is timed at the latch outputs and
        # takes the slice's slowest sr delay below
        held = 1 if at(wave, decisions(number), ph2) > half else -1
        if held != sign:
            decided = crossing(time, wave[decisions(number)], half, ph2, stop, last=True)
            if decided is None:
                wrong += 1
                continue
            opposite_delays.append(decided - ph2)
            regeneration.append(decided - latched)
        else:
            same_delays.append(latched - ph2)

    if wrong or not opposite_delays:
        return wrong, None, None
    sr_delay = max(regeneration)
    worst = max(opposite_delays)
    if same_delays:
        worst = max(worst, max(same_delays) + sr_delay)
    return wrong, worst, sr_delay


def steps(wave, number, stages, end, pairs):
    """Each stage's change from just before SREF closes to the end edge (name, level, direction), per test cycle."""
    quarter = supply(wave) / 4
    name, level, direction = end
    result = {stage: [] for stage in stages}
    for pair in range(pairs):
        start = (2 * pair + 1) * PERIOD
        closing = clock_edge(wave, "v(sref)", quarter, start, start + PERIOD, 1)
        instant = clock_edge(wave, name, level, closing, start + PERIOD, direction)
        for stage in stages:
            result[stage].append(at(wave, vector(stage, number), instant) - at(wave, vector(stage, number), closing))
    return {stage: np.array(values) for stage, values in result.items()}


def baseline_difference(values):
    """The change between the +6.25 and the -6.25 mV baseline cycles."""
    return values[BASELINE[1]] - values[BASELINE[-1]]


def levels_at_lclk(wave, number):
    half = supply(wave) / 2
    levels, inputs_read = [], []
    for pair in range(len(PAIRS)):
        start = (2 * pair + 1) * PERIOD
        edge = clock_edge(wave, "v(lclk)", half, start, start + DECISION_READ, 1)
        levels.append(at(wave, vector("l", number), edge))
        inputs_read.append(at(wave, inputs(number), start + INPUT_READ))
    return np.array(levels), np.array(inputs_read)


def ratio(numerator, denominator):
    if denominator == 0 or not np.isfinite(denominator):
        return float("nan")
    return float(numerator / denominator)


def chain(run, held, number):
    """Coupling dividers, preamp gains and settled fractions of one slice, and their product."""
    at_lclk = steps(run, number, STAGES, ("v(lclk)", supply(run) / 2, 1), len(PAIRS))
    at_lclk = {stage: baseline_difference(values) for stage, values in at_lclk.items()}

    # the compare phase ends at PH2 fall; SREF itself opens only after PH1 has risen
    settled = steps(held, number, HELD_STAGES, ("v(ph2)", supply(held) / 2, -1), HELD_PAIRS)
    settled = {stage: baseline_difference(values) for stage, values in settled.items()}

    # C1's input-side plate ap drives preamp 1's inverting input p1n
    parts = {
        "divider_c1": ratio(-at_lclk["p1"], at_lclk["a"]),
        "divider_c2": ratio(at_lclk["p2"], at_lclk["o1"]),
        "divider_c3": ratio(at_lclk["l"], at_lclk["o2"]),
        "gain_preamp1": ratio(settled["o1"], settled["p1"]),
        "gain_preamp2": ratio(settled["o2"], settled["p2"]),
    }
    parts["settled_preamp1"] = ratio(at_lclk["o1"], parts["gain_preamp1"] * at_lclk["p1"])
    parts["settled_preamp2"] = ratio(at_lclk["o2"], parts["gain_preamp2"] * at_lclk["p2"])
    parts["gain_chain"] = float(np.prod([parts[name] for name in (
        "divider_c1", "gain_preamp1", "settled_preamp1", "divider_c2", "gain_preamp2", "settled_preamp2",
        "divider_c3")]))
    return parts


def analyse(folder):
    """Every slice's decisions, gain at LCLK and memory, and the gain chain of the slice with the least gain."""
    run = read(folder / RUN_FILE, run_vectors(), len(PAIRS))
    held = read(folder / HELD_FILE, held_vectors(), HELD_PAIRS)

    slices = {}
    for number in THRESHOLDS:
        wrong, delay, sr_delay = judge(run, number)
        levels, read_inputs = levels_at_lclk(run, number)
        gain = ratio(baseline_difference(levels), baseline_difference(read_inputs))
        memory = {}
        for pair, (previous, sign) in enumerate(PAIRS):
            if previous is None:
                continue
            shift = levels[pair] - levels[BASELINE[sign]]
            memory[(previous, sign)] = ratio(shift, gain) if gain > 0 else float("nan")
        slices[number] = {"wrong": wrong, "t_decide": delay, "sr_delay": sr_delay, "gain": gain, "memory": memory}

    wrong = sum(result["wrong"] for result in slices.values())
    delays = [result["t_decide"] for result in slices.values()]
    gains = [result["gain"] for result in slices.values()]
    memories = [(abs(value), number, case, value)
                for number, result in slices.items() for case, value in result["memory"].items()]

    summary = {"slices": slices, "wrong": wrong, "t_decide": None, "sr_delay": None, "worst_slice": None,
               "chain": None, "memory": None}
    if wrong == 0 and all(delay is not None for delay in delays):
        summary["t_decide"] = max(delays)
        summary["sr_delay"] = max(result["sr_delay"] for result in slices.values())
    if all(np.isfinite(gains)):
        summary["worst_slice"] = min(slices, key=lambda number: slices[number]["gain"])
        summary["chain"] = chain(run, held, summary["worst_slice"])
    if memories and all(np.isfinite(entry[0]) for entry in memories):
        _, number, case, value = max(memories, key=lambda entry: entry[0])
        summary["memory"] = {"slice": number, "previous": case[0], "sign": case[1], "value": value}
    return summary


def memory_shifts(result):
    """One slice's memory at each previous input, the mean over the two test signs."""
    shifts = {}
    for previous in sorted({case[0] for case in result["memory"]}):
        values = [value for case, value in result["memory"].items() if case[0] == previous]
        shifts[previous] = float(np.mean(values))
    return shifts


def report(summary):
    for number, result in summary["slices"].items():
        print(f"slice {number}, threshold {1e3 * THRESHOLDS[number]:+.0f} mV: {result['wrong']} wrong")
        print_figure(f"slice{number}_gain_lclk", result["gain"])
        if result["t_decide"] is not None:
            print_figure(f"slice{number}_t_decide_ns", 1e9 * result["t_decide"])
        for (previous, sign), value in result["memory"].items():
            print(f"  memory after {1e3 * previous:+.0f} mV, test {sign * 1e3 * OVERDRIVE:+.2f} mV: "
                  f"{1e3 * value:+.3f} mV")
    print_figure("wrong_decisions", summary["wrong"])

    if summary["worst_slice"] is not None:
        number = summary["worst_slice"]
        print(f"gain chain of slice {number}, the least gain at LCLK")
        print_figure("gain_lclk", summary["slices"][number]["gain"])
        for name, value in summary["chain"].items():
            if np.isfinite(value):
                print_figure(name, value)
            else:
                print(f"{name}: a step in it is zero")
        agreement = ratio(summary["chain"]["gain_chain"], summary["slices"][number]["gain"])
        print(f"gain chain over gain at LCLK: {agreement:.4f}")
    else:
        print("a slice has no gain at LCLK, so no gain chain")

    if summary["memory"] is not None:
        worst = summary["memory"]
        print(f"worst memory on slice {worst['slice']} after {1e3 * worst['previous']:+.0f} mV, "
              f"test {worst['sign'] * 1e3 * OVERDRIVE:+.2f} mV: {1e3 * worst['value']:+.3f} mV")
        print_figure("memory_mv", 1e3 * abs(worst["value"]))
    else:
        print("a slice has no positive gain at LCLK, so no memory")

    if summary["t_decide"] is not None:
        print_figure("sr_delay_ns", 1e9 * summary["sr_delay"])
        print_figure("t_decide_ns", 1e9 * summary["t_decide"])


def main():
    try:
        summary = analyse(run_folder())
    except ValueError as error:
        sys.exit(f"decision: {error}")
    report(summary)


if __name__ == "__main__":
    main()
