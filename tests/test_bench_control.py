"""The benches' shared control code (benches/*.ctl), run by ngspice on small decks with known answers."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model.blocks import figures as read_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def ngspice():
    # these checks cannot run without the simulator, and a check that cannot run fails
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def simulate(deck, tmp_path, **params):
    """Run a case deck with some of its parameters changed; return the last value printed under each name."""
    text = (CASES / deck).read_text().replace("../../benches/", f"{ROOT / 'benches'}/")
    for name, value in params.items():
        text, count = re.subn(rf"(?<=[ .]){name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, f"{deck} has no parameter {name}"
    path = tmp_path / deck
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_figures(result.stdout)


# successive approximation of the offset bench

@pytest.mark.parametrize("threshold_mv", [3.21, -7.77, 0.013, 19.3])
def test_sar_finds_a_known_threshold(tmp_path, threshold_mv):
    figures = simulate("sar_toy.sp", tmp_path, thr=f"{threshold_mv}m")
    # nine halvings of the 50 mV bracket leave the midpoint within 0.05 mV
    assert figures["residual_mv"] == pytest.approx(threshold_mv, abs=0.05)


def test_sar_counts_latches_still_regenerating_at_the_read(tmp_path):
    figures = simulate("sar_toy.sp", tmp_path, swing=0.2)
    assert figures["residual_mv"] == pytest.approx(3.21, abs=0.05)
    assert figures["late_decisions"] == 13


@pytest.mark.parametrize("threshold_mv", [3.21, -7.77])
def test_sar_ends_at_a_metastable_input_within_its_window(tmp_path, threshold_mv):
    figures = simulate("sar_toy.sp", tmp_path, thr=f"{threshold_mv}m", window="1m")
    assert figures["residual_mv"] == pytest.approx(threshold_mv, abs=1.0)
    assert figures["metastable_decisions"] >= 1


def test_sar_garbled_decision_prints_nothing(tmp_path):
    figures = simulate("sar_toy.sp", tmp_path, garble=1)
    assert figures["valid"] == 0
    assert "residual_mv" not in figures


def test_sar_decision_of_the_wrong_sign_prints_nothing(tmp_path):
    figures = simulate("sar_toy.sp", tmp_path, flip=1)
    assert figures["valid"] == 0
    assert "residual_mv" not in figures


def test_sar_missing_decision_prints_nothing(tmp_path):
    figures = simulate("sar_toy.sp", tmp_path, lclkon=0)
    assert "residual_mv" not in figures


@pytest.mark.parametrize("threshold_mv", [30, -30])
def test_sar_threshold_outside_the_bracket_prints_nothing(tmp_path, threshold_mv):
    figures = simulate("sar_toy.sp", tmp_path, thr=f"{threshold_mv}m")
    assert "residual_mv" not in figures


# settling window of the start-up bench

def test_settle_of_known_rc(tmp_path):
    figures = simulate("settle_rc.sp", tmp_path)
    assert figures["settle_us"] == pytest.approx(0.1 * math.log(50), abs=0.002)


@pytest.mark.parametrize("tau1, tau2", [("100n", "200n"), ("200n", "100n")])
def test_settle_keeps_the_slower_output_in_both_orders(tmp_path, tau1, tau2):
    figures = simulate("settle_rc.sp", tmp_path, tau1=tau1, tau2=tau2)
    assert figures["settle_us"] == pytest.approx(0.2 * math.log(50), abs=0.002)


@pytest.mark.parametrize("target", [1.05, 0.95])
def test_output_that_never_enters_prints_nothing(tmp_path, target):
    assert "settle_us" not in simulate("settle_rc.sp", tmp_path, target2=target)


def test_output_that_enters_too_late_to_stay_prints_nothing(tmp_path):
    # 0.8 us x ln 50 is 3.1 us after the step, less than the 1 us hold before the run ends
    assert "settle_us" not in simulate("settle_rc.sp", tmp_path, tau2="800n")


# running check of the bias benches

@pytest.mark.parametrize("current", ["10u", "7.6u", "12.4u"])
def test_running_loop_is_accepted(tmp_path, current):
    assert "iref_ua" in simulate("running_toy.sp", tmp_path, iref=current)


@pytest.mark.parametrize("current", ["7.4u", "12.6u", "0", "-10u"])
def test_current_outside_a_quarter_of_design_prints_nothing(tmp_path, current):
    assert "iref_ua" not in simulate("running_toy.sp", tmp_path, iref=current)


# latch regeneration of the decision bench

@pytest.mark.parametrize("tau_ps", [50, 120])
def test_regeneration_known_time_constant(tmp_path, tau_ps):
    figures = simulate("regeneration_toy.sp", tmp_path, tau=f"{tau_ps}p")
    assert figures["tau_latch_ps"] == pytest.approx(tau_ps, rel=0.01)
    # lclk at 30.425 ns, the register's ph1 fall at 33.825 ns
    assert figures["lclk_to_register_ns"] == pytest.approx(3.4, abs=0.005)


def test_regeneration_of_the_wrong_sign_prints_nothing(tmp_path):
    figures = simulate("regeneration_toy.sp", tmp_path, sign=-1)
    assert "tau_latch_ps" not in figures
    assert "lclk_to_register_ns" not in figures
