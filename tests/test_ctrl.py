# ----------------------------------------------------------------------------
# test_ctrl.py -- controller cases in cocotb on Icarus
# ----------------------------------------------------------------------------
import json
import pathlib

import pytest
from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "ctrl"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))

CTRL_CASES = [
    "decode_mid_rise",
    "lagging_feedback_lowers_fine_code",
    "leading_feedback_raises_fine_code",
    "high_gear_gains",
    "low_gear_gains",
    "nominal_gains",
    "saturation_step",
    "gear_steps_down_in_two_stages",
    "reset_returns_to_high_gear",
    "lock_after_exact_count",
    "lock_after_short_count",
    "lock_window_two_steps",
    "broken_run_restarts_lock_count",
    "integrator_drift_restarts_lock_count",
    "loss_after_16_saturated",
    "short_saturation_keeps_lock",
    "no_lock_at_fine_rail",
    "loss_at_fine_rail",
    "preset_fraction_starts_integrator",
    "code_lines_follow_codes",
    "start_sequence",
    "dither_sequence",
    "no_unknown_output_after_reset",
]

SEQUENCE_CASES = [
    "cold_start_order",
    "amplitude_calibration_fails_at_top_code",
    "band_search_above_mid_band",
    "band_search_below_mid_band",
    "band_search_recovers_a_wrong_coarse_trial",
    "band_search_fails_above_range",
    "band_search_fails_below_range",
]

TRACKING_CASES = [
    "gain_measured_at_tt",
    "gain_measured_at_twice_the_fine_lsb",
    "gain_rounds_at_its_edges",
    "gain_fails_on_a_stuck_tdc",
    "gain_restarts_after_lost_lock",
    "loss_of_lock_restarts_gear",
    "drift_swaps_both_ways",
    "drift_waits_for_gain",
    "standby_pin_keeps_codes",
    "standby_bit_keeps_codes",
]

REGISTER_CASES = [
    "registers_reset_values",
    "registers_write_and_read",
    "registers_refuse_illegal_writes",
    "registers_report_lock_and_loss",
]

SIGMA_DELTA_CASES = ["mean_follows_fraction", "top_code_clamps"]

LOCK_CYCLE_CASES = ["lock_cycles_tt", "lock_cycles_ss", "lock_cycles_ff",
                    "lock_cycles_tt_undithered"]


def build(toplevel):
    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES,
        hdl_toplevel=toplevel,
        build_dir=BUILD / toplevel,
        build_args=["-g2012"],
        timescale=("1ns", "1ps"),
        always=True,
    )
    return runner


@pytest.fixture(scope="module")
def ctrl_runner():
    return build("foscholder_ctrl")


@pytest.fixture(scope="module")
def sigma_delta_runner():
    return build("foscholder_sigma_delta")


@pytest.mark.parametrize("case", CTRL_CASES)
def test_ctrl(ctrl_runner, case):
    ctrl_runner.test(
        test_module="tests.ctrl.ctrl_cases",
        hdl_toplevel="foscholder_ctrl",
        testcase=case,
        build_dir=BUILD / "foscholder_ctrl",
        test_dir=BUILD / "foscholder_ctrl",
    )


@pytest.mark.parametrize("case", SEQUENCE_CASES)
def test_sequence(ctrl_runner, case):
    ctrl_runner.test(
        test_module="tests.ctrl.sequence_cases",
        hdl_toplevel="foscholder_ctrl",
        testcase=case,
        build_dir=BUILD / "foscholder_ctrl",
        test_dir=BUILD / "foscholder_ctrl",
    )


@pytest.mark.parametrize("case", TRACKING_CASES)
def test_tracking(ctrl_runner, case):
    ctrl_runner.test(
        test_module="tests.ctrl.tracking_cases",
        hdl_toplevel="foscholder_ctrl",
        testcase=case,
        build_dir=BUILD / "foscholder_ctrl",
        test_dir=BUILD / "foscholder_ctrl",
    )


@pytest.mark.parametrize("case", REGISTER_CASES)
def test_registers(ctrl_runner, case):
    ctrl_runner.test(
        test_module="tests.ctrl.register_cases",
        hdl_toplevel="foscholder_ctrl",
        testcase=case,
        build_dir=BUILD / "foscholder_ctrl",
        test_dir=BUILD / "foscholder_ctrl",
    )


@pytest.mark.parametrize("case", SIGMA_DELTA_CASES)
def test_sigma_delta(sigma_delta_runner, case):
    sigma_delta_runner.test(
        test_module="tests.ctrl.sigma_delta_cases",
        hdl_toplevel="foscholder_sigma_delta",
        testcase=case,
        build_dir=BUILD / "foscholder_sigma_delta",
        test_dir=BUILD / "foscholder_sigma_delta",
    )


# ---------------------------------------------------------------- lock cycle
# Every start runs 150 cycles. A start that has not locked by then, or that
# lost lock, is a miss and is listed. Up to MISSES_ALLOWED misses pass, so
# a rare slow start stays visible without failing the suite.

MISSES_ALLOWED = 5
P90_LIMIT      = 90


@pytest.mark.parametrize("case", LOCK_CYCLE_CASES)
def test_lock_cycles(ctrl_runner, case, capsys):
    from tests.ctrl.phase_model import distribution, lock_summary, miss_text

    results = BUILD / "foscholder_ctrl" / f"{case}.json"
    results.unlink(missing_ok=True)
    ctrl_runner.test(
        test_module="tests.ctrl.lock_cycle_cases",
        hdl_toplevel="foscholder_ctrl",
        testcase=case,
        build_dir=BUILD / "foscholder_ctrl",
        test_dir=BUILD / "foscholder_ctrl",
        extra_env={"LOCK_CYCLE_RESULTS": str(results)},
    )
    run = json.loads(results.read_text())
    records, cycles = run["records"], run["cycles"]
    held, misses = lock_summary(records)
    near, _ = lock_summary([record for record in records
                            if 20 <= round(abs(record["start_error_ps"]), 3) <= 40])

    lines = [f"{case}: {len(held)} of {len(records)} starts locked and held within {cycles} cycles"]
    for label, values in (("all starts", held), ("starts 20 to 40 ps off", near)):
        if values:
            figures = distribution(values)
            lines.append(f"    {label:24s} min {figures['min']:3d}  median {figures['median']:3d}  "
                         f"p90 {figures['p90']:3d}  max {figures['max']:3d} cycles")
    lines += [f"    miss: {miss_text(record, cycles)}" for record in misses] or ["    misses: none"]
    with capsys.disabled():
        print("\n" + "\n".join(lines))

    assert len(records) >= 100
    assert len(misses) <= MISSES_ALLOWED, lines
    assert distribution(held)["p90"] <= P90_LIMIT, lines


def test_every_case_is_listed():
    from tests.ctrl import (ctrl_cases, lock_cycle_cases, register_cases, sequence_cases,
                            sigma_delta_cases, tracking_cases)

    def cases(module):
        return {name for name, item in vars(module).items()
                if type(item).__name__ == "TestGenerator"}

    assert cases(ctrl_cases) == set(CTRL_CASES)
    assert cases(sequence_cases) == set(SEQUENCE_CASES)
    assert cases(tracking_cases) == set(TRACKING_CASES)
    assert cases(register_cases) == set(REGISTER_CASES)
    assert cases(sigma_delta_cases) == set(SIGMA_DELTA_CASES)
    assert cases(lock_cycle_cases) == set(LOCK_CYCLE_CASES)


# ---------------------------------------------------------------- d_cosim build

def test_cosim_build(tmp_path):
    from benches.cosim import build as cosim

    output = cosim.build(tmp_path / "ctrl.vvp", PRESET_FINE=20, LOCK_COUNT=9)
    assert output.stat().st_size > 0
    arguments = cosim.command(tmp_path / "ctrl.vvp", PRESET_FINE=20)
    assert "foscholder_ctrl_cosim.PRESET_FINE=20" in arguments
    with pytest.raises(ValueError):
        cosim.command(tmp_path / "ctrl.vvp", PRESET_FIN=20)


def test_cosim_ports_fit_one_word():
    import re

    text = (ROOT / "benches" / "cosim" / "foscholder_ctrl_cosim.sv").read_text()
    widths = [int(msb) + 1 for msb in re.findall(r"(?:input|output)\s+logic\s+\[(\d+):0\]", text)]
    assert widths and max(widths) <= 32
