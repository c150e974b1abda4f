# ----------------------------------------------------------------------------
# times.py -- wall time of every bench run of a sign-off
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

STARTS = ("run.sp", "header.spice")
ENDS = ("run.log", "command.log")


def run_seconds(folder):
    """Seconds from a run's deck being written to its log's last write."""
    start = [folder / name for name in STARTS if (folder / name).exists()]
    end = [folder / name for name in ENDS if (folder / name).exists()]
    if not start or not end:
        raise FileNotFoundError(f"{folder}: no deck or no log")
    return os.path.getmtime(end[0]) - os.path.getmtime(start[0])


def bench_times(spec_folder):
    """(bench, run, seconds) for every run folder under spec/BENCH/RUN.

    A run with no deck or no log gets None.
    """
    rows = []
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            try:
                rows.append((bench.name, run.name, run_seconds(run)))
            except FileNotFoundError:
                rows.append((bench.name, run.name, None))
    return rows


def main(report):
    spec_folder = Path(report).parent / "spec"
    if not spec_folder.is_dir():
        print(f"bench times: no run folders under {spec_folder}")
        return 1
    rows = bench_times(spec_folder)
    print("---- wall time of each bench run")
    totals = {}
    for bench, run, seconds in rows:
        if seconds is None:
            print(f"{bench:10s} {run:22s}  no deck or no log")
            continue
        print(f"{bench:10s} {run:22s} {seconds:8.0f} s")
        totals[bench] = totals.get(bench, 0.0) + seconds
    for bench, seconds in totals.items():
        print(f"{bench:10s} {'all runs':22s} {seconds:8.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
