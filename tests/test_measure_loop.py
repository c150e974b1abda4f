# ----------------------------------------------------------------------------
# test_measure_loop.py -- lock, phase error and power figures
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from measure.loop import (average_power_mw, count_ok, fine_codes, in_loop_zero, in_steps,
                          lock_summary, periods_per_feedback, phase_errors, read_cycle_table,
                          read_step_table, rise_time, sampled_bits, settle_summary, sign_ok,
                          start_aim, step_error_pct, worst_figure, write_cycle_table,
                          write_step_table)
from measure.waveform import MeasurementError, crossings

CASES = Path(__file__).parent / "cases"


def test_phase_error_sign_and_value():
    ref = np.arange(5) * 10e-9
    fb = ref + 30e-12
    assert np.allclose(phase_errors(ref, fb, 1e-9), 30e-12)
    assert np.allclose(phase_errors(ref, ref - 30e-12, 1e-9), -30e-12)


def test_phase_error_missing_edge_is_nan():
    ref = np.arange(4) * 10e-9
    fb = np.array([5e-12, 10e-9 + 5e-12, 30e-9 + 5e-12])
    errors = phase_errors(ref, fb, 1e-9)
    assert np.isnan(errors[2])
    assert errors[3] == pytest.approx(5e-12)


def test_lock_summary_held_and_cycle():
    time = np.linspace(0, 100e-9, 10001)
    lock = np.where(time > 42e-9, 1.8, 0.0)
    ref = np.arange(10) * 10e-9 + 1e-9
    locked, cycle = lock_summary(time, lock, ref, 0.9)
    assert locked == 1
    assert cycle == 5


def test_lock_summary_drop_is_not_locked():
    time = np.linspace(0, 100e-9, 10001)
    lock = np.where((time > 30e-9) & (time < 60e-9), 1.8, 0.0)
    lock[-1000:] = 1.8
    locked, cycle = lock_summary(time, lock, np.arange(10) * 10e-9, 0.9)
    assert locked == 0
    assert cycle == 4


def test_lock_summary_never():
    time = np.linspace(0, 100e-9, 101)
    assert lock_summary(time, np.zeros_like(time), np.arange(10) * 10e-9, 0.9) == (0, None)


def test_power_known_answer_and_sign():
    time = np.linspace(0, 10e-9, 1001)
    current = -np.where(time < 5e-9, 10e-3, 20e-3)
    assert average_power_mw(time, current, 1.8, 0.0, 10e-9) == pytest.approx(27.0, rel=1e-2)
    assert average_power_mw(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(36.0, rel=1e-6)


def test_power_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        average_power_mw(time, np.zeros_like(time), 1.8, 5e-9, 20e-9)
    with pytest.raises(MeasurementError):
        average_power_mw(time, np.zeros_like(time), 1.8, 5.1e-9, 5.2e-9)


# ---------------------------------------------------------------- TDC codes

def test_sampled_bits_known_levels():
    time = np.linspace(0, 10e-9, 101)
    table = {"time": time, "v(q0)": np.where(time > 4e-9, 1.8, 0.0), "v(q1)": np.full_like(time, 1.8)}
    bits = sampled_bits(table, ["q0", "q1"], [2e-9, 6e-9], 0.9)
    assert bits.tolist() == [[False, True], [True, True]]
    assert (bits @ np.array([1, 2])).tolist() == [2, 3]


def test_sampled_bits_missing_line_or_time_fails():
    time = np.linspace(0, 10e-9, 101)
    table = {"time": time, "v(q0)": np.zeros_like(time)}
    with pytest.raises(MeasurementError):
        sampled_bits(table, ["q0", "q1"], [2e-9], 0.9)
    with pytest.raises(MeasurementError):
        sampled_bits(table, ["q0"], [12e-9], 0.9)


def test_in_loop_zero_between_codes_three_and_four():
    errors = np.array([-7, -4, -1, 3, 5, 9]) * 1e-12
    codes = np.array([2, 3, 3, 4, 4, 5])
    assert in_loop_zero(errors, codes) == pytest.approx(1e-12)
    assert in_loop_zero(errors[::-1], codes[::-1]) == pytest.approx(1e-12)
    # the sign follows the errors
    assert in_loop_zero(-errors[::-1], codes) == pytest.approx(-1e-12)


def test_in_loop_zero_with_overlap_takes_fewest_misreads():
    errors = np.array([-6, -4, -2, 0, 2, 4, 6, 8]) * 1e-12
    codes = np.array([3, 3, 3, 4, 3, 4, 4, 4])
    assert in_loop_zero(errors, codes) == pytest.approx(0.0, abs=2.1e-12)


def test_in_loop_zero_needs_both_sides():
    errors = np.array([1, 2, 3]) * 1e-12
    with pytest.raises(MeasurementError):
        in_loop_zero(errors, np.array([4, 4, 5]))
    with pytest.raises(MeasurementError):
        in_loop_zero(errors, np.array([3, 4]))


# ---------------------------------------------------------------- fine code and edges

def test_fine_codes_weigh_the_lines():
    time = np.linspace(0, 10e-9, 11)
    high, low = np.full_like(time, 1.8), np.zeros_like(time)
    levels = [high, low, high, high, high] + [low] * 5      # 1 + 4 + 8 + 8
    table = {"time": time, **{f"v(fine_seg{bit})": levels[bit] for bit in range(10)}}
    assert fine_codes(table, [5e-9], 0.9).tolist() == [21]
    del table["v(fine_seg9)"]
    with pytest.raises(MeasurementError):
        fine_codes(table, [5e-9], 0.9)


def test_rise_time_of_a_ramp():
    time = np.linspace(0, 2e-9, 2001)
    value = np.clip((time - 1e-9) / 125e-12, 0, 1) * 1.8     # 100 ps from 10 to 90 %
    assert rise_time(time, value, 0.18, 1.62, 1.06e-9) == pytest.approx(100e-12, rel=1e-3)
    with pytest.raises(MeasurementError):
        rise_time(time, value, 0.18, 1.62, 0.5e-9)


# ---------------------------------------------------------------- settling run

def lock_flag(time, rise, fall=None):
    lock = np.where(time > rise, 1.8, 0.0)
    if fall is not None:
        lock[(time > fall[0]) & (time < fall[1])] = 0.0
    return lock


def test_settled_when_lock_holds_its_cycles():
    time = np.linspace(0, 900e-9, 90001)
    ref = np.arange(90) * 10e-9 + 1e-9
    settled, cycle = settle_summary(time, lock_flag(time, 682e-9), ref, 0.9, 20, 10e-9)
    assert (settled, cycle) == (1, 69)


def test_not_settled_when_lock_drops():
    time = np.linspace(0, 900e-9, 90001)
    ref = np.arange(90) * 10e-9 + 1e-9
    lock = lock_flag(time, 400e-9, fall=(500e-9, 520e-9))
    assert settle_summary(time, lock, ref, 0.9, 20, 10e-9) == (0, 40)


def test_not_settled_when_the_run_ends_too_soon_or_never_locks():
    time = np.linspace(0, 900e-9, 90001)
    ref = np.arange(90) * 10e-9 + 1e-9
    assert settle_summary(time, lock_flag(time, 850e-9), ref, 0.9, 20, 10e-9)[0] == 0
    assert settle_summary(time, np.zeros_like(time), ref, 0.9, 20, 10e-9) == (0, None)
    with pytest.raises(MeasurementError):
        settle_summary(time, np.zeros(10), ref, 0.9, 20, 10e-9)


# ---------------------------------------------------------------- count of 32

def dco_and_feedback(counts, period=312.5e-12):
    """A DCO sine and feedback edges that hold the given DCO periods each."""
    total = sum(counts) + 2
    time = np.linspace(0, total * period, total * 64 + 1)
    dco = np.sin(2 * np.pi * (time / period - 0.25))         # rises through 0 at 0.25 period
    fb = (0.5 + np.concatenate(([0], np.cumsum(counts)))) * period
    return crossings(time, dco, 0.0, "rise"), fb


def test_count_of_32_in_every_period():
    dco, fb = dco_and_feedback([32] * 10)
    counts = periods_per_feedback(dco, fb)
    assert counts.tolist() == [32] * 10
    assert count_ok(counts) == 1


@pytest.mark.parametrize("wrong", [[31, 33], [33, 31]])
def test_count_of_31_or_33_fails(wrong):
    dco, fb = dco_and_feedback([32] * 4 + wrong + [32] * 4)
    counts = periods_per_feedback(dco, fb)
    assert counts.tolist() == [32] * 4 + wrong + [32] * 4
    assert count_ok(counts) == 0


def test_count_needs_its_periods_and_the_waveform():
    dco, fb = dco_and_feedback([32] * 10)
    with pytest.raises(MeasurementError):
        count_ok(periods_per_feedback(dco, fb[:6]))
    with pytest.raises(MeasurementError):
        periods_per_feedback(dco, fb[:1])
    with pytest.raises(MeasurementError):
        periods_per_feedback(dco[dco > fb[3]], fb)
    with pytest.raises(MeasurementError):
        periods_per_feedback(np.array([]), fb)


# ---------------------------------------------------------------- sign of the correction
# Every fine code lowers the frequency by 0.8 MHz here, so a rising code
# must lower the fine code.

CODES = np.array([8, 8, 8, 6, 4, 3, 2, 2, 3, 4])
RIGHT = np.array([35, 34, 33, 37, 39, 40, 42, 42, 41, 39])


def test_sign_right_when_each_code_change_is_answered():
    assert sign_ok(CODES, RIGHT, -0.8e6) == 1
    assert sign_ok(CODES[::-1], RIGHT[::-1], -0.8e6) == 1


def test_sign_wrong_when_the_code_moves_the_other_way():
    wrong = 80 - RIGHT
    assert sign_ok(CODES, wrong, -0.8e6) == 0
    assert sign_ok(CODES[::-1], wrong[::-1], -0.8e6) == 0
    # a DCO that rises with its code takes the other direction
    assert sign_ok(CODES, wrong, 0.8e6) == 1
    assert sign_ok(CODES, RIGHT, 0.8e6) == 0


def test_one_wrong_correction_fails():
    late = RIGHT.astype(float)
    late[5] = 38                     # code 4 to 3 answered with a lower code
    assert sign_ok(CODES, late, -0.8e6) == 0


def test_a_fine_code_that_never_moves_fails():
    assert sign_ok(CODES, np.full(len(CODES), 40.0), -0.8e6) == 0


def test_sign_needs_code_changes_matching_lengths_and_a_gain():
    with pytest.raises(MeasurementError):
        sign_ok(np.full(10, 8), RIGHT, -0.8e6)
    with pytest.raises(MeasurementError):
        sign_ok(CODES, RIGHT[:-1], -0.8e6)
    with pytest.raises(MeasurementError):
        sign_ok(CODES, RIGHT, 0.0)
    missing = RIGHT.astype(float)
    missing[2:] = np.nan
    with pytest.raises(MeasurementError):
        sign_ok(CODES, missing, -0.8e6)


# ---------------------------------------------------------------- cycle table

def cycle_columns():
    return {"cycle": np.arange(4), "error_ps": np.array([15.2, 9.8, np.nan, -1.5]),
            "tdc_code": np.array([5, 5, 4, 3]), "dither": np.array([0, 2, 1, 3]),
            "fine_set": np.array([36, 37, 37, np.nan])}


def test_cycle_table_round_trip(tmp_path):
    path = tmp_path / "ten_cycles.csv"
    write_cycle_table(path, cycle_columns())
    table = read_cycle_table(path)
    assert table["error_ps"][0] == pytest.approx(15.2)
    assert np.isnan(table["error_ps"][2]) and np.isnan(table["fine_set"][3])
    assert table["tdc_code"].tolist() == [5, 5, 4, 3]


def test_cycle_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_cycle_table(tmp_path / "missing.csv")
    with pytest.raises(MeasurementError):
        read_cycle_table(CASES / "loop_cycles_garbled.csv")
    with pytest.raises(MeasurementError):
        read_cycle_table(CASES / "loop_cycles_header.csv")
    with pytest.raises(MeasurementError):
        read_cycle_table(CASES / "loop_cycles_gap.csv")
    columns = cycle_columns()
    del columns["fine_set"]
    with pytest.raises(MeasurementError):
        write_cycle_table(tmp_path / "short.csv", columns)


# ---------------------------------------------------------------- model against transistors

MEASURED = np.array([30.0, 20.0, 10.0, -5.0])


def test_identical_sequences_agree_exactly():
    assert step_error_pct(MEASURED, MEASURED) == 0.0
    assert step_error_pct(MEASURED * 1e-12, MEASURED * 1e-12) == 0.0


def test_doubled_response_gives_its_rms_over_the_step():
    doubled = np.array([30.0, 40.0, 20.0, -10.0])
    expected = np.sqrt((20.0 ** 2 + 10.0 ** 2 + 5.0 ** 2) / 3) / 30 * 100
    assert step_error_pct(doubled, MEASURED) == pytest.approx(expected)
    assert step_error_pct(doubled * 1e-12, MEASURED * 1e-12) == pytest.approx(expected)
    assert expected == pytest.approx(44.096, abs=1e-3)


def test_flipped_response_is_caught():
    flipped = np.array([30.0, -20.0, -10.0, 5.0])
    expected = np.sqrt((40.0 ** 2 + 20.0 ** 2 + 10.0 ** 2) / 3) / 30 * 100
    assert step_error_pct(flipped, MEASURED) == pytest.approx(expected)
    assert expected > 80


def test_negative_step_is_scaled_by_its_magnitude():
    measured = -MEASURED
    shifted = measured + np.array([0.0, 3.0, 3.0, 3.0])
    assert step_error_pct(shifted, measured) == pytest.approx(10.0)


def test_unlike_starts_or_missing_cycles_fail():
    with pytest.raises(MeasurementError):
        step_error_pct(np.array([20.0, 20.0, 10.0, -5.0]), MEASURED)
    with pytest.raises(MeasurementError):
        step_error_pct(MEASURED[:3], MEASURED)
    with pytest.raises(MeasurementError):
        step_error_pct(MEASURED[:1], MEASURED[:1])
    gap = MEASURED.copy()
    gap[2] = np.nan
    with pytest.raises(MeasurementError):
        step_error_pct(MEASURED, gap)
    with pytest.raises(MeasurementError):
        step_error_pct(np.zeros(4), np.zeros(4))


def test_worst_figure_in_either_order():
    assert worst_figure({"ten": 2.5, "sixty": 10.2}) == ("sixty", 10.2)
    assert worst_figure({"sixty": 10.2, "ten": 2.5}) == ("sixty", 10.2)
    assert worst_figure({"ten": 12.0, "sixty": 3.0}) == ("ten", 12.0)
    with pytest.raises(MeasurementError):
        worst_figure({})
    with pytest.raises(MeasurementError):
        worst_figure({"ten": np.nan, "sixty": 1.0})


def step_columns():
    return {"cycle": np.arange(3), "transistor_ps": np.array([29.9, 31.9, 24.0]),
            "model_ps": np.array([29.9, 31.4, 23.2]), "difference_ps": np.array([0.0, -0.5, -0.8]),
            "transistor_code": np.array([6, 6, 6]), "model_code": np.array([6, 6, 6]),
            "transistor_fine": np.array([24, 20, 20]), "model_fine": np.array([24, 20, 20]),
            "dither": np.array([3, 3, 2])}


def test_step_table_round_trip(tmp_path):
    path = tmp_path / "step_cycles.csv"
    write_step_table(path, step_columns())
    table = read_step_table(path)
    assert table["model_ps"][1] == pytest.approx(31.4)
    assert table["transistor_fine"].tolist() == [24, 20, 20]


def test_step_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_step_table(tmp_path / "missing.csv")
    with pytest.raises(MeasurementError):
        read_step_table(CASES / "loop_step_garbled.csv")
    with pytest.raises(MeasurementError):
        read_step_table(CASES / "loop_step_header.csv")
    with pytest.raises(MeasurementError):
        read_step_table(CASES / "loop_step_gap.csv")
    columns = step_columns()
    del columns["model_ps"]
    with pytest.raises(MeasurementError):
        write_step_table(tmp_path / "short.csv", columns)


# ---------------------------------------------------------------- start in TDC steps

def test_start_aim_lies_steps_above_the_zero():
    # ff sweep deck, schematic: zero -2.64 ps, step 8.32 ps
    assert start_aim(-2.64e-12, 8.32e-12, 2.5) == pytest.approx(18.16e-12)
    assert start_aim(1.22e-12, 9.48e-12, 2.0) == pytest.approx(20.18e-12)


def test_start_aim_needs_a_rising_step():
    with pytest.raises(MeasurementError):
        start_aim(0.0, -9.5e-12, 2.5)
    with pytest.raises(MeasurementError):
        start_aim(float("nan"), 9.5e-12, 2.5)


def test_in_steps_known_answer_and_sign():
    assert in_steps(119.5e-12, 1.0e-12, 11.16e-12) == pytest.approx(10.618, rel=1e-3)
    assert in_steps(-32.6e-12, -2.64e-12, 8.32e-12) == pytest.approx(-3.601, rel=1e-3)
    assert in_steps(18.16e-12, -2.64e-12, 8.32e-12) == pytest.approx(2.5)


def test_in_steps_of_a_missing_error_fails():
    with pytest.raises(MeasurementError):
        in_steps(float("nan"), 0.0, 9.5e-12)
    with pytest.raises(MeasurementError):
        in_steps(20e-12, 0.0, 0.0)
