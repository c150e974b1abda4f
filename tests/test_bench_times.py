# ----------------------------------------------------------------------------
# test_bench_times.py -- wall and CPU time of bench runs
# ----------------------------------------------------------------------------
import os

import pytest

from benches.times import bench_times, main, run_cpu_seconds, run_seconds


def _run(folder, start, end, deck="run.sp", log="run.log"):
    folder.mkdir(parents=True)
    (folder / deck).write_text("*\n")
    (folder / log).write_text("\n")
    os.utime(folder / deck, (start, start))
    os.utime(folder / log, (end, end))


def test_run_seconds_known_answer(tmp_path):
    _run(tmp_path / "spec" / "dco" / "tt", 1000.0, 1125.0)
    _run(tmp_path / "spec" / "loop" / "tt", 1000.0, 1900.0, "header.spice", "command.log")
    rows = bench_times(tmp_path / "spec")
    assert rows == [("dco", "tt", 125.0, None), ("loop", "tt", 900.0, None)]


def test_run_without_log_fails(tmp_path):
    folder = tmp_path / "spec" / "tdc" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("*\n")
    with pytest.raises(FileNotFoundError):
        run_seconds(folder)
    assert bench_times(tmp_path / "spec") == [("tdc", "tt", None, None)]


def test_cpu_from_the_printed_figure(tmp_path):
    deck = tmp_path / "deck"
    deck.mkdir()
    (deck / "post.log").write_text("step_ps = 9.5\ncpu_s = 61.5\n")
    command = tmp_path / "command"
    command.mkdir()
    (command / "command.log").write_text("fit: 13 CPU-s\ncpu_s = 1350\ncpu_per_cycle_s = 9.6\n")
    assert run_cpu_seconds(deck) == pytest.approx(61.5)
    assert run_cpu_seconds(command) == pytest.approx(1350)


def test_garbled_cpu_figure_is_not_read(tmp_path):
    (tmp_path / "post.log").write_text("cpu_s = twelve\ncpu_s_total = 40\n")
    assert run_cpu_seconds(tmp_path) is None


def test_sum_names_runs_without_cpu(tmp_path, capsys):
    _run(tmp_path / "spec" / "dco" / "tt", 1000.0, 1125.0)
    (tmp_path / "spec" / "dco" / "tt" / "post.log").write_text("cpu_s = 120\n")
    _run(tmp_path / "spec" / "dco" / "ss", 1000.0, 1300.0)
    (tmp_path / "spec" / "dco" / "ss" / "post.log").write_text("cpu_s = 240\n")
    _run(tmp_path / "spec" / "tdc" / "tt", 1000.0, 1060.0)
    assert main(tmp_path / "report.json") == 0
    out = capsys.readouterr().out
    assert "sum of bench CPU time: 6.0 CPU-minutes, at least (no cpu_s from 1 runs)" in out
