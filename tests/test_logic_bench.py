# ----------------------------------------------------------------------------
# test_logic_bench.py -- figures of the logic bench
# ----------------------------------------------------------------------------
import json
import re
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from logic_runner import CASES as BENCH_CASES
from logic_runner import GROUPS, LogicError, figures, merge_records, read_records


@pytest.fixture
def passed():
    return read_records(CASES / "logic_results_pass.jsonl")


def test_all_passed(passed):
    result = figures(passed)
    assert (result["failures"], result["out_of_range_flagged"], result["reset_unknowns"]) == (0, 1, 0)


def test_failed_and_missing_cases_count(passed):
    passed["reset_in_every_state"].update(passed=False, unknown_bits=3)
    del passed["cooling_ramp"]
    result = figures(passed)
    assert result["failures"] == 2
    assert result["failed"] == ["cooling_ramp", "reset_in_every_state"]
    assert result["reset_unknowns"] == 3


@pytest.mark.parametrize("case, key", [("reference_above_range", "band_fail"),
                                       ("reference_below_range", "band_fail"),
                                       ("out_of_range_writes", "ratio_flagged")])
def test_each_part_of_the_range_flag(passed, case, key):
    passed[case][key] = 0
    assert figures(passed)["out_of_range_flagged"] == 0


def test_no_reset_record_leaves_no_count(passed):
    del passed["reset_in_every_state"]
    assert figures(passed)["reset_unknowns"] is None


def test_garbled_results_raise(tmp_path):
    with pytest.raises(LogicError):
        read_records(CASES / "logic_results_garbled.jsonl")
    with pytest.raises(LogicError):
        read_records(tmp_path / "absent.jsonl")
    record = json.dumps({"name": "cold_start_xx", "passed": True})
    (tmp_path / "unknown.jsonl").write_text(record + "\n")
    with pytest.raises(LogicError):
        read_records(tmp_path / "unknown.jsonl")
    record = json.dumps({"name": "cold_start_tt", "passed": True})
    (tmp_path / "twice.jsonl").write_text(record + "\n" + record + "\n")
    with pytest.raises(LogicError):
        read_records(tmp_path / "twice.jsonl")


def test_bad_reset_count_raises(passed):
    passed["reset_in_every_state"]["unknown_bits"] = -1
    with pytest.raises(LogicError):
        figures(passed)


def test_every_case_is_run():
    text = (ROOT / "benches" / "logic" / "logic_cases.py").read_text()
    tests = re.findall(r"@cocotb\.test\(\)\nasync def (\w+)\(dut\)", text)
    assert sorted(tests) == sorted(BENCH_CASES)


def test_groups_hold_every_case_once():
    cases = [name for group in GROUPS for name in group]
    assert sorted(cases) == sorted(BENCH_CASES)
    assert len(cases) == len(set(cases))


def test_merged_groups(tmp_path):
    lines = (CASES / "logic_results_pass.jsonl").read_text().splitlines()
    (tmp_path / "a.jsonl").write_text("\n".join(lines[:5]) + "\n")
    (tmp_path / "b.jsonl").write_text("\n".join(lines[5:]) + "\n")
    merged = merge_records([tmp_path / "b.jsonl", tmp_path / "a.jsonl"])
    assert merged == read_records(CASES / "logic_results_pass.jsonl")
    (tmp_path / "c.jsonl").write_text(lines[0] + "\n")
    with pytest.raises(LogicError):
        merge_records([tmp_path / "a.jsonl", tmp_path / "c.jsonl"])
    with pytest.raises(LogicError):
        merge_records([tmp_path / "a.jsonl", tmp_path / "absent.jsonl"])
