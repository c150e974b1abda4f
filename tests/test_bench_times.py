# ----------------------------------------------------------------------------
# test_bench_times.py -- wall time of bench runs
# ----------------------------------------------------------------------------
import os

import pytest

from benches.times import bench_times, run_seconds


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
    assert rows == [("dco", "tt", 125.0), ("loop", "tt", 900.0)]


def test_run_without_log_fails(tmp_path):
    folder = tmp_path / "spec" / "tdc" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("*\n")
    with pytest.raises(FileNotFoundError):
        run_seconds(folder)
    assert bench_times(tmp_path / "spec") == [("tdc", "tt", None)]
