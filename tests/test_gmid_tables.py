# ----------------------------------------------------------------------------
# test_gmid_tables.py -- gm/ID, delay and MIM table arithmetic
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.waveform import MeasurementError
from model import gmid_tables as tables

THRESHOLD = 0.4
SQUARE_K = 2e-4

# ---------------------------------------------------------------- synthetic devices


def square_law(vgs):
    return SQUARE_K * (vgs - THRESHOLD) ** 2


def test_square_law_gm_over_id():
    vgs = np.linspace(0.5, 1.5, 201)
    ratio = tables.gm_over_id(vgs, square_law(vgs))
    assert np.allclose(ratio, 2 / (vgs - THRESHOLD), rtol=0.02)


def test_weak_inversion_gm_over_id():
    slope_factor, thermal = 1.3, 0.02585
    vgs = np.linspace(0.0, 0.4, 81)
    current = 1e-12 * np.exp(vgs / (slope_factor * thermal))
    ratio = tables.gm_over_id(vgs, current)
    assert np.allclose(ratio, 1 / (slope_factor * thermal), rtol=0.01)


@pytest.mark.parametrize("vgs, current", [
    ([0.6, 0.5, 0.7, 0.8, 0.9], [1, 2, 3, 4, 5]),
    ([0.5, 0.6, 0.6, 0.8, 0.9], [1, 2, 3, 4, 5]),
    ([0.5, 0.6, 0.7, 0.8], [1, 2, 3, 4]),
    ([0.5, 0.6, 0.7, 0.8, 0.9], [1, 2, 3, 4]),
    ([0.5, 0.6, 0.7, 0.8, 0.9], [1, 2, float("nan"), 4, 5]),
    ([0.5, 0.6, 0.7, 0.8, 0.9], [1, 2, 0, 4, 5]),
    ([0.5, 0.6, 0.7, 0.8, 0.9], [-1, -2, -3, -4, -5]),
])
def test_bad_sweep_raises(vgs, current):
    with pytest.raises(MeasurementError):
        tables.gm_over_id(np.array(vgs), np.array(current, dtype=float))


def test_transit_frequency():
    assert tables.transit_frequency(1e-3, 10e-15) == pytest.approx(15.9155e9, rel=1e-4)
    with pytest.raises(MeasurementError):
        tables.transit_frequency(1e-3, 0.0)


def test_resample_on_grid():
    vgs = np.linspace(0, 1.8, 361)
    sampled = tables.resample(vgs, {"line": 3 * vgs + 1}, [0.0, 0.05, 1.8])
    assert sampled["line"] == pytest.approx([1.0, 1.15, 6.4])
    with pytest.raises(MeasurementError):
        tables.resample(vgs, {"line": vgs}, [0.0, 1.85])


# ---------------------------------------------------------------- gm/ID targets


def test_target_on_square_law():
    vgs = np.linspace(0.45, 1.8, 271)
    current = square_law(vgs)
    ratio = 2 / (vgs - THRESHOLD)
    found = tables.at_gm_over_id(vgs, ratio, {"current": current}, 10.0)
    assert found["vgs"] == pytest.approx(THRESHOLD + 0.2, abs=1e-3)
    assert found["current"] == pytest.approx(SQUARE_K * 0.04, rel=0.02)


def test_target_ignores_leakage_peak():
    vgs = np.linspace(0.0, 1.0, 11)
    ratio = np.array([25, 18, 14, 14.5, 15.5, 16, 14, 12, 10, 8, 6], dtype=float)
    found = tables.at_gm_over_id(vgs, ratio, {"ratio": ratio}, 15.0)
    assert found["vgs"] == pytest.approx(0.55)
    assert found["ratio"] == pytest.approx(15.0)


def test_target_out_of_reach():
    vgs = np.linspace(0.0, 1.0, 11)
    ratio = np.linspace(16, 4, 11)
    assert tables.at_gm_over_id(vgs, ratio, {}, 20.0) is None
    with pytest.raises(MeasurementError):
        tables.at_gm_over_id(vgs, ratio, {}, 3.0)


def test_model_gm_cross_check():
    vgs = np.linspace(0.0, 1.8, 361)
    current = 1e-7 * np.log1p(np.exp((vgs - THRESHOLD) / 0.07)) ** 2
    gm = tables.slope(vgs, current)
    assert tables.check_transconductance("square", vgs, current, gm) < 0.01
    with pytest.raises(MeasurementError):
        tables.check_transconductance("square", vgs, current, 2 * gm)


# ---------------------------------------------------------------- inverter delay


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


def inverter_waveforms(vdd=1.8):
    time = np.arange(0, 3e-9, 1e-12)
    vin = np.where(time < 1.5e-9,
                   ramp(time, 0.99e-9, 20e-12, vdd, 0),
                   ramp(time, 1.99e-9, 20e-12, 0, vdd))
    vout = np.where(time < 1.5e-9,
                    ramp(time, 1.005e-9, 50e-12, 0, vdd),
                    ramp(time, 2.0075e-9, 25e-12, vdd, 0))
    return time, vin, vout


def test_inverter_edges():
    edges = tables.inverter_edges(*inverter_waveforms(), 1.8)
    assert edges["tpd_rise"] == pytest.approx(30e-12, abs=0.1e-12)
    assert edges["tpd_fall"] == pytest.approx(20e-12, abs=0.1e-12)
    assert edges["slew_rise"] == pytest.approx(40e-12, abs=0.1e-12)
    assert edges["slew_fall"] == pytest.approx(20e-12, abs=0.1e-12)


def test_inverter_edges_need_full_swing():
    time, vin, vout = inverter_waveforms()
    with pytest.raises(MeasurementError):
        tables.inverter_edges(time, vin, 0.8 * vout, 1.8)
    with pytest.raises(MeasurementError):
        tables.inverter_edges(time, vin, np.zeros_like(vout), 1.8)
    with pytest.raises(MeasurementError):
        tables.inverter_edges(time[:-1], vin, vout, 1.8)


# ---------------------------------------------------------------- MIM and ngspice output


def test_capacitance_from_quadrature_current():
    current = -2 * math.pi * 1e6 * 50e-15
    assert tables.capacitance(current, 1e6) == pytest.approx(50e-15)
    assert tables.capacitance(-current, 1e6) == pytest.approx(50e-15)
    with pytest.raises(MeasurementError):
        tables.capacitance(0.0, 1e6)


def test_echoed_value():
    log = "No. of Data Rows : 1\nmim_quadrature_5 = -3.33292E-07\nNote: done\n"
    assert tables.echoed(log, "mim_quadrature_5") == pytest.approx(-3.33292e-7)


@pytest.mark.parametrize("log", [
    "No. of Data Rows : 1\n",
    "mim_quadrature_5 = 1e-7\nmim_quadrature_5 = 2e-7\n",
    "mim_quadrature_5 = nonsense\n",
])
def test_echoed_missing_or_garbled(log):
    with pytest.raises(MeasurementError):
        tables.echoed(log, "mim_quadrature_5")


def test_junction_geometry():
    assert tables.junctions(1.0) == "ad=0.29 as=0.29 pd=2.58 ps=2.58"


def test_decks_give_every_device_its_junctions():
    lines, _ = tables.gmid_deck()
    corner = tables.corner_deck(tables.CORNERS[1])
    devices = [line for line in lines + corner if " sky130_fd_pr__" in line and "fet" in line]
    assert devices
    assert all("ad=" in line and "ps=" in line for line in devices)
    assert not lines[0].startswith(".") and not corner[0].startswith(".")


def test_written_table_starts_with_notice(tmp_path):
    path = tmp_path / "table.csv"
    tables.write_csv(path, ["# conditions"], ["a", "b"], [[1, 2]])
    assert path.read_text().splitlines() == [tables.HEADER, "# conditions", "a,b", "1,2"]
