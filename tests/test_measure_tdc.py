# ----------------------------------------------------------------------------
# test_measure_tdc.py -- TDC sweep measurement
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.tdc import check_filled, cpu_seconds, cycle_codes, linearity, merged, thresholds
from measure.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
VDD = 1.8
EDGE = 20 * PS
PERIOD = 10e-9
FIRST = 2e-9
EVEN = (np.arange(-30, 41, 10) + 0.25) * PS


# ---------------------------------------------------------------- helpers

def sweep_codes(levels, errors):
    """Thermometer code of an ideal TDC with the given thresholds."""
    return np.asarray(errors)[:, None] > np.asarray(levels)[None, :]


def pulse_knots(edges, width):
    knots = [(0.0, 0.0)]
    for edge in edges:
        knots += [(edge, 0.0), (edge + EDGE, VDD), (edge + width, VDD), (edge + width + EDGE, 0.0)]
    return knots


def level_knots(times, bits):
    knots, value = [(0.0, 0.0)], 0.0
    for time, bit in zip(times, bits):
        new = VDD if bit else 0.0
        knots += [(time, value), (time + EDGE, new)]
        value = new
    return knots


def write_sweep(path, errors, codes, stop=None):
    """Waveform table of ref, fb and q as the bench writes it."""
    ref_edges = FIRST + PERIOD * np.arange(len(errors))
    signals = {
        "v(ref)": pulse_knots(ref_edges, PERIOD / 2),
        "v(fb)": pulse_knots(ref_edges + np.asarray(errors), PERIOD / 2),
    }
    for stage in range(codes.shape[1]):
        signals[f"v(q{stage})"] = level_knots(ref_edges + 1e-9, codes[:, stage])
    stop = stop if stop is not None else ref_edges[-1] + 8e-9
    grid = sorted({time for knots in signals.values() for time, _ in knots if time < stop} | {stop})
    grid = np.unique(np.round(grid, 17))   # an fb edge on a ref edge gives one time twice
    columns = {"time": grid, "v(vdd)": np.full(len(grid), VDD)}
    for name, knots in signals.items():
        times, values = zip(*knots)
        columns[name] = np.interp(grid, times, values)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def two_passes(levels, start=-82, stop=80, grid=2, coarse=3):
    """Phase errors of the bench's two passes over the grid, as its control section picks them."""
    first = np.arange(start, stop + coarse * grid, coarse * grid) * PS
    code = sweep_codes(levels, first).sum(axis=1)
    fill = [first[index] + step * grid * PS for index in np.nonzero(code[1:] != code[:-1])[0]
            for step in range(1, coarse)]
    return first, np.array(fill)


# ---------------------------------------------------------------- thresholds

def test_even_thresholds_give_step_and_zero_offset():
    errors = np.arange(-80, 80.5, 0.5) * PS
    levels = thresholds(errors, sweep_codes(EVEN, errors))
    step, inl = linearity(levels)
    assert step == pytest.approx(10 * PS, abs=0.05 * PS)
    assert inl < 0.05
    assert levels[3] == pytest.approx(0.25 * PS, abs=0.01 * PS)
    assert levels[0] == pytest.approx(-29.75 * PS, abs=0.01 * PS)


def test_inl_of_one_displaced_threshold():
    errors = np.arange(-80, 80.5, 0.5) * PS
    levels = EVEN.copy()
    levels[5] += 4 * PS
    step, inl = linearity(thresholds(errors, sweep_codes(levels, errors)))
    assert step == pytest.approx(10 * PS, abs=0.05 * PS)
    assert inl == pytest.approx(0.4, abs=0.001)


@pytest.mark.parametrize("first, second", [(3, -6), (-6, 3)])
def test_inl_picks_the_worst_in_either_order(first, second):
    levels = EVEN.copy()
    levels[2] += first * PS
    levels[5] += second * PS
    _, inl = linearity(levels)
    assert inl == pytest.approx(0.6, abs=1e-9)


def test_sweep_order_does_not_matter():
    errors = np.arange(-80, 80.5, 1.0) * PS
    codes = sweep_codes(EVEN, errors)
    shuffle = np.random.default_rng(7).permutation(len(errors))
    assert np.allclose(thresholds(errors[shuffle], codes[shuffle]), thresholds(errors, codes))


def test_swapped_sign_of_phase_error_fails():
    errors = np.arange(-80, 80.5, 1.0) * PS
    with pytest.raises(MeasurementError):
        thresholds(-errors, sweep_codes(EVEN, errors))


def test_bubble_fails():
    errors = np.arange(-80, 80.5, 1.0) * PS
    codes = sweep_codes(EVEN, errors)
    codes[np.argmin(np.abs(errors - 25 * PS)), 4] = False
    with pytest.raises(MeasurementError):
        thresholds(errors, codes)


def test_missing_threshold_fails():
    errors = np.arange(-80, 80.5, 1.0) * PS
    codes = sweep_codes(EVEN, errors)
    codes[:, 7] = False
    with pytest.raises(MeasurementError):
        thresholds(errors, codes)


def test_thresholds_out_of_order_fail():
    errors = np.arange(-80, 80.5, 1.0) * PS
    levels = EVEN.copy()
    levels[[2, 3]] = levels[[3, 2]]
    with pytest.raises(MeasurementError):
        thresholds(errors, sweep_codes(levels, errors))


def test_repeated_phase_error_fails():
    errors = np.array([-20, -10, -10, 0, 10, 20, 30, 40, 50]) * PS
    with pytest.raises(MeasurementError):
        thresholds(errors, sweep_codes(EVEN[:1], errors))


# ---------------------------------------------------------------- two passes

def test_two_passes_read_the_thresholds_of_the_whole_grid():
    levels = EVEN + np.array([0.75, -1.0, 0.5, 0.75, -0.5, 1.0, 0.25, -0.75]) * PS
    first, fill = two_passes(levels)
    errors = np.concatenate([first, fill])
    codes = sweep_codes(levels, errors)
    whole = np.arange(-82, 86, 2) * PS
    assert len(errors) < 0.6 * len(whole)
    assert np.allclose(thresholds(errors, codes), thresholds(whole, sweep_codes(levels, whole)), atol=1e-3 * PS)
    check_filled(first, errors, codes)


@pytest.mark.parametrize("missing", [0, 5])
def test_threshold_left_across_a_first_pass_interval_fails(missing):
    first, fill = two_passes(EVEN + 0.75 * PS)
    fill = np.delete(fill, [2 * missing, 2 * missing + 1])
    errors = np.concatenate([first, fill])
    with pytest.raises(MeasurementError, match=f"q{missing} turns on across 6.0 ps"):
        check_filled(first, errors, sweep_codes(EVEN + 0.75 * PS, errors))


def test_fill_check_needs_a_first_pass():
    errors = np.arange(-82, 81, 2) * PS
    with pytest.raises(MeasurementError):
        check_filled(errors[:1], errors, sweep_codes(EVEN, errors))


def test_merged_keeps_each_pass_in_order():
    first = (np.array([1.0, 2.0]), np.array([[True], [False]]), np.array([3.0, 4.0]))
    second = (np.array([5.0]), np.array([[True]]), np.array([6.0]))
    errors, codes, settle = merged(first, second)
    assert errors.tolist() == [1.0, 2.0, 5.0]
    assert codes[:, 0].tolist() == [True, False, True]
    assert settle.tolist() == [3.0, 4.0, 6.0]


# ---------------------------------------------------------------- waveforms

def test_cycle_codes_read_phase_code_and_settling(tmp_path):
    errors = np.array([-50, -50, -25, -5, 5, 15, 35, 60]) * PS
    codes = sweep_codes(EVEN, errors)
    path = tmp_path / "tdc_sweep.txt"
    write_sweep(path, errors, codes)
    names = [f"v(q{stage})" for stage in range(8)]
    found, sampled, settle = cycle_codes(read_table(path), names)
    assert np.allclose(found, errors[1:], atol=0.01 * PS)
    assert np.array_equal(sampled, codes[1:])
    assert np.max(settle) == pytest.approx(1e-9, abs=1 * PS)


def test_table_that_stops_early_fails(tmp_path):
    errors = np.array([-5, 5, 15]) * PS
    path = tmp_path / "tdc_sweep.txt"
    write_sweep(path, errors, sweep_codes(EVEN, errors), stop=FIRST + PERIOD + 3e-9)
    with pytest.raises(MeasurementError):
        cycle_codes(read_table(path), ["v(q0)"])


def test_hand_written_case_without_fb_fails():
    table = read_table(CASES / "tdc_no_fb_edge.txt")
    with pytest.raises(MeasurementError):
        cycle_codes(table, ["v(q0)"])


# ---------------------------------------------------------------- run time

def stat_line(name="ngspice", utime=300, stime=20):
    """A /proc stat line with distinct values around the two time fields."""
    fields = ["S", "1", "2", "3", "0", "-1", "4194304", "11", "0", "12", "0",
              str(utime), str(stime), "5000", "7000", "20", "0", "1", "0", "153292"]
    return f"4242 ({name}) " + " ".join(fields) + "\n"


def test_cpu_seconds_of_the_case_copy():
    assert cpu_seconds(CASES / "tdc_ngspice_stat.txt") == pytest.approx((11211 + 48) / os.sysconf("SC_CLK_TCK"))


def test_cpu_seconds_adds_user_and_system_time(tmp_path):
    path = tmp_path / "ngspice_stat.txt"
    path.write_text(stat_line(utime=300, stime=20))
    assert cpu_seconds(path) == pytest.approx(320 / os.sysconf("SC_CLK_TCK"))


def test_cpu_seconds_of_another_process_fails(tmp_path):
    path = tmp_path / "ngspice_stat.txt"
    path.write_text(stat_line(name="sh"))
    with pytest.raises(MeasurementError):
        cpu_seconds(path)


@pytest.mark.parametrize("text", ["", "4242 (ngspice S 1 2\n", "4242 (ngspice) S 1 2 3\n",
                                  stat_line().replace(" 300 ", " x ")])
def test_cpu_seconds_of_a_garbled_copy_fails(tmp_path, text):
    path = tmp_path / "ngspice_stat.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        cpu_seconds(path)


def test_cpu_seconds_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cpu_seconds(tmp_path / "ngspice_stat.txt")


# ---------------------------------------------------------------- whole script

def run_script(folder, dither=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_DITHER", None)
    if dither is not None:
        env["SIGNOFF_DITHER"] = dither
    return subprocess.run([sys.executable, "-m", "measure.tdc"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def write_sweep_run(folder, dither=True, fill=True):
    levels = EVEN + 0.75 * PS
    first, second = two_passes(levels)
    # Each pass begins with the cycle after power-up, which is not read.
    first, second = np.r_[first[0] - 6 * PS, first], np.r_[first[0], second]
    write_sweep(folder / "tdc_sweep.txt", first, sweep_codes(levels, first))
    if fill:
        write_sweep(folder / "tdc_fill.txt", second, sweep_codes(levels, second))
    if dither:
        dither_errors = (np.arange(-14, 34) * 0.5 + 0.25) * PS
        write_sweep(folder / "tdc_dither_zero.txt", dither_errors, sweep_codes(levels, dither_errors))
        write_sweep(folder / "tdc_dither.txt", dither_errors, sweep_codes(levels + 7.5 * PS, dither_errors))
    (folder / "ngspice_stat.txt").write_text(stat_line(utime=4000, stime=200))


def test_script_prints_figures(tmp_path):
    write_sweep_run(tmp_path, dither=False)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_ps"]) == pytest.approx(10.0, abs=0.05)
    assert float(figures["inl_lsb"]) < 0.05
    assert float(figures["offset_ps"]) == pytest.approx(1.0, abs=0.01)
    assert float(figures["valid_ns"]) == pytest.approx(1.0, abs=0.002)
    assert float(figures["cpu_s"]) == pytest.approx(4200 / os.sysconf("SC_CLK_TCK"))
    assert "dither_step_ps" not in figures


def test_script_fails_without_the_second_pass(tmp_path):
    write_sweep_run(tmp_path, dither=False, fill=False)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "tdc_fill.txt" in result.stderr
    assert "step_ps" not in result.stdout


def test_script_ignores_a_dither_table_not_asked_for(tmp_path):
    write_sweep_run(tmp_path)
    result = run_script(tmp_path, dither="0")
    assert result.returncode == 0, result.stderr
    assert "dither_step_ps" not in result.stdout


def test_script_prints_dither_step_when_asked(tmp_path):
    write_sweep_run(tmp_path)
    result = run_script(tmp_path, dither="1.0")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["dither_step_ps"]) == pytest.approx(2.5, abs=0.01)
    assert float(figures["offset_ps"]) == pytest.approx(1.0, abs=0.01)


def test_script_with_dither_asked_fails_without_its_table(tmp_path):
    write_sweep_run(tmp_path, dither=False)
    result = run_script(tmp_path, dither="1")
    assert result.returncode != 0
    assert "dither_step_ps" not in result.stdout
    assert "cpu_s" not in result.stdout


def test_script_with_dither_asked_fails_without_its_zero_table(tmp_path):
    write_sweep_run(tmp_path)
    (tmp_path / "tdc_dither_zero.txt").unlink()
    result = run_script(tmp_path, dither="1")
    assert result.returncode != 0
    assert "dither_step_ps" not in result.stdout


def test_script_reads_the_dither_step_between_its_own_runs(tmp_path):
    write_sweep_run(tmp_path)
    dither_errors = (np.arange(-14, 34) * 0.5 + 0.25) * PS
    levels = EVEN + 2.75 * PS
    write_sweep(tmp_path / "tdc_dither_zero.txt", dither_errors, sweep_codes(levels, dither_errors))
    write_sweep(tmp_path / "tdc_dither.txt", dither_errors, sweep_codes(levels + 4.5 * PS, dither_errors))
    result = run_script(tmp_path, dither="1")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["dither_step_ps"]) == pytest.approx(1.5, abs=0.01)


def test_script_with_garbled_dither_setting_fails(tmp_path):
    write_sweep_run(tmp_path)
    result = run_script(tmp_path, dither="yes")
    assert result.returncode != 0
    assert "dither_step_ps" not in result.stdout


def test_script_fails_without_tables(tmp_path):
    (tmp_path / "ngspice_stat.txt").write_text(stat_line())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "step_ps" not in result.stdout


def test_script_fails_on_garbled_table(tmp_path):
    errors = np.arange(-82, 81, 2) * PS
    write_sweep(tmp_path / "tdc_sweep.txt", errors, sweep_codes(EVEN, errors))
    text = (tmp_path / "tdc_sweep.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 3)
    (tmp_path / "tdc_sweep.txt").write_text("\n".join(text) + "\n")
    (tmp_path / "ngspice_stat.txt").write_text(stat_line())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "step_ps" not in result.stdout


def test_script_fails_without_cpu_time(tmp_path):
    errors = np.arange(-82, 81, 2) * PS
    write_sweep(tmp_path / "tdc_sweep.txt", errors, sweep_codes(EVEN, errors))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "cpu_s" not in result.stdout
