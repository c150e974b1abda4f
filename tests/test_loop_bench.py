# ----------------------------------------------------------------------------
# test_loop_bench.py -- code lines and DCO fit of the closed-loop bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches.cosim.deck import OUTPUTS, coarse_lines, controller_subckt, fine_lines, start_levels
from benches.loop import START_ERROR, cpu_seconds, first_error, frequency, kick_shift
from measure.waveform import MeasurementError


def test_coarse_lines_fill_from_bit_zero():
    assert coarse_lines(0) == [0] * 31
    assert coarse_lines(3) == [1, 1, 1] + [0] * 28
    assert sum(coarse_lines(31)) == 31


@pytest.mark.parametrize("code", [0, 1, 5, 8, 19, 42, 63])
def test_fine_lines_weigh_back_to_the_code(code):
    lines = fine_lines(code)
    weights = [1, 2, 4] + [8] * 7
    assert sum(weight * line for weight, line in zip(weights, lines)) == code
    thermometer = lines[3:]
    assert thermometer == sorted(thermometer, reverse=True)


def test_frequency_known_answer():
    time = np.linspace(0, 20e-9, 20001)
    value = np.sin(2 * np.pi * 3.2e9 * time)
    assert frequency(time, value, 10e-9, 20e-9) == pytest.approx(3.2e9, rel=1e-4)
    slower = np.sin(2 * np.pi * 1.6e9 * time)
    assert frequency(time, slower, 10e-9, 20e-9) == pytest.approx(1.6e9, rel=1e-4)


def test_frequency_of_a_dead_oscillator_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasurementError):
        frequency(time, np.full_like(time, 1e-6), 10e-9, 20e-9)


def test_first_error_skips_missing_edges():
    errors = np.array([np.nan, np.nan, 25e-12, -3e-12])
    assert first_error(errors) == (25e-12, 2)
    with pytest.raises(MeasurementError):
        first_error(np.array([np.nan, np.nan]))


# ---------------------------------------------------------------- start

def test_kick_shift_aims_at_the_start_error():
    period = 312.5e-12
    assert kick_shift(START_ERROR - 40e-12, 150e-12, period) == pytest.approx(40e-12)
    assert kick_shift(START_ERROR + 40e-12, 150e-12, period) == pytest.approx(-40e-12)


def test_kick_shift_keeps_the_first_dco_edge():
    period = 312.5e-12
    # the first edge after the release may not move closer to it than the margin
    assert kick_shift(START_ERROR + 200e-12, 150e-12, period) == pytest.approx(-100e-12)
    assert kick_shift(START_ERROR - 200e-12, 150e-12, period) == pytest.approx(112.5e-12)


def test_start_levels_hold_presets_and_enables():
    levels = start_levels(5, 19, 7)
    assert [levels[f"coarse_th{bit}"] for bit in range(31)] == coarse_lines(5)
    assert [levels[f"fine_seg{bit}"] for bit in range(10)] == fine_lines(19)
    assert [levels[f"tail{bit}"] for bit in range(5)] == [1, 1, 1, 0, 0]
    assert levels["div_rst"] == 1 and levels["dco_en"] == 1 and levels["lock"] == 0
    assert set(levels) == set(OUTPUTS)


def test_lines_that_start_high_leave_through_inverting_bridges():
    text = controller_subckt(start_levels(2, 9, 7))
    inverted = set(text.split("adrive_from_high")[1].split("+ drive_from_high")[0].split())
    plain = set(text.split("adrive_from_low")[1].split("+ drive_from_low")[0].split())
    for name in ["coarse_th0", "coarse_th1", "fine_seg0", "fine_seg3", "div_rst", "bias_en"]:
        assert f"d_{name}" in inverted and f"d_{name}" not in plain
    for name in ["coarse_th2", "fine_seg1", "lock", "dither0"]:
        assert f"d_{name}" in plain and f"d_{name}" not in inverted


def test_controller_subckt_needs_every_level():
    levels = start_levels(2, 9, 7)
    del levels["lock"]
    with pytest.raises(ValueError):
        controller_subckt(levels)


def test_cpu_seconds_from_stat(tmp_path):
    ticks = __import__("os").sysconf("SC_CLK_TCK")
    stat = tmp_path / "stat"
    fields = ["S"] + ["0"] * 10 + [str(3 * ticks), str(ticks)] + ["0"] * 30
    stat.write_text("1234 (ngspice) " + " ".join(fields) + "\n")
    assert cpu_seconds(stat) == pytest.approx(4.0)
    stat.write_text("1234 (ngspice) S 0 0\n")
    with pytest.raises(MeasurementError):
        cpu_seconds(stat)
    with pytest.raises(MeasurementError):
        cpu_seconds(tmp_path / "missing")
