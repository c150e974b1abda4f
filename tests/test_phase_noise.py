# ----------------------------------------------------------------------------
# test_phase_noise.py -- ISF means, FM terms and L(f)
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model.phase_noise import (BOLTZMANN, DcoNoise, Source, combine, flicker_fm, gamma_dc, gamma_rms,
                               phase_noise_dbc, resonator_phase_noise, scaled_to, uniform, white_fm)

PHASES = 2 * math.pi * (np.arange(24) + 0.5) / 24


def source(sensitivity, white=1e-22, flicker=0.0, low_white=None):
    def full(value):
        return None if value is None else np.broadcast_to(value, PHASES.shape).astype(float)
    return Source("test", PHASES, full(sensitivity), full(white), full(flicker), full(low_white))


# ---------------------------------------------------------------- Gamma

def test_gamma_of_a_sinusoid():
    assert gamma_rms(PHASES, np.cos(PHASES)) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert gamma_dc(PHASES, np.cos(PHASES)) == pytest.approx(0.0, abs=1e-3)
    assert gamma_dc(PHASES, 0.3 + np.cos(PHASES)) == pytest.approx(0.3, rel=0.01)


def test_gamma_from_shuffled_samples():
    order = np.random.default_rng(1).permutation(len(PHASES))
    assert gamma_rms(PHASES[order] + 4 * math.pi, np.sin(PHASES)[order]) == pytest.approx(
        1 / math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("phases, values", [
    (PHASES[:6], np.cos(PHASES[:6])),                         # too few
    (np.linspace(0, math.pi, 24), np.ones(24)),               # half a cycle missing
    (np.concatenate([PHASES[:23], PHASES[:1]]), np.ones(24)),  # repeated phase
    (PHASES, np.full(24, np.nan)),
])
def test_bad_samples_fail(phases, values):
    with pytest.raises(ValueError):
        uniform(phases, values)


# ---------------------------------------------------------------- FM terms

def test_white_fm_known_source():
    """mean((g0 cos)^2 S0) / (2 pi)^2 = g0^2 S0 / (8 pi^2)."""
    g0, density = 3e11, 2e-22
    expected = g0 ** 2 * density / (8 * math.pi ** 2)
    assert white_fm(source(g0 * np.cos(PHASES), density)) == pytest.approx(expected, rel=0.02)


def test_white_near_dc_uses_the_mean_only():
    g0, mean, density = 3e11, 1e11, 2e-22
    sensitivity = mean + g0 * np.cos(PHASES)
    carrier = white_fm(source(sensitivity, density))
    with_low = white_fm(source(sensitivity, density, low_white=4 * density))
    assert with_low - carrier == pytest.approx(3 * mean ** 2 * density / (4 * math.pi ** 2), rel=0.02)


def test_flicker_fm_cyclostationary():
    """mean((c + g0 cos) sqrt(K0) (1 + cos)) = sqrt(K0) (c + g0 / 2)."""
    mean, g0, constant = 1e10, 4e11, 1e-13
    sensitivity = mean + g0 * np.cos(PHASES)
    flicker = constant * (1 + np.cos(PHASES)) ** 2
    expected = constant * (mean + g0 / 2) ** 2 / (4 * math.pi ** 2)
    assert flicker_fm(source(sensitivity, 0.0, flicker)) == pytest.approx(expected, rel=0.02)
    assert flicker_fm(source(g0 * np.cos(PHASES), 0.0, constant)) < 1e-4 * expected


def test_tank_against_the_resonator_equation():
    """A lossy LC tank alone: Gamma = cos, q_max = C V, S = 4 kT / R gives eq. 22 with F = 1."""
    resistance, capacitance, amplitude, temperature = 300.0, 2.8e-12, 0.5, 300.0
    omega = 2 * math.pi * 3.0e9
    sensitivity = np.cos(PHASES) / (capacitance * amplitude)
    white = white_fm(source(sensitivity, 4 * BOLTZMANN * temperature / resistance))
    quality = omega * resistance * capacitance
    expected = resonator_phase_noise(resistance, amplitude, omega, quality, temperature, 1e6,
                                     av21=1.0, gamma=0.0)
    assert phase_noise_dbc(white, 0.0, 1e6) == pytest.approx(expected, abs=0.1)


def test_combine_adds_and_keeps_shares():
    first = source(1e11 * np.cos(PHASES), 1e-22)
    second = Source("other", PHASES, 2e11 * np.cos(PHASES), np.full(24, 1e-22), np.zeros(24))
    white, flicker, shares = combine([first, second])
    assert white == pytest.approx(5 * shares["test"][0], rel=1e-6)
    assert shares["other"][0] == pytest.approx(4 * shares["test"][0], rel=1e-6)
    assert flicker == 0.0
    with pytest.raises(ValueError):
        combine([])


def test_negative_density_fails():
    with pytest.raises(ValueError):
        source(np.cos(PHASES), -1e-22)


# ---------------------------------------------------------------- L(f)

def test_phase_noise_known_levels():
    assert phase_noise_dbc(2.0, 0.0, 1e6) == pytest.approx(-120.0, abs=1e-9)
    assert phase_noise_dbc(2.0, 2e6, 1e6) == pytest.approx(-120.0 + 10 * math.log10(2), abs=1e-9)
    assert phase_noise_dbc(2.0, 0.0, 1e5) == pytest.approx(-100.0, abs=1e-9)
    with pytest.raises(ValueError):
        phase_noise_dbc(2.0, 0.0, -1e6)
    with pytest.raises(ValueError):
        phase_noise_dbc(0.0, 0.0, 1e6)


def test_carrier_scaling_and_result():
    white, flicker = scaled_to(1.0, 10.0, 3.0e9, 3.2e9)
    assert white == pytest.approx((3.2 / 3.0) ** 2)
    assert flicker == pytest.approx(10 * (3.2 / 3.0) ** 2)
    result = DcoNoise(white=2.0, flicker=2e5, cpu_s=1.0)
    assert result.flicker_corner == pytest.approx(1e5)
    assert result.dbc(1e6) == pytest.approx(10 * math.log10(2.2e-12 / 2))
