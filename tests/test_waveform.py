# ----------------------------------------------------------------------------
# test_waveform.py -- table reader and crossing finder
# ----------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from measure.waveform import MeasurementError, crossings, process_cpu_seconds, read_table, spice_number


def test_crossings_of_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 1e9 * time + 0.3)
    rise = crossings(time, value, 0.0, "rise")
    fall = crossings(time, value, 0.0, "fall")
    assert np.allclose(np.diff(rise), 1e-9, rtol=1e-6)
    expected_first_rise = (2 * np.pi - 0.3) / (2 * np.pi * 1e9)
    assert rise[0] == pytest.approx(expected_first_rise, abs=1e-14)
    assert fall[0] == pytest.approx(expected_first_rise - 0.5e-9, abs=1e-14)


def test_crossings_edge_is_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, value, 0.5, "rise").tolist() == [0.5]
    assert crossings(time, value, 0.5, "fall").tolist() == [2.5]
    assert len(crossings(time, value, 0.5, "both")) == 2


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    table = read_table(path, ["v(a)"])
    assert table["v(a)"].tolist() == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1e-9 x\n2e-9 3\n",
    "time v(a)\n0 1\n1e-9\n2e-9 3\n",
    "time v(a)\n0 1\n0 2\n1e-9 3\n",
    "time v(a)\n0 1\n1e-9 nan\n2e-9 3\n",
])
def test_read_table_rejects_garbled_input(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path)


def test_read_table_rejects_missing_file_and_column(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["v(b)"])


def test_process_cpu_counts_a_finished_child():
    before = process_cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert process_cpu_seconds() - before > 0.01


# ---------------------------------------------------------------- SPICE numbers

@pytest.mark.parametrize("text, unit, value", [("4fF", "F", 4e-15), ("4f", "F", 4e-15), ("1.0245e-16", "F", 1.0245e-16),
                                               ("3a", "", 3e-18), ("2.5MEG", "", 2.5e6), ("-7m", "", -7e-3)])
def test_spice_number_scales_and_unit(text, unit, value):
    assert spice_number(text, unit) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, unit", [("2ff", ""), ("4pX", "F"), ("fF", "F"), ("4 fF", "F"), ("", "F")])
def test_garbled_spice_number_with_a_unit_fails(text, unit):
    with pytest.raises(MeasurementError):
        spice_number(text, unit)
