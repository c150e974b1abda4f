# ----------------------------------------------------------------------------
# test_measure_tail_dac.py -- tail DAC steps and linearity
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import tail_dac
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
STEP = 250e-6


def log_text(current):
    lines = ["Circuit: tail DAC bench", "Doing analysis at TEMP = 27.000000"]
    lines += [f"tail code {code} current {value:.6e} A" for code, value in enumerate(current)]
    return "\n".join(lines) + "\n"


def linear():
    return STEP * np.arange(tail_dac.CODES, dtype=float)


# ---------------------------------------------------------------- known answers

def test_linear_dac_reads_its_step_and_no_error():
    result = tail_dac.figures(tail_dac.currents(log_text(linear())))
    assert result["tail_step_ua"] == pytest.approx(250.0, rel=1e-5)
    assert result["tail_dnl_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert result["tail_full_ma"] == pytest.approx(31 * 0.25, rel=1e-5)


def test_narrow_bit_three_reads_the_carry_error():
    # bit 3 at a quarter of its weight: code 8 lies 6 steps under code 7 plus one
    current = linear()
    codes = np.arange(tail_dac.CODES)
    current -= ((codes >> 3) & 1) * 6 * STEP
    mean = (current[-1] - current[0]) / 31
    steps = np.diff(current) / mean
    result = tail_dac.figures(current)
    assert result["tail_dnl_lsb"] == pytest.approx(np.max(np.abs(steps - 1)), rel=1e-9)
    assert result["tail_dnl_lsb"] > 5


@pytest.mark.parametrize("code", [3, 27])
def test_worst_step_found_early_or_late(code):
    current = linear()
    current[code:] += 0.5 * STEP
    small = linear()
    small[20 if code == 3 else 5:] += 0.2 * STEP
    combined = current + small - linear()
    mean = (combined[-1] - combined[0]) / 31
    assert tail_dac.figures(combined)["tail_dnl_lsb"] == pytest.approx(1.5 * STEP / mean - 1, rel=1e-6)


def test_order_of_lines_does_not_matter():
    text = log_text(linear()).splitlines()
    reordered = "\n".join(text[:2] + text[2:][::-1]) + "\n"
    assert np.allclose(tail_dac.currents(reordered), linear())


# ---------------------------------------------------------------- bad input

def test_falling_current_fails():
    with pytest.raises(MeasurementError):
        tail_dac.figures(linear()[::-1])


def test_missing_code_fails():
    text = log_text(linear()).replace("tail code 17 current", "tail code 71 current")
    with pytest.raises(MeasurementError):
        tail_dac.currents(text)


def test_repeated_code_fails():
    text = log_text(linear()) + "tail code 5 current 1.0e-3 A\n"
    with pytest.raises(MeasurementError):
        tail_dac.currents(text)


def test_garbled_current_fails():
    text = log_text(linear()).replace("tail code 9 current 2.250000e-03 A", "tail code 9 current 2.25e-0x3 A")
    with pytest.raises(MeasurementError):
        tail_dac.currents(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        tail_dac.measure(tmp_path)


def test_whole_run_from_a_folder(tmp_path):
    (tmp_path / "run.log").write_text(log_text(linear()))
    shutil.copy(CASES / "dco_ngspice_stat.txt", tmp_path / "ngspice_stat.txt")
    result = tail_dac.measure(tmp_path)
    assert result["tail_dnl_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert result["cpu_s"] > 0
