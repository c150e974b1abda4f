# ----------------------------------------------------------------------------
# test_ctrl.py -- controller cases in cocotb on Icarus
# ----------------------------------------------------------------------------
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
    "nominal_gains",
    "gear_gains",
    "saturation_step",
    "gear_ends_after_32_near_cycles",
    "lock_after_exact_count",
    "lock_after_short_count",
    "broken_run_restarts_lock_count",
    "loss_after_16_saturated",
    "short_saturation_keeps_lock",
    "loss_at_fine_rail",
    "code_lines_follow_codes",
    "start_sequence",
    "dither_sequence",
    "no_unknown_output_after_reset",
]

SIGMA_DELTA_CASES = ["mean_follows_fraction", "top_code_clamps"]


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


@pytest.mark.parametrize("case", SIGMA_DELTA_CASES)
def test_sigma_delta(sigma_delta_runner, case):
    sigma_delta_runner.test(
        test_module="tests.ctrl.sigma_delta_cases",
        hdl_toplevel="foscholder_sigma_delta",
        testcase=case,
        build_dir=BUILD / "foscholder_sigma_delta",
        test_dir=BUILD / "foscholder_sigma_delta",
    )


def test_every_case_is_listed():
    from tests.ctrl import ctrl_cases, sigma_delta_cases

    def cases(module):
        return {name for name, item in vars(module).items()
                if type(item).__name__ == "TestGenerator"}

    assert cases(ctrl_cases) == set(CTRL_CASES)
    assert cases(sigma_delta_cases) == set(SIGMA_DELTA_CASES)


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
