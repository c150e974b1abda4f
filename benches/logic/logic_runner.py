# ----------------------------------------------------------------------------
# logic_runner.py -- Icarus build, case run and figures of the logic bench
# ----------------------------------------------------------------------------
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

CASES = [
    "cold_start_tt",
    "cold_start_ss",
    "cold_start_ff",
    "reference_above_range",
    "reference_below_range",
    "standby_and_resume",
    "cooling_ramp",
    "drift_at_band_31",
    "feedback_stops",
    "tdc_stuck_in_lock",
    "gain_restarts_after_lost_lock",
    "coarse_bank_stuck",
    "amplitude_never_reached",
    "out_of_range_writes",
    "reset_in_every_state",
]

# The cases run in four Icarus processes side by side. Each group holds 75,000
# to 78,000 reference cycles, by the cycles of each case in the bench's run of
# 2026-12-25 (gain_restarts_after_lost_lock 49,555, drift_at_band_31 39,131,
# cooling_ramp 39,023, coarse_bank_stuck 38,575, the cold starts 35,746 to
# 35,783, tdc_stuck_in_lock 23,425, the rest 147 to 3,269).
GROUPS = (
    ("gain_restarts_after_lost_lock", "tdc_stuck_in_lock", "reset_in_every_state",
     "amplitude_never_reached"),
    ("drift_at_band_31", "cold_start_tt", "reference_above_range"),
    ("cooling_ramp", "cold_start_ss", "reference_below_range", "feedback_stops"),
    ("coarse_bank_stuck", "cold_start_ff", "standby_and_resume", "out_of_range_writes"),
)

RANGE_CASES = ("reference_above_range", "reference_below_range")
WRITE_CASE  = "out_of_range_writes"
RESET_CASE  = "reset_in_every_state"


class LogicError(ValueError):
    pass


# ---------------------------------------------------------------- simulation

def simulate(folder, cases=None):
    """Build the controller in folder and run the cases (every case by default) in one Icarus process.

    Returns the results file; build and simulator logs stay in folder.
    """
    from cocotb_tools.runner import get_runner

    for path in (str(ROOT), str(Path(__file__).resolve().parent)):
        if path not in sys.path:
            sys.path.insert(0, path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "icarus"
    results = folder / "logic_results.jsonl"
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="foscholder_ctrl",
                 build_dir=build, build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "logic_build.log")
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="foscholder_ctrl", build_dir=build,
                    test_dir=build, testcase=cases, seed=1, extra_env={"LOGIC_RESULTS": str(results)},
                    log_file=folder / "logic_sim.log")
    except SystemExit as error:
        # A failed case or a simulator crash; the records say which cases finished.
        print(f"logic: simulator exit {error.code}", file=sys.stderr)
    return results


def simulate_groups(folder, groups=GROUPS):
    """Run each group of cases in its own folder and Icarus process, side by side.

    Returns the groups' results files. Every process is finished and reaped
    before this returns, so the caller's children's CPU time holds theirs.
    """
    from concurrent.futures import ProcessPoolExecutor
    from multiprocessing import get_context

    folders = [Path(folder) / f"group_{number}" for number in range(len(groups))]
    with ProcessPoolExecutor(max_workers=len(groups), mp_context=get_context("spawn")) as pool:
        runs = [pool.submit(simulate, path, list(cases)) for path, cases in zip(folders, groups)]
        return [run.result() for run in runs]


# ---------------------------------------------------------------- figures

def merge_records(paths):
    """The records of several results files, by name; a case in two files raises."""
    records = {}
    for path in paths:
        for name, entry in read_records(path).items():
            if name in records:
                raise LogicError(f"{path}: case {name} recorded in two groups")
            records[name] = entry
    return records


def read_records(path):
    """One JSON record a finished case, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LogicError(f"cannot read {path}: {error}") from error
    records = {}
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError as error:
            raise LogicError(f"{path}:{number}: not a JSON record") from error
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) \
                or not isinstance(entry.get("passed"), bool):
            raise LogicError(f"{path}:{number}: a record needs a name and passed")
        if entry["name"] not in CASES:
            raise LogicError(f"{path}:{number}: unknown case {entry['name']!r}")
        if entry["name"] in records:
            raise LogicError(f"{path}:{number}: case {entry['name']} recorded twice")
        records[entry["name"]] = entry
    return records


def figures(records):
    """failures, out_of_range_flagged and reset_unknowns, with the failed cases by name.

    A case with no record counts as failed. reset_unknowns is None when the
    reset case left no count.
    """
    failed = [name for name in CASES if not records.get(name, {}).get("passed", False)]
    flagged = int(all(records.get(name, {}).get("band_fail") == 1 for name in RANGE_CASES)
                  and records.get(WRITE_CASE, {}).get("ratio_flagged") == 1)
    unknown = records.get(RESET_CASE, {}).get("unknown_bits")
    if unknown is not None and (not isinstance(unknown, int) or unknown < 0):
        raise LogicError(f"reset case count {unknown!r} is not a count")
    return {"failures": len(failed), "failed": failed, "out_of_range_flagged": flagged,
            "reset_unknowns": unknown}
