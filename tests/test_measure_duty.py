# ----------------------------------------------------------------------------
# test_measure_duty.py -- duty of the clock driver outputs
# ----------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np
import pytest

from measure import duty
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
RAIL = 1.8
RELEASE = 4.0e-9
INPUT = 1e-9 / 3.2
LATENCY = 1.4e-9
STEPS = 100


# ---------------------------------------------------------------- synthetic runs

def clock(time, first_rise, periods, duties):
    """Clock from first_rise on whose cycles take the given lengths and duties in turn, low before."""
    wave = np.zeros_like(time)
    begin, index = first_rise, 0
    while begin < time[-1]:
        length = periods[index % len(periods)]
        high = (time >= begin) & (time < begin + duties[index % len(duties)] * length)
        wave[high] = RAIL
        begin += length
        index += 1
    return wave


def synthetic_table(duty_1600=(0.5,), duty_800=(0.5,), periods_1600=(2 * INPUT,), period_800=4 * INPUT,
                    f_ghz=3.2, stop=19e-9):
    time = np.linspace(0.0, stop, int(stop / INPUT) * STEPS + 1)
    return {
        "time": time,
        "vin": 0.28 * np.sin(2 * np.pi * f_ghz * 1e9 * time),
        "v(rst)": np.clip((RELEASE + 25e-12 - time) / 50e-12, 0, 1) * RAIL,
        "v(clk1600)": clock(time, RELEASE + LATENCY, periods_1600, duty_1600),
        "v(clk800)": clock(time, RELEASE + LATENCY + 2 * INPUT, (period_800,), duty_800),
        "v_rail": np.full_like(time, RAIL),
    }


def write_run(folder, table, stat=True):
    folder.mkdir(exist_ok=True)
    names = ["time", *duty.COLUMNS]
    rows = np.column_stack([table[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows)
    (folder / "duty.txt").write_text(text + "\n")
    if stat:
        (folder / "ngspice_stat.txt").write_text((CASES / "divider_ngspice_stat.txt").read_text())
    return folder


# ---------------------------------------------------------------- duty of one clock

def trapezoid(time, period, high, rise, fall):
    """Clock from 0 to RAIL whose edges are linear ramps; high is the time from mid-rise to mid-fall."""
    phase = np.mod(time, period)
    up = np.clip((phase + rise / 2) / rise, 0, 1)
    down = np.clip((phase - high + fall / 2) / fall, 0, 1)
    return RAIL * (up - down)


@pytest.mark.parametrize("high", [0.4e-9, 0.6e-9])
def test_duty_of_slow_edges_at_half_supply(high):
    time = np.linspace(0.0, 20e-9, 200001)
    wave = trapezoid(time - 0.3e-9, 1e-9, high, 200e-12, 40e-12)
    assert duty.duty_percent(time, wave, RAIL / 2, 1e-9, 19e-9) == pytest.approx(high / 1e-9 * 100, abs=0.05)


def test_duty_window_too_short_raises():
    time = np.linspace(0.0, 20e-9, 20001)
    wave = clock(time, 0.3e-9, (1e-9,), (0.5,))
    with pytest.raises(MeasurementError):
        duty.duty_percent(time, wave, RAIL / 2, 1e-9, 1e-9 + duty.MIN_DUTY_CYCLES * 1e-9 - 0.1e-9)


@pytest.mark.parametrize("start, stop, level", [(10.35e-9, 10.4e-9, 0.0), (10.9e-9, 10.95e-9, RAIL)])
def test_duty_of_glitched_clock_raises(start, stop, level):
    time = np.linspace(0.0, 20e-9, 20001)
    wave = clock(time, 0.3e-9, (1e-9,), (0.5,))
    wave[(time > start) & (time < stop)] = level
    with pytest.raises(MeasurementError):
        duty.duty_percent(time, wave, RAIL / 2, 1e-9, 19e-9)


# ---------------------------------------------------------------- figures

@pytest.mark.parametrize("duties", [(0.46, 0.53), (0.53, 0.46)])
def test_figures_follow_their_taps(duties):
    figures = duty.figures(synthetic_table(duty_1600=(duties[0],), duty_800=(duties[1],)))
    assert figures["duty_1600_pct"] == pytest.approx(duties[0] * 100, abs=0.1)
    assert figures["duty_800_pct"] == pytest.approx(duties[1] * 100, abs=0.1)


@pytest.mark.parametrize("order", [(0.45, 0.55), (0.55, 0.45)])
def test_alternating_cycles_are_averaged_in_pairs(order):
    # An odd count of cycles would read 50 +- 0.3 % here.
    table = synthetic_table(duty_1600=order, periods_1600=(2 * INPUT + 5e-12, 2 * INPUT - 5e-12))
    assert duty.figures(table)["duty_1600_pct"] == pytest.approx(50.0, abs=0.05)


def test_settling_cycles_are_left_out():
    # Cycles that start within 1.9 ns of the release sit at 30 %.
    table = synthetic_table(duty_800=(0.52,))
    early = (table["time"] > RELEASE) & (table["time"] < RELEASE + 1.9e-9)
    table["v(clk1600)"][early] = clock(table["time"], RELEASE + LATENCY, (2 * INPUT,), (0.3,))[early]
    figures = duty.figures(table)
    assert figures["duty_1600_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["duty_800_pct"] == pytest.approx(52.0, abs=0.1)


def test_swapped_outputs_raise():
    table = synthetic_table()
    table["v(clk1600)"], table["v(clk800)"] = table["v(clk800)"], table["v(clk1600)"]
    with pytest.raises(MeasurementError):
        duty.figures(table)


def test_output_at_other_ratio_raises():
    with pytest.raises(MeasurementError):
        duty.figures(synthetic_table(period_800=8 * INPUT, stop=30e-9))


def test_input_at_other_frequency_raises():
    with pytest.raises(MeasurementError):
        duty.figures(synthetic_table(f_ghz=3.6))


def test_short_run_raises():
    with pytest.raises(MeasurementError):
        duty.figures(synthetic_table(stop=14e-9))


@pytest.mark.parametrize("name", ["v(clk1600)", "v(clk800)"])
def test_stuck_driver_raises(name):
    table = synthetic_table()
    table[name] = np.full_like(table["time"], RAIL)
    with pytest.raises(MeasurementError):
        duty.figures(table)


def test_reset_never_released_raises():
    table = synthetic_table()
    table["v(rst)"] = np.full_like(table["time"], RAIL)
    with pytest.raises(MeasurementError):
        duty.figures(table)


# ---------------------------------------------------------------- whole run

def test_whole_run(tmp_path):
    figures = duty.measure(write_run(tmp_path / "run", synthetic_table(duty_1600=(0.47,), duty_800=(0.51,))))
    assert figures["duty_1600_pct"] == pytest.approx(47.0, abs=0.1)
    assert figures["duty_800_pct"] == pytest.approx(51.0, abs=0.1)
    assert figures["cpu_s"] == pytest.approx((1250 + 34) / os.sysconf("SC_CLK_TCK"))


def test_missing_column_raises(tmp_path):
    folder = write_run(tmp_path / "run", synthetic_table())
    path = folder / "duty.txt"
    path.write_text(path.read_text().replace("v(clk800)", "v(clk400)", 1))
    with pytest.raises(MeasurementError):
        duty.measure(folder)


def test_truncated_file_raises(tmp_path):
    folder = write_run(tmp_path / "run", synthetic_table())
    path = folder / "duty.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2] + [lines[-1][:40]]) + "\n")
    with pytest.raises(MeasurementError):
        duty.measure(folder)


def test_missing_waveform_raises(tmp_path):
    folder = write_run(tmp_path / "run", synthetic_table())
    (folder / "duty.txt").unlink()
    with pytest.raises(MeasurementError):
        duty.measure(folder)


@pytest.mark.parametrize("text", ["", "1234 (ngspice) S 1 2", "1234 (sh) S 1 2 3 4 5 6 7 8 9 10 11 12 13"])
def test_garbled_cpu_record_raises(tmp_path, text):
    folder = write_run(tmp_path / "run", synthetic_table(), stat=False)
    (folder / "ngspice_stat.txt").write_text(text)
    with pytest.raises(MeasurementError):
        duty.measure(folder)


def test_no_run_folder_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        duty.main()
