# ----------------------------------------------------------------------------
# test_isf.py -- kick phase shifts, bias points and .noise tables
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from benches import dco_noise
from measure.isf import device_density, flicker_sum, kick_shifts, read_noise_raw, sample_cycle
from measure.waveform import MeasurementError
from model.phase_noise import flicker_fm, white_fm

CASES = Path(__file__).parent / "cases"

# ---------------------------------------------------------------- synthetic runs
FREQUENCY = 3.0e9
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 100
START = 2e-9
SPACING = 10 * PERIOD
RECOVERY = 1e-9
TAU = 1.5e-9
SHIFTS = np.array([2e-3, -1e-3, 0.5e-3, -2e-3, 1.5e-3, 0.25e-3, -0.75e-3, 1e-3])  # rad
FRACTIONS = np.array([0.0, 0.25, 0.5, 0.75, 0.1, 0.4, 0.6, 0.9])                # of a cycle


def drift(time):
    """Slow settling of the bias, common to both runs."""
    return 0.02 * (1 - np.exp(-time / 20e-9))


def runs(shifts=SHIFTS, tail=0.4):
    time = np.arange(0, START + (len(shifts) + 1.5) * SPACING, STEP)
    kicks = START + (np.arange(len(shifts)) + 0.3) * SPACING
    kicks = kicks + np.mod(FRACTIONS[:len(shifts)] - kicks / PERIOD, 1.0) * PERIOD
    phase = 2 * math.pi * FREQUENCY * time + drift(time)
    kicked = phase.copy()
    for kick, shift in zip(kicks, shifts):
        after = time > kick
        kicked += after * shift * (1 - tail * np.exp(-np.clip(time - kick, 0, None) / TAU))
    return time, np.sin(kicked), np.sin(phase), kicks


def test_shifts_both_signs():
    time, kicked, reference, kicks = runs()
    fit = kick_shifts(time, kicked, time, reference, kicks, RECOVERY)
    assert fit.phase_shifts == pytest.approx(SHIFTS, rel=0.02, abs=2e-5)
    assert fit.period == pytest.approx(PERIOD, rel=1e-3)
    assert fit.relaxation == pytest.approx(TAU, rel=0.3)


def test_phases_of_kicks():
    time, kicked, reference, kicks = runs()
    fit = kick_shifts(time, kicked, time, reference, kicks, RECOVERY)
    error = np.angle(np.exp(1j * (fit.phases - 2 * math.pi * FRACTIONS)))
    assert np.max(np.abs(error)) < 0.03


def test_drift_without_reference_is_taken_out():
    """Zero kicks read zero although the bias still settles."""
    time, kicked, reference, kicks = runs(shifts=np.zeros(6))
    fit = kick_shifts(time, kicked, time, reference, kicks, RECOVERY)
    assert np.max(np.abs(fit.phase_shifts)) < 1e-5


def test_best_relaxation_in_either_order():
    time, kicked, reference, kicks = runs()
    candidates = np.array([0.5e-9, 1.5e-9, 5e-9])
    forward = kick_shifts(time, kicked, time, reference, kicks, RECOVERY, relaxation=candidates)
    backward = kick_shifts(time, kicked, time, reference, kicks, RECOVERY, relaxation=candidates[::-1])
    assert forward.relaxation == backward.relaxation == pytest.approx(1.5e-9)


def test_extra_edge_fails():
    time, kicked, reference, kicks = runs()
    glitch = np.argmin(np.abs(time - (kicks[2] + 3 * PERIOD + PERIOD / 4)))
    kicked[glitch] = -kicked[glitch]
    with pytest.raises(MeasurementError):
        kick_shifts(time, kicked, time, reference, kicks, RECOVERY)


def test_kicks_too_close_fail():
    time, kicked, reference, kicks = runs()
    with pytest.raises(MeasurementError):
        kick_shifts(time, kicked, time, reference, kicks, recovery=SPACING)


def test_kick_after_the_run_fails():
    time, kicked, reference, kicks = runs()
    with pytest.raises(MeasurementError):
        kick_shifts(time, kicked, time, reference, np.append(kicks, time[-1] + 1e-9), RECOVERY)


def test_unrelated_reference_fails():
    time, kicked, _, kicks = runs()
    with pytest.raises(MeasurementError):
        kick_shifts(time, kicked, time, np.sin(2 * math.pi * 0.9 * FREQUENCY * time), kicks, RECOVERY)


# ---------------------------------------------------------------- bias points

def test_sample_cycle_known_phases():
    time = np.arange(0, 20 * PERIOD, STEP)
    angle = 2 * math.pi * FREQUENCY * time
    table = {"time": time, "v(p1)": 1.8 + 0.2 * np.sin(angle), "v(p2)": 1.8 - 0.2 * np.sin(angle),
             "v(tail)": 0.6 + 0.05 * np.cos(2 * angle)}
    period, _, points = sample_cycle(table, ["v(p1)", "v(tail)"], [0.0, math.pi / 2, math.pi], 0, time[-1])
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert [point["v(p1)"] for point in points] == pytest.approx([1.8, 2.0, 1.8], abs=2e-3)
    assert [point["v(tail)"] for point in points] == pytest.approx([0.65, 0.55, 0.65], abs=2e-3)


def test_sample_cycle_missing_column_fails():
    time = np.arange(0, 20 * PERIOD, STEP)
    table = {"time": time, "v(p1)": np.sin(2 * math.pi * FREQUENCY * time), "v(p2)": 0 * time}
    with pytest.raises(MeasurementError):
        sample_cycle(table, ["v(tail)"], [0.0], 0, time[-1])


# ---------------------------------------------------------------- .noise tables

def test_noise_table_known_resistor():
    """1 kohm at 125 C into a held node: 4 kT / R."""
    vectors = read_noise_raw(CASES / "noise_resistor_mosfet.txt")
    assert vectors["frequency"] == pytest.approx([1e6, 3e9])
    assert vectors["onoise_r1_thermal"] ** 2 == pytest.approx(4 * 1.380649e-23 * 398.15 / 1e3, rel=1e-3)
    whole, flicker = device_density(vectors, "xm1")
    assert np.all(flicker <= whole)
    assert flicker[0] > 10 * flicker[1]
    assert flicker_sum(vectors, exclude=("xm1",)) == pytest.approx([0.0, 0.0])


def test_noise_table_missing_device_fails():
    vectors = read_noise_raw(CASES / "noise_resistor_mosfet.txt")
    with pytest.raises(MeasurementError):
        device_density(vectors, "xcore.xm1")


@pytest.mark.parametrize("name", ["noise_truncated.txt", "dco_wave_garbled.txt", "no_such_table.txt"])
def test_noise_table_garbled_fails(name):
    with pytest.raises(MeasurementError):
        read_noise_raw(CASES / name)


def test_bench_missing_noise_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        dco_noise.pair_and_tail(tmp_path)
    with pytest.raises(MeasurementError):
        dco_noise.tank_density(tmp_path, 3e9)


def test_gate_bias_source_from_its_table(tmp_path):
    """Only the density near DC passes, through the pushing: S_phi = K^2 S_i / f^2."""
    text = (CASES / "noise_resistor_mosfet.txt").read_text()
    (tmp_path / "noise_vg.raw").write_text(text)
    vectors = read_noise_raw(CASES / "noise_resistor_mosfet.txt")
    low = vectors["onoise_spectrum"][0] ** 2 - flicker_sum(vectors)[0]
    pushing = 2e9
    source = dco_noise.gate_bias_source(tmp_path, pushing)
    assert white_fm(source) == pytest.approx(pushing ** 2 * low, rel=1e-6)
    assert flicker_fm(source) == pytest.approx(pushing ** 2 * flicker_sum(vectors)[0] * dco_noise.F_LOW,
                                               rel=1e-6)


def test_non_finite_channel_noise_names_its_device():
    vectors = read_noise_raw(CASES / "noise_nan_channel.txt")
    assert vectors.left_out == ("xm1.msky130_fd_pr__nfet_01v8_lvt",)
    assert "onoise.m.xm1.msky130_fd_pr__nfet_01v8_lvt.id" not in vectors
    assert vectors["onoise_r1_thermal"] ** 2 == pytest.approx(4 * 1.380649e-23 * 398.15 / 1e3, rel=1e-3)
    assert flicker_sum(vectors)[0] > 0
    with pytest.raises(MeasurementError, match="no finite channel noise for xm1"):
        device_density(vectors, "xm1")
    assert read_noise_raw(CASES / "noise_resistor_mosfet.txt").left_out == ()


def test_non_finite_total_fails():
    with pytest.raises(MeasurementError, match="onoise_spectrum is not finite"):
        read_noise_raw(CASES / "noise_nan_total.txt")
