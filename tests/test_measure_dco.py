# ----------------------------------------------------------------------------
# test_measure_dco.py -- DCO bench measurement on synthetic bursts
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from measure import dco
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"

# ---------------------------------------------------------------- synthetic bench
STEP = 3.125e-12
TBAND = 24e-9
TOFF = 9e-9
TSTART = 12e-9
TFINE = 3e-9
VDD = 1.8
VG = 1.1
TAIL = 0.5


def band_frequencies():
    """20 MHz a band, 50 MHz of fine range, so every overlap is 60 %."""
    fine_zero = [3.5e9 - 20e6 * band for band in range(dco.BANDS)]
    fine_top = [value - 50e6 for value in fine_zero]
    return fine_zero, fine_top


def synthetic(fine_zero, fine_top, amplitude=0.6, silent=(), upper=(), ringing=(), p1_offset=0.0):
    """Columns of the bench: every band restarts, runs at fine 0, then at fine 63."""
    time = np.arange(0.0, dco.BANDS * TBAND + 0.5e-9, STEP)
    enable = np.zeros_like(time)
    fine = np.zeros_like(time)
    vp = np.zeros_like(time)
    sign = np.ones_like(time)

    for band in range(dco.BANDS):
        restart = band * TBAND + TOFF
        switch = restart + TSTART
        stop = switch + TFINE
        enable[(time >= restart) & (time < stop)] = VDD
        fine[(time >= switch) & (time < stop + 1e-9)] = VDD
        if band in silent:
            continue
        for start, end, frequency in ((restart + 1e-9, switch, fine_zero[band]),
                                      (switch, stop, fine_top[band])):
            if band in upper:
                frequency *= 2.65
            if band + 1 in ringing and end == stop:
                end = stop + TOFF + 1e-9
            mask = (time >= start) & (time < end)
            peak = amplitude[band] if np.ndim(amplitude) else amplitude
            vp[mask] = peak * np.sin(2 * math.pi * frequency * time[mask])
            if band in upper:
                sign[mask] = -1.0

    vs = sign * math.sqrt(2) * vp
    return {
        "time": time,
        "v(dco_en)": enable,
        "v(fine_seg9)": fine,
        "v(p1)": VDD + vp / 2 + p1_offset,
        "v(p2)": VDD - vp / 2,
        "v(s1)": VG + vs / 2,
        "v(s2)": VG - vs / 2,
        "v(tail)": np.full_like(time, TAIL),
    }


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")


# ---------------------------------------------------------------- known answers
def test_band_edges_and_overlap_of_known_bursts():
    fine_zero, fine_top = band_frequencies()
    figures, results = dco.evaluate(synthetic(fine_zero, fine_top))
    measured_zero = [result["frequency"][0] for result in results]
    measured_top = [result["frequency"][1] for result in results]
    assert figures["f_high_ghz"] == pytest.approx(3.5, abs=1e-3)
    assert figures["f_low_ghz"] == pytest.approx((3.5e9 - 20e6 * 31 - 50e6) / 1e9, abs=1e-3)
    assert figures["band_overlap_pct"] == pytest.approx(60.0, abs=1.5)
    assert figures["lower_mode"] == 1.0
    assert np.allclose(measured_zero, fine_zero, rtol=2e-4)
    assert np.allclose(measured_top, fine_top, rtol=2e-4)


def test_pair_stress_of_known_swing():
    fine_zero, fine_top = band_frequencies()
    figures, _ = dco.evaluate(synthetic(fine_zero, fine_top, amplitude=0.6))
    assert figures["vds_peak_v"] == pytest.approx(VDD + 0.3 - TAIL, abs=2e-3)
    assert figures["vdg_peak_v"] == pytest.approx(VDD + 0.3 - VG + math.sqrt(2) * 0.3, abs=2e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_swing_range_over_bands_in_either_order(rising):
    fine_zero, fine_top = band_frequencies()
    peaks = np.linspace(0.3, 0.9, dco.BANDS)
    if not rising:
        peaks = peaks[::-1]
    figures, _ = dco.evaluate(synthetic(fine_zero, fine_top, amplitude=peaks))
    assert figures["swing_min_v"] == pytest.approx(0.3, abs=3e-3)
    assert figures["swing_max_v"] == pytest.approx(0.9, abs=3e-3)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_pair_stress_takes_the_worse_device(offset):
    fine_zero, fine_top = band_frequencies()
    figures, _ = dco.evaluate(synthetic(fine_zero, fine_top, amplitude=0.6, p1_offset=offset))
    worse = max(offset, 0.0)
    assert figures["vds_peak_v"] == pytest.approx(VDD + 0.3 - TAIL + worse, abs=2e-3)


@pytest.mark.parametrize("narrow_first", [True, False])
def test_overlap_takes_the_least_pair_in_either_order(narrow_first):
    fine_zero = [3.30e9, 3.27e9, 3.24e9]
    fine_top = [3.25e9, 3.22e9, 3.19e9]
    # The narrow pair of bands is either the first or the second
    fine_zero[1] = 3.27e9 if narrow_first else 3.28e9
    fine_zero[2] = 3.25e9 if narrow_first else 3.24e9
    expected = 40.0 if narrow_first else (3.24e9 - 3.22e9) / (3.28e9 - 3.22e9) * 100
    assert dco.band_overlap(fine_zero, fine_top) == pytest.approx(expected)


def test_overlap_sign_follows_the_gap():
    # Band 1 starts below the bottom of band 0, so the overlap is negative
    assert dco.band_overlap([3.30e9, 3.20e9], [3.25e9, 3.15e9]) == pytest.approx(-100.0)


# ---------------------------------------------------------------- mode and start-up
def test_band_that_never_starts_clears_lower_mode():
    fine_zero, fine_top = band_frequencies()
    figures, _ = dco.evaluate(synthetic(fine_zero, fine_top, silent=(7,)))
    assert figures["lower_mode"] == 0.0
    assert figures["f_low_ghz"] is None
    with pytest.raises(MeasurementError):
        dco.emit("f_low_ghz", figures["f_low_ghz"])


def test_upper_mode_band_clears_lower_mode():
    fine_zero, fine_top = band_frequencies()
    figures, _ = dco.evaluate(synthetic(fine_zero, fine_top, upper=(5,)))
    assert figures["lower_mode"] == 0.0


def test_band_that_did_not_ring_down_clears_lower_mode():
    fine_zero, fine_top = band_frequencies()
    figures, _ = dco.evaluate(synthetic(fine_zero, fine_top, ringing=(12,)))
    assert figures["lower_mode"] == 0.0


# ---------------------------------------------------------------- files
def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    fine_zero, fine_top = band_frequencies()
    write_table(tmp_path / dco.WAVE_FILE, synthetic(fine_zero, fine_top))
    (tmp_path / dco.LOG_FILE).write_text((CASES / "dco_run.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dco.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["f_high_ghz"]) == pytest.approx(3.5, abs=1e-3)
    assert float(printed["lower_mode"]) == 1.0
    assert float(printed["cpu_s"]) == pytest.approx(287.5)


def test_cpu_seconds_from_log():
    assert dco.cpu_seconds(CASES / "dco_run.log") == pytest.approx(287.5)


def test_missing_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        dco.main()
    with pytest.raises(MeasurementError):
        dco.cpu_seconds(tmp_path / dco.LOG_FILE)
    (tmp_path / dco.LOG_FILE).write_text("tail_code = 6\n")
    with pytest.raises(MeasurementError):
        dco.cpu_seconds(tmp_path / dco.LOG_FILE)


def test_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / dco.WAVE_FILE).write_text((CASES / "dco_wave_garbled.txt").read_text())
    with pytest.raises(MeasurementError):
        dco.main()


def test_missing_column_fails(tmp_path, monkeypatch):
    fine_zero, fine_top = band_frequencies()
    table = synthetic(fine_zero, fine_top)
    del table["v(tail)"]
    write_table(tmp_path / dco.WAVE_FILE, table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        dco.main()


def test_short_run_fails():
    fine_zero, fine_top = band_frequencies()
    table = synthetic(fine_zero, fine_top)
    keep = table["time"] < 20 * TBAND
    with pytest.raises(MeasurementError):
        dco.evaluate({name: values[keep] for name, values in table.items()})
