"""Block simulations at one corner, and the behavioural model's parameters read from them.

Each block is a deck of benches/ run by ngspice in a folder of its own, with the corner's models from
$SIGNOFF_HEADER and the cells, the drawn slice among them, from $SIGNOFF_NETLIST.
"""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pinzel import decision as decision_bench
from pinzel import measure
from pinzel.noise import input_noise

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LSB = 0.025
INPUT_FREQUENCY = 60e6
MIDDLE_SLICE = 8
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SETTING = re.compile(r"^let (\w+) = ")
PROBE = re.compile(r"\bx\w*(?:\.\w+){2,}")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*Error\b.*$", re.MULTILINE)
PAIR_DEVICE = re.compile(r"^xinp\s.*\sw=(\S+)u\s+l=(\S+)u", re.MULTILINE)
MISMATCH = re.compile(r"^\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: run this as a command bench of signoff")
    return value


def corner():
    """The corner's header, netlist, run folder, temperature and supply, from signoff's environment."""
    return {
        "header": Path(setting("SIGNOFF_HEADER")),
        "netlist": Path(setting("SIGNOFF_NETLIST")),
        "folder": Path(setting("SIGNOFF_DIR")),
        "temp": float(setting("SIGNOFF_TEMP")),
        "vdd": float(setting("SIGNOFF_VDD")),
        "stdcells": Path(setting("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    }


def inline(path):
    """The deck's lines with every relative .include replaced by the file it names."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            lines += inline(Path(path).parent / match.group(1))
        else:
            lines.append(line)
    return lines


def slice_nets(netlist):
    """Net names inside the netlist's pz_slice."""
    text = Path(netlist).read_text()
    start = re.search(r"^\.subckt\s+pz_slice\s", text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise ValueError(f"{netlist}: no pz_slice")
    end = re.search(r"^\.ends\b", text[start.end():], re.MULTILINE | re.IGNORECASE)
    return set(re.findall(r"[\w.]+", text[start.end():start.end() + end.start()]))


def flatten_probes(line, nets):
    """Probes into the slice's sub-blocks named as the extracted slice names them (xlatch.op as xlatch_op)."""
    def flat(match):
        parts = match.group(0).split(".")
        for split in range(1, len(parts) - 1):
            inner = "_".join(parts[split:])
            if inner in nets:
                return ".".join(parts[:split] + [inner])
        return match.group(0)
    return PROBE.sub(flat, line)


def figures(text):
    """Every 'name = number' line of a log; a later line of the same name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def needed(found, names, where):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SimulationError(f"{where}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def simulate(deck, folder, setup, settings=None):
    """Run a deck of benches/ in folder; the log's figures, and the log itself.

    settings replaces the values of the deck's own control lines 'let NAME = value'.
    """
    folder.mkdir(parents=True, exist_ok=True)
    title, *body = inline(BENCHES / deck)
    settings = dict(settings or {})
    for index, line in enumerate(body):
        match = SETTING.match(line)
        if match and match.group(1) in settings:
            body[index] = f"let {match.group(1)} = {settings.pop(match.group(1))}"
    if settings:
        raise ValueError(f"{deck} has no control line for {', '.join(settings)}")
    nets = slice_nets(setup["netlist"])
    body = [flatten_probes(line, nets) for line in body]
    includes = [f".include {setup['header']}", f".include {setup['netlist']}", f".include {setup['stdcells']}"]
    (folder / "run.sp").write_text("\n".join([title, *includes, *body]) + "\n")
    with open(folder / "run.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{folder / 'run.log'}: ngspice exited with {result.returncode}")
    # ngspice goes on after a missing vector or a bad line, so its log is read for errors too
    error = ERROR.search(log)
    if error:
        raise SimulationError(f"{folder / 'run.log'}: {error.group(0).strip()}")
    return figures(log), log


# ladder, kick and input network

def ladder(folder, setup):
    """Static thresholds, the kick left at LCLK, and the input network's gain and delay at 60 MHz."""
    found, _ = simulate("ladder_kick.sp", folder, setup)
    where = folder / "run.log"
    rest = np.array(needed(found, [f"tap_rest_{j}" for j in range(1, 16)], where))
    at_lclk = np.array(needed(found, [f"tap_lclk_{j}" for j in range(1, 16)], where))
    if np.any(rest <= 0) or np.any(at_lclk <= 0):
        raise SimulationError(f"{where}: a tap is not above ground")

    # comparator j compares the input with TAP(j) - TAP(16 - j)
    thresholds = rest - rest[::-1]
    kick = (at_lclk - at_lclk[::-1]) - thresholds

    response = measure.read_wrdata(folder / "input_ac.dat", ["across"])
    frequency, across = response["frequency"], response["across"]
    gain = float(np.abs(np.interp(INPUT_FREQUENCY, frequency, across)))
    delay = measure.group_delay(frequency, across, INPUT_FREQUENCY)
    return {"thresholds": thresholds.tolist(), "kick": kick.tolist(), "input_gain": gain, "input_delay": delay}


# comparator slice

def decision(folder, setup):
    """Gain at LCLK and memory of the middle slice, and the latch's regeneration."""
    found, _ = simulate("decision.sp", folder, setup)
    where = folder / "run.log"
    tau_ps, register_ns = needed(found, ["tau_latch_ps", "lclk_to_register_ns"], where)
    try:
        summary = decision_bench.analyse(folder)
    except ValueError as error:
        raise SimulationError(f"{folder}: {error}") from None
    # the model takes the middle slice alone; the end slices' decisions are judged by the decision row
    middle = summary["slices"][MIDDLE_SLICE]
    if middle["wrong"] != 0:
        raise SimulationError(f"{folder}: {middle['wrong']} wrong decisions on slice {MIDDLE_SLICE}")
    if not middle["gain"] > 0:
        raise SimulationError(f"{folder}: no gain at LCLK on slice {MIDDLE_SLICE}")

    # the residue of each previous input, relative to the threshold, as a shift of the input
    shifts = decision_bench.memory_shifts(middle)
    inputs = sorted([*shifts, 0.0])
    return {
        "gain_lclk": middle["gain"],
        "memory_inputs": inputs,
        "memory_shifts": [shifts.get(previous, 0.0) for previous in inputs],
        "tau_latch": tau_ps * 1e-12,
        "time_to_register": register_ns * 1e-9,
        "latch_decided": setup["vdd"] / 2,
    }


def injection(folder, setup):
    """Threshold of a slice without mismatch, found from its own decisions: injection and couplings."""
    found, _ = simulate("offset.sp", folder, setup)
    residual_mv, = needed(found, ["residual_mv"], folder / "run.log")
    return {"injection": residual_mv * 1e-3}


def noise(folder, setup):
    """Input-referred noise estimate of the slice, from .noise and kT/C."""
    simulate("noise.sp", folder, setup)
    _, terms = input_noise(folder, setup["temp"])
    return {"noise_rms": float(np.sqrt(sum(value ** 2 for value in terms.values())))}


def latch_offset_sigma(gain_lclk):
    """Pelgrom estimate of the latch input pair's offset, over the gain in front of it.

    sigma = sqrt(2) A_VT / sqrt(W L), with A_VT the kit's own coefficient, read from its mismatch file.
    """
    latch = (ROOT / "cells/pz_latch.spice").read_text()
    pair = PAIR_DEVICE.search(latch)
    if not pair:
        raise ValueError("cells/pz_latch.spice: no input pair device xinp with w and l")
    width, length = (float(value) for value in pair.groups())
    kit = Path(setting("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    coefficient = MISMATCH.search(kit.read_text())
    if not coefficient:
        raise ValueError(f"{kit}: no sg13g2_lv_nmos_delvto_mm")
    a_vt = float(coefficient.group(1))
    return math.sqrt(2) * a_vt / math.sqrt(width * length) / gain_lclk


BLOCKS = {"ladder": ladder, "decision": decision, "injection": injection, "noise": noise}


def parameters(setup):
    """Every parameter of the model at the corner of setup, from the blocks run side by side."""
    with ThreadPoolExecutor(max_workers=len(BLOCKS)) as pool:
        runs = [pool.submit(block, setup["folder"] / name, setup) for name, block in BLOCKS.items()]
        results = [run.result() for run in runs]
    params = {"lsb": LSB}
    for result in results:
        params.update(result)
    params["offset_sigma"] = latch_offset_sigma(params["gain_lclk"])
    return params
