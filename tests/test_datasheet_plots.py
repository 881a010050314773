"""Datasheet plots, drawn from a synthetic spec folder with known figures."""

import json
import re

import pytest

from pinzel import datasheet_plots as plots
from test_model import ideal
from test_posts import LSB, THRESHOLDS, write_ramp

# sigma and mean (mV) of the residual at each corner; the estimate without autozero is ten times both
OFFSETS = {"typical": (0.5, 0.1), "slow_hot": (1.0, -0.2), "slow_cold": (2.0, 0.3), "fast_cold": (4.0, -0.4)}
# three samples at mean - sigma, mean and mean + sigma have a sample sigma of exactly sigma
SPREAD = (1.0, -1.0, 0.0)


def write_log(folder, residual, noaz):
    folder.mkdir(parents=True)
    lines = ["late_decisions = 0", "metastable_decisions = 0", "vc2_mv = 1.2", "vc3_mv = -0.4"]
    if residual is not None:
        lines += ["gain_o1 = 3.1", f"residual_mv = {residual:.6f}", f"noaz_mv = {noaz:.6f}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_spec(root):
    spec = root / "spec"
    ramp_folder = spec / "ramp" / "typical"
    ramp_folder.mkdir(parents=True)
    thresholds = THRESHOLDS.copy()
    thresholds[3] += 0.5 * LSB
    write_ramp(ramp_folder, thresholds)

    for corner, (sigma, mean) in OFFSETS.items():
        for number, spread in enumerate(SPREAD, start=1):
            residual = mean + spread * sigma
            write_log(spec / "offset" / f"{corner}_sample_{number}", residual, 10 * residual)

    model_folder = spec / "model" / "slow_cold"
    model_folder.mkdir(parents=True)
    (model_folder / "params.json").write_text(json.dumps(ideal()))
    return spec


def run(spec, output, capsys):
    plots.main([str(spec), str(output)])
    return capsys.readouterr().out


def test_plots_and_printed_figures(tmp_path, capsys):
    spec = write_spec(tmp_path)
    output = tmp_path / "plots"
    printed = run(spec, output, capsys)

    for name in (plots.RAMP_PNG, plots.OFFSET_PNG, plots.MODEL_PNG):
        assert (output / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert f"wrote {output / name}" in printed

    offsets = re.findall(r"offset (\w+): 3 samples, residual_mv sigma (\S+) mean (\S+), noaz_mv sigma (\S+) mean (\S+)",
                         printed)
    assert [corner for corner, *_ in offsets] == list(OFFSETS)
    for corner, sigma, mean, noaz_sigma, noaz_mean in offsets:
        assert float(sigma) == pytest.approx(OFFSETS[corner][0], rel=1e-3)
        assert float(mean) == pytest.approx(OFFSETS[corner][1], abs=1e-3)
        assert float(noaz_sigma) == pytest.approx(10 * OFFSETS[corner][0], rel=1e-3)
        assert float(noaz_mean) == pytest.approx(10 * OFFSETS[corner][1], abs=1e-2)

    # one ramp step is 0.126 LSB, so the 0.5 LSB shift reads within 0.15 LSB
    dnl, inl = map(float, re.search(r"max \|DNL\| (\S+) LSB, max \|INL\| (\S+) LSB", printed).groups())
    assert dnl == pytest.approx(0.5, abs=0.15)
    assert inl == pytest.approx(0.5, abs=0.15)

    # an exact 4-bit quantiser gives 25.77 dB on the model's test sine
    assert float(re.search(r"SNDR (\S+) dB", printed)[1]) == pytest.approx(25.77, abs=0.05)


def test_sample_without_residual_fails(tmp_path, capsys):
    spec = write_spec(tmp_path)
    failed = spec / "offset" / "slow_cold_sample_2"
    (failed / "run.log").unlink()
    failed.rmdir()
    write_log(failed, None, None)
    with pytest.raises(SystemExit, match="slow_cold_sample_2/run.log prints no residual_mv"):
        run(spec, tmp_path / "plots", capsys)
    assert not (tmp_path / "plots" / plots.RAMP_PNG).exists()


@pytest.mark.parametrize("damage, message", [
    (lambda spec: (spec / "model" / "slow_cold" / "params.json").unlink(), "no file .*params.json"),
    (lambda spec: (spec / "offset" / "typical_sample_1" / "run.log").unlink(), "no file .*typical_sample_1/run.log"),
    (lambda spec: (spec / "offset" / "fast_cold_sample_3" / "run.log").write_text("residual_mv = nan\nnoaz_mv = 1\n"),
     "not a finite number"),
    (lambda spec: (spec / "offset" / "slow_hot_sample_2").rename(spec / "offset" / "slow_hot_sample_5"), "gaps"),
    (lambda spec: (spec / "ramp" / "typical" / "ramp.dat").unlink(), "no such file"),
    (lambda spec: (spec / "model" / "slow_cold" / "params.json").write_text("[1, 2]"), "one JSON object"),
    (lambda spec: (spec / "model" / "slow_cold" / "params.json").write_text("{\"lsb\": "), "params.json: Expecting"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, damage, message):
    spec = write_spec(tmp_path)
    damage(spec)
    with pytest.raises(SystemExit, match=message):
        run(spec, tmp_path / "plots", capsys)


def test_missing_corner_fails(tmp_path, capsys):
    spec = write_spec(tmp_path)
    for sample in (spec / "offset").glob("fast_cold_sample_*"):
        (sample / "run.log").unlink()
        sample.rmdir()
    with pytest.raises(SystemExit, match="0 samples at fast_cold"):
        run(spec, tmp_path / "plots", capsys)


def test_missing_spec_folder_fails(tmp_path, capsys):
    with pytest.raises(SystemExit, match="no folder"):
        run(tmp_path / "absent", tmp_path / "plots", capsys)
