# ----------------------------------------------------------------------------
# test_measure_divider.py -- divider sweep measurement
# ----------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np
import pytest

from measure import divider
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
RAIL = 1.8
RELEASE = 1.0e-9
LATENCY = 0.35e-9


# ---------------------------------------------------------------- synthetic runs

def square(time, first_rise, period, high_first=True):
    """Clock of the given period whose first rising edge after release is first_rise."""
    phase = np.mod(time - first_rise, period) / period
    wave = np.where(phase < 0.5, RAIL, 0.0)
    if high_first:
        wave = np.where(time < first_rise - period / 2, RAIL, wave)
    return wave


def synthetic_table(f_ghz, ratio=32, tap_ratios=(2, 4), periods=6, currents=(1e-3, 0.5e-3, 0.3e-3, 1.2e-3)):
    period = 1e-9 / f_ghz
    stop = RELEASE + (divider.RATIO * periods + 4) * period
    time = np.linspace(0.0, stop, int(stop / period * 50) + 1)
    first_input = np.ceil(RELEASE / period) * period
    table = {
        "time": time,
        "vin": 0.6 * np.sin(2 * np.pi * time / period),
        "v(rst)": np.clip((RELEASE + 25e-12 - time) / 50e-12, 0, 1) * RAIL,
        "v(fb)": square(time, first_input + (ratio - 1) * period + LATENCY, ratio * period),
        "v_rail": np.full_like(time, RAIL),
    }
    for names, tap in zip((("v(d1)", "v(clk1600)"), ("v(d2)", "v(clk800)")), tap_ratios):
        table[names[0]] = square(time, first_input + (tap - 1) * period + LATENCY, tap * period)
        table[names[1]] = square(time, first_input + (tap - 1) * period + LATENCY + 0.1e-9, tap * period)
    for name, current in zip(divider.SUPPLIES, currents):
        table[name] = np.full_like(time, current)
    return table


def write_run(folder, points, sweep_words=None, stat=True):
    folder.mkdir(exist_ok=True)
    words = sweep_words or [f"{frequency:g}" for frequency in points]
    (folder / "sweep.txt").write_text(" ".join(words) + "\n")
    for frequency, table in points.items():
        names = ["time", *divider.COLUMNS]
        rows = np.column_stack([table[name] for name in names])
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows)
        (folder / f"divider_{frequency:g}.txt").write_text(text + "\n")
    if stat:
        (folder / "ngspice_stat.txt").write_text((CASES / "divider_ngspice_stat.txt").read_text())
    return folder


# ---------------------------------------------------------------- one point

def test_divide_by_32_passes():
    passes, first = divider.check_point(synthetic_table(3.2), 3.2)
    assert passes
    assert first == pytest.approx((np.ceil(RELEASE * 3.2e9) + 31) / 3.2e9 + LATENCY, abs=2e-12)


@pytest.mark.parametrize("ratio", [31, 33, 16])
def test_wrong_feedback_ratio_fails(ratio):
    passes, _ = divider.check_point(synthetic_table(3.2, ratio=ratio), 3.2)
    assert not passes


@pytest.mark.parametrize("taps", [(4, 4), (2, 8), (4, 2)])
def test_wrong_tap_ratio_fails(taps):
    passes, _ = divider.check_point(synthetic_table(3.2, tap_ratios=taps), 3.2)
    assert not passes


@pytest.mark.parametrize("name", ["v(clk1600)", "v(clk800)"])
def test_silent_clock_driver_fails(name):
    table = synthetic_table(3.2)
    table[name] = np.zeros_like(table["time"])
    passes, _ = divider.check_point(table, 3.2)
    assert not passes


def test_silent_feedback_fails():
    table = synthetic_table(3.2)
    table["v(fb)"] = np.full_like(table["time"], RAIL)
    assert divider.check_point(table, 3.2) == (False, None)


def test_input_at_other_frequency_raises():
    with pytest.raises(MeasurementError):
        divider.check_point(synthetic_table(3.2), 3.6)


def test_short_run_raises():
    with pytest.raises(MeasurementError):
        divider.check_point(synthetic_table(3.2, periods=4), 3.2)


def test_reset_never_released_raises():
    table = synthetic_table(3.2)
    table["v(rst)"] = np.full_like(table["time"], RAIL)
    with pytest.raises(MeasurementError):
        divider.check_point(table, 3.2)


# ---------------------------------------------------------------- sweep result

@pytest.mark.parametrize("results, expected", [
    ({2.8: True, 3.2: True, 3.6: False, 4.0: True}, 3.2),
    ({4.0: True, 3.6: False, 3.2: True, 2.8: True}, 3.2),
    ({3.6: True, 2.8: True, 4.0: True, 3.2: True}, 4.0),
    ({4.0: False, 3.2: True, 2.8: True, 3.6: True}, 3.6),
    ({2.8: False, 3.2: True, 4.0: True}, 0.0),
])
def test_highest_passing_in_any_order(results, expected):
    assert divider.highest_passing(results) == expected


# ---------------------------------------------------------------- supply

def test_window_mean_of_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert divider.window_mean(time, time * 2, 0.5, 3.5) == pytest.approx(4.0)


# ---------------------------------------------------------------- whole run

def test_whole_run(tmp_path):
    points = {2.8: synthetic_table(2.8), 3.2: synthetic_table(3.2), 3.6: synthetic_table(3.6, ratio=31)}
    figures, results = divider.measure(write_run(tmp_path / "run", points))
    assert results == {2.8: True, 3.2: True, 3.6: False}
    assert figures["f_max_ghz"] == 3.2
    release_to_edge = (np.ceil(RELEASE * 3.2e9) + 31) / 3.2e9 + LATENCY - RELEASE
    assert figures["release_edge_ns"] == pytest.approx(release_to_edge * 1e9, abs=0.01)
    assert figures["power_mw"] == pytest.approx(RAIL * 3.0, rel=1e-3)
    assert figures["chain_ma"] == pytest.approx(0.3, rel=1e-3)
    assert figures["cpu_s"] == pytest.approx((1250 + 34) / os.sysconf("SC_CLK_TCK"))
    assert not any(name.startswith("duty") for name in figures)


def test_missing_point_file_raises(tmp_path):
    points = {2.8: synthetic_table(2.8), 3.2: synthetic_table(3.2)}
    folder = write_run(tmp_path / "run", points, sweep_words=["2.8", "3.2", "3.6"])
    with pytest.raises(MeasurementError):
        divider.measure(folder)


def test_missing_nominal_point_raises(tmp_path):
    folder = write_run(tmp_path / "run", {2.8: synthetic_table(2.8)})
    with pytest.raises(MeasurementError):
        divider.measure(folder)


def test_garbled_sweep_list_raises(tmp_path):
    folder = write_run(tmp_path / "run", {3.2: synthetic_table(3.2)}, sweep_words=["3.2GHz"])
    with pytest.raises(MeasurementError):
        divider.measure(folder)


def test_missing_column_raises(tmp_path):
    folder = write_run(tmp_path / "run", {3.2: synthetic_table(3.2)})
    path = folder / "divider_3.2.txt"
    path.write_text(path.read_text().replace("i_drv", "i_other", 1))
    with pytest.raises(MeasurementError):
        divider.measure(folder)


def test_truncated_point_file_raises(tmp_path):
    folder = write_run(tmp_path / "run", {3.2: synthetic_table(3.2)})
    path = folder / "divider_3.2.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2] + [lines[-1][:40]]) + "\n")
    with pytest.raises(MeasurementError):
        divider.measure(folder)


@pytest.mark.parametrize("text", ["", "1234 (ngspice) S 1 2", "garbage"])
def test_garbled_cpu_record_raises(tmp_path, text):
    folder = write_run(tmp_path / "run", {3.2: synthetic_table(3.2)}, stat=False)
    (folder / "ngspice_stat.txt").write_text(text)
    with pytest.raises(MeasurementError):
        divider.measure(folder)


def test_no_run_folder_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        divider.main()
