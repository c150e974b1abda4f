# ----------------------------------------------------------------------------
# logic.py -- logic bench: controller RTL against its twin
# ----------------------------------------------------------------------------
import os
import sys
import time
from pathlib import Path

# The cocotb cases and their runner sit in benches/logic/, which this module's
# name hides from the package, so they are imported from their folder.
sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from logic_runner import LogicError, figures, merge_records, simulate_groups
from measure.waveform import emit, process_cpu_seconds
from model.logic_plant import load_setting

ROOT  = Path(__file__).resolve().parents[1]
PLAIN = ("name", "passed", "cycles", "mismatch_cycles", "problems")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    results = simulate_groups(folder)
    try:
        records = merge_records(results)
        result = figures(records)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for corner in ("tt", "ss", "ff"):
        setting = load_setting(ROOT / "tests" / "cases" / f"logic_corner_{corner}.toml")
        for part, run in setting.runs.items():
            print(f"logic: {corner} {part} from {run}")
    for name, entry in records.items():
        facts = ", ".join(f"{key} {value}" for key, value in entry.items() if key not in PLAIN)
        print(f"logic: {name} {'passed' if entry['passed'] else 'FAILED'} in "
              f"{entry.get('cycles', 0)} cycles, {entry.get('mismatch_cycles', 0)} off the twin; "
              f"{facts}")
        for line in entry.get("problems", []):
            print(f"logic:     {line}")
    print("logic: failed cases: " + (", ".join(result["failed"]) or "none"))
    print(f"logic: {len(records)} cases in {time.monotonic() - started:.1f} s wall")

    emit("failures", result["failures"])
    emit("out_of_range_flagged", result["out_of_range_flagged"])
    if result["reset_unknowns"] is None:
        print("logic: the reset case left no count of unknown bits", file=sys.stderr)
        return 1
    emit("reset_unknowns", result["reset_unknowns"])
    emit("cpu_s", process_cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
