#!/usr/bin/env python3
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RTL = ROOT / "rtl" / "pz_encoder.sv"
DESIGN = "pz_encoder"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA gives about 1e39 ns where nothing is timed
LARGEST_SLACK_NS = 1e3


class FlowError(Exception):
    pass


def route_violations(text):
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route report is not JSON: {error}") from None
    if not isinstance(report, dict) or ROUTE_KEY not in report:
        raise FlowError(f"route report has no {ROUTE_KEY}")
    count = report[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_KEY} is {count!r}, not a count")
    return count


def corner_slacks(text):
    slacks = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "slack":
            continue
        if len(words) != 3 or words[1] not in ("setup", "hold") or words[1] in slacks:
            raise FlowError(f"unexpected slack line: {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise FlowError(f"slack is not a number: {line!r}") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"no path timed: {line!r}")
        slacks[words[1]] = value
    missing = {"setup", "hold"} - slacks.keys()
    if missing:
        raise FlowError(f"no {' or '.join(sorted(missing))} slack in the timer's output")
    return slacks


def worst(slacks_by_corner, check):
    if not slacks_by_corner:
        raise FlowError("no corner was timed")
    return min(slacks[check] for slacks in slacks_by_corner.values())


def run_logged(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def library_files(make, work):
    text = run_logged(make + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS], work / "libraries.log")
    files = {}
    for corner in CORNERS:
        key = f"{corner.upper()}_LIB_FILES:"
        lines = [line for line in text.splitlines() if line.startswith(key)]
        if len(lines) != 1 or not lines[0][len(key):].split():
            raise FlowError(f"the flow names no {key[:-1]}")
        files[corner] = lines[0][len(key):].split()
    return files


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    for tool in ("make", "sta"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    if not RTL.is_file():
        raise FlowError(f"{RTL} is missing")

    # config.mk is no prerequisite of the flow, so every run starts from an empty folder
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    run_logged(make, work / "flow.log")

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    route_report = logs / "5_2_route.json"
    if not route_report.is_file():
        raise FlowError(f"{route_report} is missing")
    violations = route_violations(route_report.read_text())

    final = {name: results / f"6_final.{name}" for name in ("v", "sdc", "spef")}
    for path in final.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    slacks = {}
    for corner, liberty in library_files(make, work).items():
        env = dict(os.environ, CORNER_LIBERTY=" ".join(liberty), FINAL_NETLIST=str(final["v"]),
                   FINAL_SDC=str(final["sdc"]), FINAL_SPEF=str(final["spef"]))
        text = run_logged(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "corner_slack.tcl")],
                          work / f"sta_{corner}.log", env)
        slacks[corner] = corner_slacks(text)

    print(f"violations = {violations}")
    for corner, corner_slack in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_slack['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_slack['hold']:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
