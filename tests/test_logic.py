"""Encoder testbench, reset test and the logic bench script, run in Icarus on copies of the RTL."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic/run.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def copy_project(destination):
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, destination / part, ignore=shutil.ignore_patterns("__pycache__"))
    (destination / "tests" / "faults").mkdir(parents=True)
    shutil.copy(ROOT / "tests/faults/encoder_no_bubble.patch", destination / "tests/faults")
    return destination


def run_bench(root, folder, path=None):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(root / "benches/logic/run.py")],
                          cwd=root, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE)}


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# figure lines
def test_figure_reads_its_own_line():
    text = "clean codes: 16 compared, 0 differ\nlogic.reset_unknowns = 7\nlogic.mismatches = 12\n"
    assert logic.figure(text, "mismatches") == 12
    assert logic.figure(text, "reset_unknowns") == 7


@pytest.mark.parametrize("text", [
    "",
    "logic.mismatches = \n",
    "logic.mismatches = 3x\n",
    "logic.mismatches = -1\n",
    "logic.mismatches = nan\n",
    "mismatches = 0\n",
    "logic.mismatches = 0\nlogic.mismatches = 0\n",
])
def test_figure_rejects_garbled_or_missing_line(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "mismatches")


# good encoder
def test_good_encoder(tmp_path):
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"mismatches": 0, "reset_unknowns": 0}
    assert "clean codes: 16 compared, 0 differ" in result.stdout
    assert "single bubbles: 240 compared, 0 differ" in result.stdout
    assert "random patterns: 2000 compared, 0 differ" in result.stdout
    assert "reset test: 10 cycles checked" in result.stdout


# planted faults
def test_no_bubble_fault_is_counted(tmp_path):
    root = copy_project(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "-i", "tests/faults/encoder_no_bubble.patch"], cwd=root, check=True)
    result = run_bench(root, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    # every bubble two or more places from the edge: 240 less the 58 next to it
    assert "single bubbles: 240 compared, 182 differ" in result.stdout
    assert "clean codes: 16 compared, 0 differ" in result.stdout
    assert figures(result.stdout)["mismatches"] > 182


def test_output_register_without_reset_is_counted(tmp_path):
    root = copy_project(tmp_path / "copy")
    replace(root / "rtl/pz_encoder.sv", "if (!RST_N) Q <= '0;", "if (1'b0) Q <= '0;")
    result = run_bench(root, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    # Q holds the code of a reset stage for one clock, so one check sees four unknown bits
    assert figures(result.stdout)["reset_unknowns"] == 4


# failures of the bench itself
def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_bench(ROOT, tmp_path / "run", path=str(empty))
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "iverilog is not on PATH" in result.stderr


@pytest.mark.parametrize("path, old, new", [
    ("rtl/pz_encoder.sv", "endmodule", ""),
    ("benches/logic/reset_tb.sv", "logic.reset_unknowns = %0d", "logic.reset_unknowns = %0d?"),
    ("benches/logic/encoder_tb.sv", '$display("logic.mismatches', '$write("logic.count'),
], ids=["compile_error", "garbled_output", "missing_output"])
def test_broken_copy_fails(tmp_path, path, old, new):
    root = copy_project(tmp_path / "copy")
    replace(root / path, old, new)
    result = run_bench(root, tmp_path / "run")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
