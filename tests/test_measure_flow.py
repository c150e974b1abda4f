# ----------------------------------------------------------------------------
# test_measure_flow.py -- flow report parsing
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.flow import (antenna_count, corner_timing, derate_pct, distinct_paths,
                          layout_drc_count, read_text, route_drc_count)
from measure.waveform import MeasurementError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def path_block(start, kind, slack, group="clk_ref"):
    return (f"Startpoint: {start} (rising edge-triggered flip-flop clocked by clk_ref)\n"
            f"Endpoint: out_reg[0]$_DFF_PN0_\n"
            f"          (rising edge-triggered flip-flop clocked by clk_ref)\n"
            f"Path Group: {group}\n"
            f"Path Type: {kind}\n\n"
            f"             {slack:.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n")


def timing_log(setup_slacks, hold_slack=0.25, corner="fast"):
    head = (f"corner {corner}\n"
            "Found 0 unannotated drivers.\n"
            f"worst slack max {min(setup_slacks):.4f}\n"
            f"worst slack min {hold_slack:.4f}\n"
            "tns max -4.0000\n"
            "max slew violation count 0\n"
            "max cap violation count 0\n")
    blocks = [path_block(f"a{index}_reg", "max", slack) for index, slack in enumerate(setup_slacks)]
    return head + "".join(blocks) + path_block("h_reg", "min", hold_slack)


# ---------------------------------------------------------------- timing

def test_corner_from_report():
    result = corner_timing(case("timing_slow.log"), "slow")
    assert result.setup_ns == pytest.approx(-23.2894)
    assert result.hold_ns == pytest.approx(0.2913)
    assert result.electrical == {"max slew": 0, "max cap": 0}
    worst = result.worst("setup")
    assert worst.start == "tdc_sample[2]$_DFF_NN0_"
    assert worst.end == "sigma_delta.code[3]$_DFF_PN0_"
    assert result.worst("hold").kind == "hold"


def test_setup_and_hold_not_swapped():
    result = corner_timing(timing_log([-1.5], hold_slack=0.25), "fast")
    assert (result.setup_ns, result.hold_ns) == (pytest.approx(-1.5), pytest.approx(0.25))

    swapped = case("timing_slow.log").replace("worst slack max -23.2894", "worst slack max 0.2913")
    swapped = swapped.replace("worst slack min 0.2913", "worst slack min -23.2894")
    with pytest.raises(MeasurementError):
        corner_timing(swapped, "slow")


@pytest.mark.parametrize("slacks", [[-1.0, -3.0], [-3.0, -1.0]])
def test_worst_path_either_order(slacks):
    result = corner_timing(timing_log(slacks), "fast")
    assert result.worst("setup").slack == pytest.approx(-3.0)
    assert distinct_paths(result.paths, 1)[0].slack == pytest.approx(-3.0)


def test_distinct_paths_one_a_register_group():
    paths = corner_timing(timing_log([-2.0, -1.0]), "fast").paths
    paths[1].start = "a0_reg"
    assert [path.slack for path in distinct_paths(paths, 5)] == [-2.0, 0.25]


@pytest.mark.parametrize("change", [
    ("corner slow", "corner fast"),
    ("worst slack max -23.2894", "worst slack max -23.2x94"),
    ("max cap violation count 0\n", ""),
    ("Path Type: max", "Path Type: both"),
])
def test_garbled_timing_fails(change):
    with pytest.raises(MeasurementError):
        corner_timing(case("timing_slow.log").replace(*change), "slow")


def test_truncated_timing_fails():
    text = case("timing_slow.log")
    with pytest.raises(MeasurementError):
        corner_timing(text[: len(text) // 2], "slow")


def test_error_in_session_fails():
    with pytest.raises(MeasurementError):
        corner_timing(case("timing_slow.log") + "[ERROR STA-0001] read_spef failed\n", "slow")


# ---------------------------------------------------------------- violations

def test_route_drc_count():
    assert route_drc_count(case("route_drc_two.rpt"), case("route_two.log")) == 2
    assert route_drc_count("", case("route_clean.log")) == 0


def test_route_drc_report_against_log():
    with pytest.raises(MeasurementError):
        route_drc_count("", case("route_two.log"))
    with pytest.raises(MeasurementError):
        route_drc_count(case("route_drc_two.rpt"), case("route_clean.log"))
    with pytest.raises(MeasurementError):
        route_drc_count(case("route_drc_two.rpt"), "no count here\n")


def test_route_drc_garbled_fails():
    garbled = case("route_drc_two.rpt").replace("bbox =", "box at")
    with pytest.raises(MeasurementError):
        route_drc_count(garbled, case("route_two.log"))


def test_antenna_count():
    assert antenna_count(case("antenna_one.rpt"), case("route_antenna_one.log")) == 1
    assert antenna_count("", case("route_clean.log")) == 0
    with pytest.raises(MeasurementError):
        antenna_count("", case("route_antenna_one.log"))
    with pytest.raises(MeasurementError):
        antenna_count(case("antenna_one.rpt"), "")


def test_layout_drc_count():
    assert layout_drc_count(case("layout_drc_clean.lyrdb")) == 0
    assert layout_drc_count(case("layout_drc_two.lyrdb")) == 2


@pytest.mark.parametrize("change", [
    ("</report-database>", ""),
    (" <items>\n </items>\n", ""),
    ("<categories>", "<kinds>"),
])
def test_layout_drc_garbled_fails(change):
    with pytest.raises(MeasurementError):
        layout_drc_count(case("layout_drc_clean.lyrdb").replace(*change))


# ---------------------------------------------------------------- derate

def test_derate_from_flow_sdc():
    assert derate_pct(case("final_derate.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late", [(0.95, 1.10), (0.90, 1.05)])
def test_derate_smaller_side_either_order(early, late):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert derate_pct(sdc) == pytest.approx(5.0)


def test_derate_on_checks_is_not_a_delay_derate():
    sdc = ("set_timing_derate -early -cell_check 0.80\n"
           "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n")
    assert derate_pct(sdc) == pytest.approx(5.0)


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -early 0.95\n",
    "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late one\n",
])
def test_derate_missing_or_garbled_fails(sdc):
    with pytest.raises(MeasurementError):
        derate_pct(sdc)


def test_missing_report_fails():
    with pytest.raises(MeasurementError):
        read_text(CASES / "no_such_report.rpt")


# ---------------------------------------------------------------- bench

@pytest.mark.parametrize("makefile", [None, "all:\n\t@echo stage failed; exit 2\n"])
def test_bench_fails_without_a_flow(tmp_path, makefile):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    if makefile:
        (flow_home / "Makefile").write_text(makefile)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, "-m", "benches.flow"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
