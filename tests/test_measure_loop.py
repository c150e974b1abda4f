# ----------------------------------------------------------------------------
# test_measure_loop.py -- lock, phase error and power figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.loop import average_power_mw, in_loop_zero, lock_summary, phase_errors, sampled_bits
from measure.waveform import MeasurementError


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
