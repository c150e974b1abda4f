# ----------------------------------------------------------------------------
# test_loop_bench.py -- code lines and DCO fit of the closed-loop bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches.loop import coarse_lines, fine_lines, first_error, frequency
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
