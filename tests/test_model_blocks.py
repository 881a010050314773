"""Parameter extraction of the model and agree benches, on synthetic run logs with known answers."""

import math

import numpy as np
import pytest

from model import agree, blocks
from tests.test_decision import STAGE_GAINS, TRACKED, synthetic
from tests.test_posts import write_columns

TAPS = 0.25 + (np.arange(1, 16) - 8) * 0.0125


def setup_in(folder):
    return {"folder": folder, "temp": 27.0, "vdd": 1.2}


def fake_simulation(monkeypatch, text, files=None):
    """blocks.simulate replaced by a run that prints text and writes files into its folder."""
    def simulate(deck, folder, setup, settings=None):
        folder.mkdir(parents=True, exist_ok=True)
        for name, columns in (files or {}).items():
            write_columns(folder / name, columns)
        return blocks.figures(text), text
    monkeypatch.setattr(blocks, "simulate", simulate)


# log reading

def test_figures_reads_numbers_and_keeps_the_last():
    found = blocks.figures("gain = 4.5\nnote = abc\nconversion 3: input 1 V\ngain = 5e-1\n")
    assert found == {"gain": 0.5}


def test_needed_fails_on_a_missing_figure():
    with pytest.raises(blocks.SimulationError, match="tau_latch_ps"):
        blocks.needed({"gain_lclk": 4.0}, ["gain_lclk", "tau_latch_ps"], "run.log")


def test_needed_fails_on_nan():
    with pytest.raises(blocks.SimulationError, match="gain_lclk"):
        blocks.needed({"gain_lclk": math.nan}, ["gain_lclk"], "run.log")


# decks

def test_inline_replaces_relative_includes(tmp_path):
    (tmp_path / "inner.ctl").write_text("let a = 1\n")
    (tmp_path / "deck.sp").write_text("title\n.include inner.ctl\n.include /abs/kit.lib\n.end\n")
    assert blocks.inline(tmp_path / "deck.sp") == ["title", "let a = 1", ".include /abs/kit.lib", ".end"]


def test_probes_into_the_drawn_slice_are_flattened():
    nets = {"xlatch_op", "xlatch_xp", "ap", "o2p"}
    assert blocks.flatten_probes("let sa = v(xslice.xlatch.op)", nets) == "let sa = v(xslice.xlatch_op)"
    assert blocks.flatten_probes("rlxp xlone.xlatch.xp vdd 250", nets) == "rlxp xlone.xlatch_xp vdd 250"
    # a net of the slice itself, one level down, and a capacitor's parameter stay as they are
    assert blocks.flatten_probes("v(xadc.xslice8.ap)", nets) == "v(xadc.xslice8.ap)"
    assert blocks.flatten_probes("@c.xcopy1.c1[capacitance]", nets) == "@c.xcopy1.c1[capacitance]"


def test_slice_nets_fails_without_the_slice(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt pz_bias VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match="no pz_slice"):
        blocks.slice_nets(tmp_path / "cells.spice")


def test_unknown_setting_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "slice_nets", lambda netlist: set())
    with pytest.raises(ValueError, match="no control line for missing"):
        blocks.simulate("agree.sp", tmp_path, {"netlist": None}, {"missing": 1})


# ladder

def ladder_log(rest, at_lclk):
    lines = [f"tap_rest_{j} = {value}" for j, value in enumerate(rest, start=1)]
    lines += [f"tap_lclk_{j} = {value}" for j, value in enumerate(at_lclk, start=1)]
    return "\n".join(lines)


def input_ac(delay=0.3e-9, gain=0.9):
    frequency = np.logspace(7, 9, 101)
    return {"frequency": frequency, "across": gain * np.exp(-2j * np.pi * frequency * delay)}


def test_ladder_thresholds_kick_and_input_network(tmp_path, monkeypatch):
    # lower taps pushed up 1 mV, upper taps down 1 mV at lclk: every pair closes by 2 mV
    push = np.where(np.arange(1, 16) < 8, 1e-3, np.where(np.arange(1, 16) > 8, -1e-3, 0))
    fake_simulation(monkeypatch, ladder_log(TAPS, TAPS + push), {"input_ac.dat": input_ac()})
    params = blocks.ladder(tmp_path / "ladder", setup_in(tmp_path))
    assert params["thresholds"] == pytest.approx((np.arange(1, 16) - 8) * 0.025)
    assert params["kick"][0] == pytest.approx(2e-3)
    assert params["kick"][14] == pytest.approx(-2e-3)
    assert params["kick"][7] == pytest.approx(0)
    assert params["input_gain"] == pytest.approx(0.9, rel=1e-4)
    assert params["input_delay"] == pytest.approx(0.3e-9, rel=1e-3)


def test_ladder_fails_on_a_missing_tap(tmp_path, monkeypatch):
    text = ladder_log(TAPS, TAPS).replace("tap_lclk_15 = ", "tap_lclk_15 is ")
    fake_simulation(monkeypatch, text, {"input_ac.dat": input_ac()})
    with pytest.raises(blocks.SimulationError, match="tap_lclk_15"):
        blocks.ladder(tmp_path / "ladder", setup_in(tmp_path))


def test_ladder_fails_on_a_failed_measure(tmp_path, monkeypatch):
    at_lclk = TAPS.copy()
    at_lclk[3] = -1
    fake_simulation(monkeypatch, ladder_log(TAPS, at_lclk), {"input_ac.dat": input_ac()})
    with pytest.raises(blocks.SimulationError, match="not above ground"):
        blocks.ladder(tmp_path / "ladder", setup_in(tmp_path))


# slice

REGENERATION = "tau_latch_ps = 80\nlclk_to_register_ns = 2.8\n"


def fake_decision(monkeypatch, text=REGENERATION, **changes):
    """The decision bench's run replaced by a log of text and synthetic waveform files."""
    def simulate(deck, folder, setup, settings=None):
        folder.mkdir(parents=True, exist_ok=True)
        synthetic(folder, **changes)
        return blocks.figures(text), text
    monkeypatch.setattr(blocks, "simulate", simulate)


def test_decision_memory_gain_and_regeneration(tmp_path, monkeypatch):
    # the middle slice's memory after each previous input: the mean of its two test signs
    memory = {(8, 2): 1e-3, (8, 7): 3e-3, (8, 4): -1e-3, (8, 9): -2e-3, (8, 3): -0.5e-3, (8, 5): 4e-3,
              (8, 8): 2e-3, (1, 9): 5e-3}
    fake_decision(monkeypatch, memory=memory, stage_gains={8: {"gain_preamp2": 2.9}})
    params = blocks.decision(tmp_path / "decision", setup_in(tmp_path))
    chain = np.prod(list(STAGE_GAINS.values())) * 2.9 / STAGE_GAINS["gain_preamp2"]
    assert params["gain_lclk"] == pytest.approx(TRACKED * chain, rel=1e-6)
    assert params["memory_inputs"] == [-0.3, -0.2, 0.0, 0.2, 0.3]
    assert params["memory_shifts"] == pytest.approx([3e-3, -0.25e-3, 0.0, 2e-3, -1.5e-3], abs=1e-9)
    assert params["tau_latch"] == pytest.approx(80e-12)
    assert params["time_to_register"] == pytest.approx(2.8e-9)
    assert params["latch_decided"] == pytest.approx(0.6)


def test_decision_with_a_wrong_decision_of_the_middle_slice_fails(tmp_path, monkeypatch):
    fake_decision(monkeypatch, flipped=[(8, 9)])
    with pytest.raises(blocks.SimulationError, match="wrong decisions on slice 8"):
        blocks.decision(tmp_path / "decision", setup_in(tmp_path))


def test_decision_takes_the_middle_slice_whatever_an_end_slice_decides(tmp_path, monkeypatch):
    fake_decision(monkeypatch, flipped=[(15, 9)])
    assert blocks.decision(tmp_path / "decision", setup_in(tmp_path))["gain_lclk"] > 0


def test_decision_without_its_waveforms_fails(tmp_path, monkeypatch):
    def simulate(deck, folder, setup, settings=None):
        folder.mkdir(parents=True, exist_ok=True)
        return blocks.figures(REGENERATION), REGENERATION
    monkeypatch.setattr(blocks, "simulate", simulate)
    with pytest.raises(blocks.SimulationError, match="decision.dat"):
        blocks.decision(tmp_path / "decision", setup_in(tmp_path))


def test_decision_without_regeneration_fails(tmp_path, monkeypatch):
    fake_decision(monkeypatch, text="tau_latch_ps = 80\n")
    with pytest.raises(blocks.SimulationError, match="lclk_to_register_ns"):
        blocks.decision(tmp_path / "decision", setup_in(tmp_path))


def test_injection_is_the_threshold_in_volts(tmp_path, monkeypatch):
    fake_simulation(monkeypatch, "residual_mv = -2.5\n")
    assert blocks.injection(tmp_path / "injection", setup_in(tmp_path)) == {"injection": pytest.approx(-2.5e-3)}


def test_injection_without_a_threshold_fails(tmp_path, monkeypatch):
    fake_simulation(monkeypatch, "late_decisions = 0\n")
    with pytest.raises(blocks.SimulationError, match="residual_mv"):
        blocks.injection(tmp_path / "injection", setup_in(tmp_path))


def test_latch_offset_estimate(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    # the latch pair is 6 um by 0.5 um: sqrt(2) 3.9 mV um / sqrt(3 um2) over a gain of 2
    assert blocks.latch_offset_sigma(2.0) == pytest.approx(math.sqrt(2) * 3.9e-3 / math.sqrt(3) / 2)


def test_latch_offset_without_the_kit_coefficient_fails(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text("* nothing here\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="delvto_mm"):
        blocks.latch_offset_sigma(2.0)


# agree

def test_agree_search_reads_its_levels(tmp_path, monkeypatch):
    text = "level_6 = -0.05\nlevel_7 = -0.025\nlate_pauses = 0\nunsettled_decisions = 1\n"
    fake_simulation(monkeypatch, text)
    levels, unsettled = agree.search(6, 7, setup_in(tmp_path))
    assert levels == [-0.05, -0.025]
    assert unsettled == 1


def test_agree_search_without_a_level_fails(tmp_path, monkeypatch):
    text = "comparator 7: the level is outside its bracket\nlevel_6 = -0.05\nlate_pauses = 0\nunsettled_decisions = 0\n"
    fake_simulation(monkeypatch, text)
    with pytest.raises(blocks.SimulationError, match="level_7"):
        agree.search(6, 7, setup_in(tmp_path))


def test_agree_search_paused_away_from_its_instant_fails(tmp_path, monkeypatch):
    text = "level_6 = -0.05\nlevel_7 = -0.025\nlate_pauses = 3\nunsettled_decisions = 0\n"
    fake_simulation(monkeypatch, text)
    with pytest.raises(blocks.SimulationError, match="paused away from its instant 3 times"):
        agree.search(6, 7, setup_in(tmp_path))


def fake_ngspice(tmp_path, monkeypatch, log, code=0):
    """blocks.simulate with ngspice replaced by a script that prints log and exits with code."""
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\ncat <<'END'\n{log}\nEND\nexit {code}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pz_slice VDD VSS\n.ends pz_slice\n")
    setup = {"header": tmp_path / "header.spice", "netlist": netlist, "stdcells": tmp_path / "cells.spice"}
    return lambda: blocks.simulate("agree.sp", tmp_path / "run", setup, {"first": 2, "last": 3})


def test_simulate_reads_figures_and_narrows_the_deck(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, "level_2 = -0.15\nlevel_3 = -0.125")
    found, _ = run()
    assert found == {"level_2": -0.15, "level_3": -0.125}
    deck = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert "let first = 2" in deck and "let last = 3" in deck
    assert ".include agree.ctl" not in deck


def test_simulate_fails_on_an_error_line(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, "Error: no such vector v(d3)\nlevel_2 = -0.15")
    with pytest.raises(blocks.SimulationError, match="no such vector"):
        run()


def test_simulate_fails_on_a_crash(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, "level_2 = -0.15", code=1)
    with pytest.raises(blocks.SimulationError, match="exited with 1"):
        run()
