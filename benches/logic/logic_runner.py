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

RANGE_CASES = ("reference_above_range", "reference_below_range")
WRITE_CASE  = "out_of_range_writes"
RESET_CASE  = "reset_in_every_state"


class LogicError(ValueError):
    pass


# ---------------------------------------------------------------- simulation

def simulate(folder, cases=None):
    """Build the controller and run the cases (every case by default) in one Icarus process.

    Returns the results file; build and simulator logs stay in folder.
    """
    from cocotb_tools.runner import get_runner

    for path in (str(ROOT), str(Path(__file__).resolve().parent)):
        if path not in sys.path:
            sys.path.insert(0, path)
    folder = Path(folder)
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


# ---------------------------------------------------------------- figures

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
