#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

REVIEW = Path(__file__).resolve().parent
ROOT = REVIEW.parent
CELLS = ROOT / "cells"
SLICE_CELLS = ("pz_bias", "pz_preamp", "pz_latch", "pz_phases", "pz_slice")
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
MAX_JOBS = 2
LSB_MV = 25.0


class ReviewError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    mos: str
    res: str
    cap: str
    hbt: str
    temp_c: float
    vdd: float


CORNERS = {
    "typical": Corner("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27, 1.20),
    "slow_hot": Corner("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 105, 1.08),
    "slow_cold": Corner("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 0, 1.08),

    # headroom crossing: constant-gm current is highest with hot ss devices and a low rppd
    "slow_hot_rbcs": Corner("mos_ss", "res_bcs", "cap_wcs", "hbt_wcs", 105, 1.08),
}


@dataclass(frozen=True)
class Job:
    name: str
    deck: str
    corner: str
    wide_input_switches: bool = False


@dataclass(frozen=True)
class Check:
    figure: str
    low: float = -math.inf
    high: float = math.inf
    corners: tuple = ()

    def applies(self, corner):
        return not self.corners or corner in self.corners

    def passes(self, value):
        return self.low <= value <= self.high

    def describe(self):
        if self.low == -math.inf:
            return f"<= {self.high:g}"
        if self.high == math.inf:
            return f">= {self.low:g}"
        return f"{self.low:g} to {self.high:g}"


SWITCHES = ("sin", "sref", "s1", "s2", "s3")
PREAMP_DEVICES = ("m1", "m2", "ml1", "ml2", "mb1", "mb2", "mt")

TARGETS = {
    "switches": {
        "jobs": [Job(corner, "switches.sp", corner) for corner in ("typical", "slow_cold", "slow_hot")],
        "figures": [f"{switch}_{quantity}" for switch in SWITCHES
                    for quantity in ("resistance_max_ohm", "tau_ns", "overdrive_min_v")]
                   + ["input_tau_ns", "vcmi_v", "vcml_v"],
        "checks": [Check("input_tau_ns", high=0.3)]
                  + [Check(f"{switch}_overdrive_min_v", low=0.13, corners=("slow_cold",)) for switch in SWITCHES]
                  + [Check("vcml_v", low=0.75)],
    },
    "preamp": {
        "jobs": [Job(corner, "preamp.sp", corner) for corner in ("typical", "slow_cold", "slow_hot", "slow_hot_rbcs")],
        "figures": [f"{device}_vds_minus_vdsat_mv" for device in PREAMP_DEVICES]
                   + ["gain", "bandwidth_ghz", "output_level_v", "tail_v", "branch_current_ua"],
        "checks": [Check(f"{device}_vds_minus_vdsat_mv", low=50, corners=("slow_cold", "slow_hot", "slow_hot_rbcs"))
                   for device in PREAMP_DEVICES]
                  + [Check("gain", low=2.3, high=3.3)],
    },
    "sin-width": {
        "jobs": [Job(f"{corner}_{variant}", "sin_width.sp", corner, variant == "wide")
                 for corner in ("typical", "slow_cold") for variant in ("product", "wide")],
        "figures": ["slice1_threshold_mv", "slice15_threshold_mv", "slice1_residual_mv", "slice15_residual_mv",
                    "step_uv"],
        "checks": [Check("slice1_shift_mv", -0.05 * LSB_MV, 0.05 * LSB_MV),
                   Check("slice15_shift_mv", -0.05 * LSB_MV, 0.05 * LSB_MV)],
    },
}


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReviewError("PDK_ROOT is not set")
    ngspice = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    paths = {
        "models": ngspice / "models",
        "osdi": [ngspice / "osdi" / f"{name}.osdi" for name in OSDI],
        "stdcell": Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"),
    }
    missing = [str(path) for path in [paths["models"] / "cornerMOSlv.lib", paths["stdcell"], *paths["osdi"]]
               if not path.is_file()]
    if missing:
        raise ReviewError(f"kit files missing: {', '.join(missing)}")
    return paths


def widen_input_switches(text):
    """Copy of pz_slice with xsinp and xsinn at 8 um, junction areas doubled."""
    pattern = re.compile(r"^(xsin[pn] .*sg13_lv_nmos) w=4u (l=0\.13u ng=1) as=1\.36p ad=1\.36p ps=8\.68u pd=8\.68u$",
                         re.MULTILINE)
    wide, count = pattern.subn(r"\1 w=8u \2 as=2.72p ad=2.72p ps=16.68u pd=16.68u", text)
    if count != 2:
        raise ReviewError(f"expected the two 4 um input switch lines xsinp and xsinn in pz_slice, found {count}")
    return wide


def corner_text(corner, paths, cells):
    models = paths["models"]
    lines = [f".lib {models}/cornerMOSlv.lib {corner.mos}",
             f".lib {models}/cornerRES.lib {corner.res}",
             f".lib {models}/cornerCAP.lib {corner.cap}",
             f".lib {models}/cornerHBT.lib {corner.hbt}",
             f".lib {models}/cornerDIO.lib dio_tt",
             f".include {models}/sg13g2_bondpad.lib",
             f".include {paths['stdcell']}"]
    lines += [f".include {cell}" for cell in cells]
    lines += [f".temp {corner.temp_c:g}",
              f".param vdd={corner.vdd:g}",
              ".options method=gear reltol=1e-4"]
    return "\n".join(lines) + "\n"


def ngspice_failures(log):
    failures = []
    for line in log.splitlines():
        text = line.strip()
        if re.match(r"error\b", text, re.IGNORECASE) or re.search(
                r"failed!|timestep too small|simulation\(s\) aborted|no such vector|cannot recover|transient op|iteration limit", text,
                re.IGNORECASE):
            failures.append(text)
    return failures


def parse_figures(log):
    """Figures echoed by a deck as 'figure name = value'."""
    figures = {}
    for line in log.splitlines():
        if not line.startswith("figure"):
            continue
        match = re.fullmatch(r"figure\s+(\w+)\s*=\s*(\S*)\s*", line)
        if not match:
            raise ReviewError(f"unreadable figure line: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReviewError(f"figure {name} has no number: {text!r}") from None
        if not math.isfinite(value):
            raise ReviewError(f"figure {name} is not finite: {text}")
        if name in figures:
            raise ReviewError(f"figure {name} printed twice")
        figures[name] = value
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReviewError(f"{source}: missing figures {', '.join(missing)}")


def threshold_shifts(product, wide):
    """Move of each slice's transition when the input switches are doubled, in mV."""
    shifts = {}
    for slice_name in ("slice1", "slice15"):
        key = f"{slice_name}_threshold_mv"
        require(product, [key], "product run")
        require(wide, [key], "wide-switch run")
        shifts[f"{slice_name}_shift_mv"] = wide[key] - product[key]
        shifts[f"{slice_name}_shift_lsb"] = shifts[f"{slice_name}_shift_mv"] / LSB_MV
    return shifts


def judge(results, checks):
    """Pass and fail lines for every check at every corner it applies to; a missing figure fails."""
    lines = []
    failed = 0
    for check in checks:
        for corner, figures in results.items():
            if not check.applies(corner):
                continue
            if check.figure not in figures:
                lines.append(f"FAIL {corner}.{check.figure}: missing (limit {check.describe()})")
                failed += 1
                continue
            value = figures[check.figure]
            verdict = "pass" if check.passes(value) else "FAIL"
            failed += verdict == "FAIL"
            lines.append(f"{verdict} {corner}.{check.figure} = {value:.4g} (limit {check.describe()})")
    if not lines:
        raise ReviewError("no check applied to any corner")
    return lines, failed


def run_job(job, folder, paths, target):
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ng_nomodcheck\n" + "".join(f"osdi '{path}'\n" for path in paths["osdi"]))
    cells = [CELLS / f"{name}.spice" for name in SLICE_CELLS]
    if job.wide_input_switches:
        copy = folder / "pz_slice_wide.spice"
        copy.write_text(widen_input_switches(cells[-1].read_text()))
        cells[-1] = copy
    (folder / "corner.spi").write_text(corner_text(CORNERS[job.corner], paths, cells))
    deck = folder / job.deck
    deck.write_text((REVIEW / job.deck).read_text())

    started = time.monotonic()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ReviewError("ngspice is not on PATH") from None
    log = result.stdout + "\n" + result.stderr
    (folder / "ngspice.log").write_text(log)
    failures = ngspice_failures(log)
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {result.returncode}"
        raise ReviewError(f"{job.name}: ngspice failed ({detail}); log in {folder / 'ngspice.log'}")
    figures = parse_figures(result.stdout)
    require(figures, TARGETS[target]["figures"], job.name)
    return figures, time.monotonic() - started


def review(target, runs):
    started = time.monotonic()
    paths = kit_paths()
    stamp = time.strftime("%Y%m%d-%H%M%S")
    run_folder = runs / f"{target}-{stamp}"
    attempt = 1
    while True:
        try:
            run_folder.mkdir(parents=True)
            break
        except FileExistsError:
            attempt += 1
            run_folder = runs / f"{target}-{stamp}-{attempt}"
    jobs = TARGETS[target]["jobs"]
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = {job: pool.submit(run_job, job, run_folder / job.name, paths, target) for job in jobs}
        outcomes = {}
        for job, future in futures.items():
            try:
                outcomes[job] = future.result()
            except ReviewError:
                pool.shutdown(cancel_futures=True)
                raise

    print(f"run folder: {run_folder}")
    for job, (figures, seconds) in outcomes.items():
        for name, value in figures.items():
            print(f"{job.name}.{name} = {value:.6g}")
        print(f"{job.name}.ngspice_s = {seconds:.1f}")

    if target == "sin-width":
        results = {}
        for corner in ("typical", "slow_cold"):
            figures = {job.wide_input_switches: outcomes[job][0] for job in jobs if job.corner == corner}
            results[corner] = threshold_shifts(figures[False], figures[True])
            for name, value in results[corner].items():
                print(f"{corner}.{name} = {value:.4g}")
    else:
        results = {job.corner: outcomes[job][0] for job in jobs}

    lines, failed = judge(results, TARGETS[target]["checks"])
    print("\n".join(lines))
    print(f"review-{target}_s = {time.monotonic() - started:.1f}")
    print(f"review-{target}: {'FAIL' if failed else 'PASS'} ({len(lines) - failed} of {len(lines)} checks met)")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description="Design-review runs of the slice switches, preamp and input switch width.")
    parser.add_argument("target", choices=sorted(TARGETS))
    parser.add_argument("--runs", type=Path, default=REVIEW / "runs", help="folder for the run folders")
    arguments = parser.parse_args()
    try:
        return review(arguments.target, arguments.runs)
    except ReviewError as error:
        print(f"review-{arguments.target}: FAIL: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
