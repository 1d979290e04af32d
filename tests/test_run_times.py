import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import run_times  # noqa: E402


def make_run(folder, seconds, command=False):
    folder.mkdir(parents=True)
    start = "command.log.cmd" if command else "run.log.cmd"
    (folder / start).write_text("ngspice -b run.sp\n")
    line = f"process_cpu_s = {seconds}" if command else f"deck_cpu_s = {seconds}"
    (folder / start[:-len(".cmd")]).write_text(f"figure = 1\n{line}\n")


def test_seconds_add_up_per_bench_and_fault(tmp_path):
    make_run(tmp_path / "spec" / "wordmap" / "tt", 60)
    make_run(tmp_path / "spec" / "wordmap" / "slow", 120.5)
    make_run(tmp_path / "spec" / "slicer" / "tt" / "sample3", 30)
    make_run(tmp_path / "spec" / "lane" / "tt", 1800, command=True)
    make_run(tmp_path / "faults" / "ctle_degeneration_res" / "run" / "spec" / "model" / "tt", 300, command=True)
    make_run(tmp_path / "faults" / "clean-spec" / "run" / "spec" / "ctle_ac" / "tt", 7)
    # The fault's own signoff call logs no CPU line; its runs lie below it.
    call = tmp_path / "faults" / "ctle_degeneration_res"
    (call / "run.log.cmd").write_text("signoff run signoff/rx.toml --only =spec\n")
    (call / "run.log").write_text("OPEN spec\n")
    assert run_times.run_seconds(tmp_path) == {
        "wordmap": pytest.approx(180.5), "slicer": 30, "lane": 1800, "fault ctle_degeneration_res": 300,
        "clean ctle_ac": 7}


def test_the_last_line_of_a_log_counts(tmp_path):
    folder = tmp_path / "spec" / "lane" / "tt"
    make_run(folder, 10, command=True)
    (folder / "command.log").write_text("process_cpu_s = 10\nprocess_cpu_s = 25\n")
    assert run_times.run_seconds(tmp_path) == {"lane": 25}


def test_a_run_without_its_line_or_in_an_unknown_place_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_times.run_seconds(tmp_path / "absent")
    with pytest.raises(run_times.RunTimeError):
        run_times.run_seconds(tmp_path)
    make_run(tmp_path / "spec" / "ctle_ac" / "tt", 5)
    folder = tmp_path / "spec" / "slicer" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x\n")
    (folder / "run.log").write_text("deck_cpu_s = \n")
    with pytest.raises(run_times.RunTimeError, match="spec/slicer/tt"):
        run_times.run_seconds(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(run_times.RunTimeError):
        run_times.run_seconds(tmp_path)
    with pytest.raises(run_times.RunTimeError):
        run_times.run_name(("elsewhere", "ctle_ac", "tt"))


def rows_by_item(rows):
    return {item: (value, ceiling) for item, value, ceiling in rows}


def test_every_run_falls_in_one_item(tmp_path):
    seconds = {"lane": 600, "model": 300, "th_quad_noise": 60, "slicer_dc": 120, "ctle_ac": 30, "div5_start": 90,
               "fault ctle_degeneration_res": 240, "fault ctle_degeneration_cap": 12, "reset": 6,
               "clean ctle_ac": 18}
    rows, total = run_times.budget(seconds, total_seconds=1560)
    items = rows_by_item(rows)
    assert items["lane bench"] == (10, 33)
    assert items["model bench"] == (5, 24)
    assert items["the record's block decks in their own benches"] == (3, 12)
    assert items["every other block bench"] == (2, 15)
    assert items["hmargin fault"] == (4, 24)
    assert items["reset bench and the ctle fault"] == (0.3, 1)
    assert items["the faults' clean runs"][0] == pytest.approx(0.3)
    assert items["signoff's own processes and the posts"][0] == pytest.approx(26 - 24.6)
    assert items["flow and the quad's configuration, counted at their ceiling"] == (21, 21)
    assert total == pytest.approx(26 + 21)


def test_runs_beyond_the_total_or_an_unknown_fault_fail():
    with pytest.raises(run_times.RunTimeError):
        run_times.budget({"lane": 600, "model": 300}, total_seconds=600)
    with pytest.raises(run_times.RunTimeError, match="nofault"):
        run_times.budget({"fault nofault": 60}, total_seconds=600)


def test_the_printed_table_marks_an_item_over_its_ceiling(tmp_path, capsys):
    make_run(tmp_path / "spec" / "wordmap" / "tt", 400)
    make_run(tmp_path / "spec" / "pi_step" / "tt", 120)
    run_times.main(tmp_path, 600)
    lines = capsys.readouterr().out.splitlines()
    wordmap = next(line for line in lines if line.startswith("wordmap "))
    pi_step = next(line for line in lines if line.startswith("pi_step "))
    assert "6.7" in wordmap and "over its ceiling" in wordmap
    assert "2.0" in pi_step and "over" not in pi_step
