import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import run_times  # noqa: E402


def make_run(folder, start_name, seconds):
    folder.mkdir(parents=True)
    start = folder / start_name
    start.write_text("ngspice -b run.sp\n")
    log = folder / start_name[:-len(".cmd")]
    log.write_text("done\n")
    os.utime(start, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_minutes_add_up_per_bench(tmp_path):
    make_run(tmp_path / "wordmap" / "tt", "run.log.cmd", 60)
    make_run(tmp_path / "wordmap" / "slow", "run.log.cmd", 120)
    make_run(tmp_path / "lane" / "tt", "command.log.cmd", 1800)
    assert run_times.run_minutes(tmp_path) == {"wordmap": pytest.approx(3.0), "lane": pytest.approx(30.0)}


def test_a_missing_log_or_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_times.run_minutes(tmp_path / "absent")
    with pytest.raises(ValueError):
        run_times.run_minutes(tmp_path)
    folder = tmp_path / "slicer" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x\n")
    with pytest.raises(FileNotFoundError):
        run_times.run_minutes(tmp_path)


def test_a_log_older_than_its_start_fails(tmp_path):
    make_run(tmp_path / "ctle_ac" / "tt", "run.log.cmd", -5)
    with pytest.raises(ValueError):
        run_times.run_minutes(tmp_path)
