# ----------------------------------------------------------------------------
# test_loop_bench.py -- code lines and DCO fit of the closed-loop bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import math

from benches.cosim.deck import OUTPUTS, coarse_lines, controller_subckt, fine_lines, start_levels
from benches.loop import (REF_DELAY, REF_PERIOD, save_line, first_error, first_moved_edge,
                          fit_deck, fit_segments, fitted_dco, frequency, lfsr_start, model_cycles,
                          near_codes, next_band, reference_source, released_core)
from benches.loop_settle import dco_divider, edge_gain, held_phase, line_loads
from measure.loop import step_error_pct
from measure.waveform import MeasurementError, cpu_seconds
from model import controller as ctrl
from model.blocks import Blocks, Divider, Tdc
from model.controller import LFSR_SEED, lfsr_next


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

def rises(source):
    """Rising edge times of a reference source written as a pwl."""
    words = source.replace("+", " ").replace("(", " ").replace(")", " ").split()[4:]
    points = [(float(words[index]), words[index + 1]) for index in range(0, len(words), 2)]
    return np.array([time for (time, level), (_, after) in zip(points, points[1:])
                     if level == "0" and after == "{vdd}"])


def test_reference_source_moves_only_the_later_edges():
    stop = REF_DELAY + 8 * REF_PERIOD
    later = rises(reference_source(stop, 95e-12, 5))
    assert len(later) == 9
    assert later[:5] == pytest.approx(REF_DELAY + np.arange(5) * REF_PERIOD, abs=1e-16)
    assert later[5:] == pytest.approx(REF_DELAY + np.arange(5, 9) * REF_PERIOD + 95e-12,
                                      abs=1e-16)
    sooner = rises(reference_source(stop, -60e-12, 3))
    assert np.diff(sooner)[2] == pytest.approx(REF_PERIOD - 60e-12, abs=1e-16)
    assert sooner[3] == pytest.approx(REF_DELAY + 3 * REF_PERIOD - 60e-12, abs=1e-16)


def test_reference_source_unmoved_is_the_pulse():
    assert "pulse(0 {vdd} 5.0000e-09" in reference_source(50e-9)
    with pytest.raises(ValueError):
        reference_source(50e-9, 20e-12, 0)


def test_first_moved_edge_follows_the_release():
    # clk_ref edge 5 lags the pin by the buffer, the release follows edge 4
    assert first_moved_edge(REF_DELAY + 5 * REF_PERIOD + 180e-12,
                            REF_DELAY + 4 * REF_PERIOD + 320e-12) == 5
    with pytest.raises(MeasurementError):
        first_moved_edge(REF_DELAY + 5 * REF_PERIOD, REF_DELAY + 5 * REF_PERIOD + 300e-12)
    with pytest.raises(MeasurementError):
        first_moved_edge(REF_DELAY + 5 * REF_PERIOD, REF_DELAY + 3 * REF_PERIOD + 300e-12)


# ---------------------------------------------------------------- fit

def test_fit_segments_step_fine_then_band():
    assert fit_segments(13, (16, 48)) == [(13, 16), (13, 48), (14, 48)]
    assert fit_segments(31, (19, 27)) == [(31, 19), (31, 27), (30, 27)]


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"v_{name} "))


def test_fit_deck_steps_codes_at_each_segment():
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    # fine 19 to 27 raises the third thermometer line, band 13 to 14 the fourteenth coarse line
    deck = fit_deck(environment, 13, (19, 27), 11)
    assert "pwl(0 0 1.5000e-08 0 1.5050e-08 {vdd}" in source_line(deck, "fine_seg5")
    assert "3.0000e-08 0 3.0050e-08 {vdd})" in source_line(deck, "coarse_th13")
    assert ".tran 6.2500e-12 4.5000e-08" in deck
    assert source_line(deck, "tail0") == "v_tail0 s_tail0 0 {vdd}"
    assert source_line(deck, "tail2") == "v_tail2 s_tail2 0 0"


def test_near_codes_centre_on_the_lock_code_inside_the_range():
    assert near_codes(22.54) == (23, (19, 27))
    assert near_codes(1.2) == (4, (0, 8))
    assert near_codes(62.6) == (59, (55, 63))


def test_next_band_moves_toward_mid_range():
    # 20 codes low at 0.86 MHz a code is about one band up in frequency, a band lower
    fit = {"band": 13, "lock_fine": 8.0, "hz_per_fine": -0.86e6, "hz_per_band": -19.4e6}
    band, expected = next_band(fit)
    assert band == 12
    assert expected == pytest.approx(8.0 + 19.4 / 0.86)
    fit["lock_fine"] = 56.0
    band, expected = next_band(fit)
    assert band == 14
    assert expected == pytest.approx(56.0 - 19.4 / 0.86)


# ---------------------------------------------------------------- fitted DCO and divider

def test_held_phase_puts_the_first_edge_at_the_delay():
    # 3.2 GHz over 32 is 100 MHz: 9.9 ns is 0.99 of a feedback cycle
    assert held_phase(9.9e-9, 3.2e9) == pytest.approx(0.01)
    assert held_phase(9.0e-9, 3.2e9) == pytest.approx(0.10)


def test_held_phase_outside_its_range_fails():
    with pytest.raises(ValueError):
        held_phase(10.1e-9, 3.2e9)          # past one period, fb would rise at the release
    with pytest.raises(ValueError):
        held_phase(4e-9, 3.2e9)             # fb would start low and rise too soon


def test_edge_gain_gives_the_rise_time():
    frequency = 3.2e9
    gain = edge_gain(100e-12, frequency)
    phase = np.linspace(-0.05, 0.05, 200001)
    level = 0.5 * (1 + np.tanh(gain * np.sin(2 * math.pi * phase)))
    time = phase / (frequency / 32)
    rise = np.interp(0.9, level, time) - np.interp(0.1, level, time)
    assert rise == pytest.approx(100e-12, rel=0.01)
    assert edge_gain(50e-12, frequency) == pytest.approx(2 * gain)


def test_fitted_dco_reads_its_fit():
    fit = {"band": 3, "fine": 16, "f_hz": 3.222e9, "hz_per_fine": -1.02e6,
           "hz_per_band": -23.2e6}
    text = dco_divider(fit, 9.9e-9, 130e-12, 3.2e9)
    assert "3.222000e+09 + -2.320000e+07*(v(band) - 3) + -1.020000e+06*(v(fine) - 16)" in text
    assert "0.010000 - v(phase)" in text
    assert text.count("v(coarse_th") == 31
    loads = line_loads()
    assert len(loads) == 46 + 5
    assert "cload_div_rst div_rst 0 20f" in loads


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


# ---------------------------------------------------------------- model against transistors

def dither_from(seed, cycles):
    values, lfsr = [], seed
    for _ in range(cycles):
        values.append(lfsr & 3)
        lfsr = int(lfsr_next(lfsr))
    return values


@pytest.mark.parametrize("seed", [59, LFSR_SEED, 1, 127])
def test_lfsr_state_found_from_its_dither(seed):
    assert lfsr_start(dither_from(seed, 11)) == seed


def test_lfsr_state_needs_a_unique_two_bit_sequence():
    with pytest.raises(MeasurementError):
        lfsr_start([3])
    with pytest.raises(MeasurementError):
        lfsr_start([3, 3, 2, 4, 1])
    with pytest.raises(MeasurementError):
        lfsr_start([0] * 11)


FIT_POINTS = [(13, 16, 3.2064e9), (13, 48, 3.1789e9), (14, 48, 3.1594e9)]


def test_fitted_dco_passes_through_its_points():
    table = fitted_dco(FIT_POINTS, 27.0)
    for band, fine, value in FIT_POINTS:
        assert table.frequency(band, fine, 27.0) == pytest.approx(value, rel=1e-12)
    assert table.fine_lsb(13, 23, 27.0) == pytest.approx(0.859e6, rel=0.02)


def test_fitted_dco_with_a_rising_code_or_too_few_codes_fails():
    rising = [(13, 16, 3.1789e9), (13, 48, 3.2064e9), (14, 48, 3.1594e9)]
    with pytest.raises(MeasurementError):
        fitted_dco(rising, 27.0)
    with pytest.raises(MeasurementError):
        fitted_dco([(13, 16, 3.2064e9), (13, 48, 3.1789e9), (13, 32, 3.19e9)], 27.0)
    with pytest.raises(MeasurementError):
        fitted_dco(FIT_POINTS[:2], 27.0)


def blocks():
    thresholds = np.array([-26.37, -19.24, -9.34, 1.22, 8.31, 18.55, 29.02, 39.08]) * 1e-12
    return Blocks(fitted_dco(FIT_POINTS, 27.0), Divider(10.05e-9, 724.6e-12),
                  Tdc(thresholds, 2.221e-12), 27.0)


def test_model_holds_the_preset_on_the_first_edge_and_answers_on_the_next():
    # tt whole loop, schematic: code 6 and dither from LFSR state 59 on the
    # first compared edge. The twin reaches RUN there with two fractions of
    # 1808 summed; the first falling edge adds a third and carries, fine 24
    # with 1328 left, and the next answers code 6 at Kp x 3 and Ki x 8:
    # 96016 - 160 - 10080 + 1328 = 87104, fine 21.
    transistors = {"errors": np.full(11, np.nan), "dither": dither_from(59, 11)}
    transistors["errors"][0] = 29.93e-12
    model = model_cycles(blocks(), 13, 23, 1808, transistors)
    assert model["errors"][0] == pytest.approx(29.93e-12, abs=1e-15)
    assert model["codes"][0] == 6
    assert model["fine"][:2].tolist() == [24, 21]
    assert np.all(np.diff(model["errors"][1:5]) < 0)


def test_released_core_stands_as_the_rtl_leaves_it():
    core = released_core(13, 23, 1808)
    assert core[ctrl.RUN_F] == 0 and core[ctrl.INTEGRATOR] == core[ctrl.PRESET_F] == (23 << 12) + 1808
    assert core[ctrl.ACCUMULATOR] == 2 * 1808 and core[ctrl.CODE] == 23 and core[ctrl.BAND] == 13
    assert core[ctrl.LFSR] == 59


def test_model_against_itself_agrees_and_a_shifted_dither_fails():
    transistors = {"errors": np.r_[29.93e-12, np.zeros(10)], "dither": dither_from(59, 11)}
    model = model_cycles(blocks(), 13, 23, 1808, transistors)
    assert step_error_pct(model["errors"], model["errors"]) == 0.0
    flipped = np.r_[model["errors"][0], -model["errors"][1:]]
    assert step_error_pct(flipped, model["errors"]) > 50
    transistors["dither"] = dither_from(59, 12)[1:]
    with pytest.raises(MeasurementError, match="LFSR"):
        model_cycles(blocks(), 13, 23, 1808, transistors)
    transistors["dither"] = [3, 3, 2, 0, 1, 3, 2, 0, 1, 2, 4]
    with pytest.raises(MeasurementError):
        model_cycles(blocks(), 13, 23, 1808, transistors)


# ---------------------------------------------------------------- saved vectors

def test_save_line_holds_the_written_vectors_and_the_stop_condition():
    line = save_line(["v(clk_ref)", "v(p1)-v(p2)", "i(vsupply)", "v(clk_ref)"], "stop when v(lock_held) > 20")
    assert line == "save v(clk_ref) v(p1) v(p2) i(vsupply) v(lock_held)"


def test_save_line_of_nothing_fails():
    with pytest.raises(ValueError):
        save_line(["time"])
