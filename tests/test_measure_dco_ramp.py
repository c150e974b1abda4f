# ----------------------------------------------------------------------------
# test_measure_dco_ramp.py -- DCO ramp measurement on synthetic bursts
# ----------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import dco_ramp
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"

STEP = 5e-12
CODE_AT = 16e-9
SWITCH = 24e-9
STOP = 27e-9
VDD = 1.8
VG = 1.1
FINE_ZERO = 3.23e9
FINE_TOP = 3.18e9
STAT_CPU = 138.82             # user and system time in dco_ngspice_stat.txt


def synthetic(swing=0.7, stepped_swing=0.75, pushing=2e6, code=11, step=1, fine_zero=FINE_ZERO, fine_top=FINE_TOP):
    """One start from rest at code, code + step from CODE_AT, fine 63 from SWITCH."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    vp = np.zeros_like(time)
    for first, last, level, frequency in ((1e-9, CODE_AT, swing, fine_zero - pushing),
                                          (CODE_AT, SWITCH, stepped_swing, fine_zero),
                                          (SWITCH, STOP + STEP, stepped_swing, fine_top)):
        mask = (time >= first) & (time < last)
        vp[mask] = level * np.sin(2 * math.pi * frequency * time[mask])
    codes = np.where(time < CODE_AT, code, code + step)
    vs = math.sqrt(2) * vp
    table = {
        "time": time,
        "v(dco_en)": VDD * np.clip(time / 100e-12, 0.0, 1.0),
        "v(fine_seg9)": np.where(time >= SWITCH, VDD, 0.0),
        "v(p1)": VDD + vp / 2,
        "v(p2)": VDD - vp / 2,
        "v(s1)": VG + vs / 2,
        "v(s2)": VG - vs / 2,
        "v(tail)": np.full_like(time, 0.5),
        "v(band)": np.full_like(time, 13.0),
    }
    for bit in range(5):
        table[f"v(tail{bit})"] = VDD * (np.floor(codes / 2 ** bit) % 2)
    return table


def vdg_of(swing):
    return VDD + swing / 2 - VG + math.sqrt(2) * swing / 2


@pytest.mark.parametrize("pushing", [2e6, -1.5e6])
def test_swing_stress_and_pushing_of_known_bursts(pushing):
    figures, setting = dco_ramp.evaluate(synthetic(pushing=pushing))
    assert figures["swing_ramp_v"] == pytest.approx(0.7, abs=3e-3)
    assert figures["pushing_mhz_per_code"] == pytest.approx(pushing / 1e6, abs=0.15)
    assert setting == pytest.approx({"band": 13, "code": 11, "fine_zero": FINE_ZERO, "fine_top": FINE_TOP}, rel=2e-4)


@pytest.mark.parametrize("swing, stepped", [(0.7, 0.9), (0.9, 0.7)])
def test_stress_is_read_before_the_code_step(swing, stepped):
    figures, _ = dco_ramp.evaluate(synthetic(swing=swing, stepped_swing=stepped))
    assert figures["vdg_ramp_v"] == pytest.approx(vdg_of(swing), abs=2e-3)


@pytest.mark.parametrize("step", [0, 2])
def test_code_step_other_than_one_fails(step):
    with pytest.raises(MeasurementError, match="not by one"):
        dco_ramp.evaluate(synthetic(step=step))


@pytest.mark.parametrize("fine_zero, fine_top", [(3.19e9, 3.14e9), (3.26e9, 3.21e9)])
def test_band_that_misses_the_lock_frequency_fails(fine_zero, fine_top):
    with pytest.raises(MeasurementError, match="does not hold"):
        dco_ramp.evaluate(synthetic(fine_zero=fine_zero, fine_top=fine_top))


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    table = synthetic()
    data = np.column_stack(list(table.values()))
    np.savetxt(tmp_path / dco_ramp.WAVE_FILE, data, header=" ".join(table), comments="", fmt="%.9e")
    shutil.copy(CASES / "dco_ngspice_stat.txt", tmp_path / dco_ramp.STAT_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dco_ramp.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == {"swing_ramp_v", "vdg_ramp_v", "pushing_mhz_per_code", "cpu_s"}
    assert float(printed["cpu_s"]) == pytest.approx(STAT_CPU)


def test_oscillator_disabled_in_the_measured_spans_fails():
    table = synthetic()
    table["v(dco_en)"][table["time"] > 20e-9] = 0.0
    with pytest.raises(MeasurementError, match="dco_en"):
        dco_ramp.evaluate(table)


@pytest.mark.parametrize("missing", ["v(band)", "v(tail2)", dco_ramp.WAVE_FILE])
def test_missing_input_fails(tmp_path, monkeypatch, missing):
    table = synthetic()
    table.pop(missing, None)
    if missing != dco_ramp.WAVE_FILE:
        data = np.column_stack(list(table.values()))
        np.savetxt(tmp_path / dco_ramp.WAVE_FILE, data, header=" ".join(table), comments="", fmt="%.9e")
    shutil.copy(CASES / "dco_ngspice_stat.txt", tmp_path / dco_ramp.STAT_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        dco_ramp.main()
