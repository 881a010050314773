import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "pz_encoder.sv"
BENCHES = Path(__file__).resolve().parent
TESTBENCHES = {"encoder_tb.sv": "mismatches", "reset_tb.sv": "reset_unknowns"}


class BenchError(Exception):
    pass


def figure(text, name):
    """The one `logic.NAME = count` line of a testbench's output."""
    values = re.findall(rf"^logic\.{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line 'logic.{name} = N', found {len(values)}")
    return int(values[0])


def simulate(testbench, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    stem = Path(testbench).stem
    image = folder / f"{stem}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(RTL), str(BENCHES / testbench)],
        capture_output=True, text=True)
    (folder / f"{stem}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench}:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {testbench}:\n{run.stderr}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    try:
        for testbench, name in TESTBENCHES.items():
            output = simulate(testbench, folder)
            count = figure(output, name)
            lines += [line for line in output.splitlines()
                      if line and " = " not in line and "$finish" not in line]
            lines.append(f"{name} = {count}")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
