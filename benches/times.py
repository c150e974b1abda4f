# ----------------------------------------------------------------------------
# times.py -- wall and CPU time of every bench run of a sign-off
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

STARTS = ("run.sp", "header.spice")
ENDS = ("run.log", "command.log")
FIGURES = ("post.log", "command.log")
CPU_FIGURE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def run_seconds(folder):
    """Seconds from a run's deck being written to its log's last write."""
    start = [folder / name for name in STARTS if (folder / name).exists()]
    end = [folder / name for name in ENDS if (folder / name).exists()]
    if not start or not end:
        raise FileNotFoundError(f"{folder}: no deck or no log")
    return os.path.getmtime(end[0]) - os.path.getmtime(start[0])


def run_cpu_seconds(folder):
    """The cpu_s figure that a run printed, or None."""
    for name in FIGURES:
        path = folder / name
        if path.exists():
            found = CPU_FIGURE.findall(path.read_text(errors="replace"))
            if found:
                return float(found[-1])
    return None


def bench_times(spec_folder):
    """(bench, run, wall seconds, CPU seconds) for every run folder under spec/BENCH/RUN.

    A run with no deck or no log gets None for its wall time, and one that
    printed no cpu_s gets None for its CPU time.
    """
    rows = []
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            try:
                seconds = run_seconds(run)
            except FileNotFoundError:
                seconds = None
            rows.append((bench.name, run.name, seconds, run_cpu_seconds(run)))
    return rows


def main(report):
    spec_folder = Path(report).parent / "spec"
    if not spec_folder.is_dir():
        print(f"bench times: no run folders under {spec_folder}")
        return 1
    rows = bench_times(spec_folder)
    print("---- wall and CPU time of each bench run")
    totals = {}
    unknown = 0
    for bench, run, seconds, cpu in rows:
        wall = "no deck or log" if seconds is None else f"{seconds:8.0f} s"
        used = "no cpu_s" if cpu is None else f"{cpu:8.0f} CPU-s"
        print(f"{bench:10s} {run:22s} {wall:>14s} {used:>14s}")
        wall_total, cpu_total = totals.get(bench, (0.0, 0.0))
        totals[bench] = (wall_total + (seconds or 0.0), cpu_total + (cpu or 0.0))
        unknown += cpu is None
    for bench, (seconds, cpu) in totals.items():
        print(f"{bench:10s} {'all runs':22s} {seconds:8.0f} s {cpu:8.0f} CPU-s")
    cpu = sum(cpu for _, cpu in totals.values())
    bound = f", at least (no cpu_s from {unknown} runs)" if unknown else ""
    print(f"sum of bench CPU time: {cpu / 60:.1f} CPU-minutes{bound}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
