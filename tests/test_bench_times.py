import os

import pytest

from pinzel.bench_times import bench_times


def make_run(folder, start, end, post=None, files=("run.sp", "run.log")):
    folder.mkdir(parents=True)
    for name, stamp in ((files[0], start), (files[1], end), ("post.log", post)):
        if stamp is not None:
            path = folder / name
            path.write_text("")
            os.utime(path, (stamp, stamp))


@pytest.mark.parametrize("first, second", [(100, 40), (40, 100)])
def test_longest_and_total_in_both_orders(tmp_path, first, second):
    make_run(tmp_path / "offset" / "typical_sample_1", 1000, 1000 + first)
    make_run(tmp_path / "offset" / "typical_sample_2", 2000, 2000 + second)
    make_run(tmp_path / "ramp" / "typical", 0, 2400, post=2450)
    times = bench_times(tmp_path)
    assert times["offset"] == (2, 100, 140)
    assert times["ramp"] == (1, 2450, 2450)


def test_command_bench_from_its_command_and_log(tmp_path):
    make_run(tmp_path / "model" / "slow_hot", 500, 620, files=("command.log.cmd", "command.log"))
    make_run(tmp_path / "model" / "slow_cold", 500, 560, files=("command.log.cmd", "command.log"))
    assert bench_times(tmp_path)["model"] == (2, 120, 180)


def test_command_without_log_fails(tmp_path):
    make_run(tmp_path / "agree" / "typical", 0, None, files=("command.log.cmd", "command.log"))
    with pytest.raises(ValueError, match="no run.sp and run.log"):
        bench_times(tmp_path)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path / "noise" / "typical", 0, None)
    with pytest.raises(ValueError, match="no run.sp and run.log"):
        bench_times(tmp_path)


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no bench folders"):
        bench_times(tmp_path / "spec")
