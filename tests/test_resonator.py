# ----------------------------------------------------------------------------
# test_resonator.py -- transformer tank equations
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import resonator
from model.resonator import Coil, Tank, Transformer

# Worked example of Section III-A: Q = 10 at 5 GHz fixes both series resistances.
F_EXAMPLE = 5e9


def example_tank():
    transformer = Transformer(
        Coil.from_q(1e-9, 10, F_EXAMPLE),
        Coil.from_q(2e-9, 10, F_EXAMPLE),
        0.75,
    )
    return resonator.tank_for_mode(transformer, 1.0, F_EXAMPLE, "lower")


def dco_tank(qcoil, xi=1.0):
    transformer = Transformer(
        Coil.from_q(1e-9, qcoil, 3.2e9),
        Coil.from_q(2e-9, qcoil, 3.2e9),
        0.75,
    )
    return resonator.tank_for_mode(transformer, xi, 3.2e9, "lower")


def phase_slope_Q(tank, omega):
    """eq. 6 on the full network, at its own resonance near omega."""
    grid = np.linspace(0.95 * omega, 1.05 * omega, 200001)
    z11, _ = resonator.impedances(tank, grid)
    peak = grid[np.argmax(np.abs(z11))]
    step = peak * 1e-6
    z_low, _ = resonator.impedances(tank, peak - step)
    z_high, _ = resonator.impedances(tank, peak + step)
    slope = (np.angle(1 / z_high) - np.angle(1 / z_low)) / (2 * step)
    return peak / 2 * abs(slope), peak


# ---------------------------------------------------------------- worked example


@pytest.mark.parametrize("form", [resonator.equivalent, resonator.equivalent_matched])
def test_example_lower_mode(form):
    lower = form(example_tank(), "lower")
    assert lower.frequency == pytest.approx(5e9, rel=1e-9)
    assert lower.Leq == pytest.approx(875e-12, rel=0.01)
    assert lower.Ceq == pytest.approx(1.158e-12, rel=0.01)
    assert lower.Req == pytest.approx(481, rel=0.01)
    assert lower.Av21 == pytest.approx(math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("form", [resonator.equivalent, resonator.equivalent_matched])
def test_example_upper_mode(form):
    upper = form(example_tank(), "upper")
    assert upper.frequency == pytest.approx(13.2e9, rel=0.01)
    assert upper.Leq == pytest.approx(125e-12, rel=0.01)
    assert upper.Ceq == pytest.approx(1.158e-12, rel=0.01)
    assert upper.Req == pytest.approx(69, rel=0.01)
    assert upper.Av21 == pytest.approx(-math.sqrt(2), rel=0.01)


def test_example_capacitors():
    tank = example_tank()
    assert tank.xi == pytest.approx(1.0, rel=1e-12)
    assert tank.C1 == pytest.approx(1.158e-12 / 2, rel=0.01)
    assert tank.C2 == pytest.approx(tank.C1 / 2, rel=1e-12)


# ---------------------------------------------------------------- mode order


def test_modes_not_swapped():
    tank = example_tank()
    lower = resonator.equivalent(tank, "lower")
    upper = resonator.equivalent(tank, "upper")
    assert lower.frequency < upper.frequency
    assert lower.Leq > 5 * upper.Leq
    assert lower.Req > 5 * upper.Req
    assert lower.Av21 > 0 > upper.Av21
    assert resonator.mode_omega(tank, "lower") == pytest.approx(
        resonator.mode_omega_matched(tank.omega1, 0.75, "lower"), rel=1e-12
    )
    assert resonator.mode_omega(tank, "upper") == pytest.approx(
        resonator.mode_omega_matched(tank.omega1, 0.75, "upper"), rel=1e-12
    )


def test_modes_match_full_network_peaks():
    tank = example_tank()
    for mode in resonator.MODES:
        omega = resonator.mode_omega(tank, mode)
        _, peak = phase_slope_Q(tank, omega)
        assert peak == pytest.approx(omega, rel=0.015)


# ---------------------------------------------------------------- tank Q at 3.2 GHz


def test_dco_tank_capacitors():
    tank = dco_tank(10)
    assert tank.C1 == pytest.approx(1.414e-12, rel=0.002)
    assert tank.C2 == pytest.approx(0.707e-12, rel=0.002)


@pytest.mark.parametrize("qcoil, Q", [(10, 17.5), (12, 21.0)])
def test_dco_tank_Q(qcoil, Q):
    lower = resonator.equivalent(dco_tank(qcoil), "lower")
    assert lower.frequency == pytest.approx(3.2e9, rel=1e-9)
    assert lower.Q == pytest.approx(Q, rel=1e-6)
    assert lower.Q == pytest.approx(lower.omega * lower.Ceq * lower.Req, rel=1e-6)
    assert lower.Req == pytest.approx(307.9 * qcoil / 10, rel=0.002)


def test_dco_tank_Q_against_phase_slope():
    tank = dco_tank(10)
    lower = resonator.equivalent(tank, "lower")
    slope_Q, _ = phase_slope_Q(tank, lower.omega)
    assert slope_Q == pytest.approx(lower.Q, rel=0.02)


@pytest.mark.parametrize("xi, Q1, Q2", [(0.5, 10, 10), (2.0, 10, 10), (0.5, 20, 10), (2.0, 10, 20)])
def test_general_equations_against_full_network(xi, Q1, Q2):
    transformer = Transformer(Coil.from_q(1e-9, Q1, 3.2e9), Coil.from_q(2e-9, Q2, 3.2e9), 0.75)
    tank = resonator.tank_for_mode(transformer, xi, 3.2e9, "lower")
    assert tank.xi == pytest.approx(xi, rel=1e-12)
    lower = resonator.equivalent(tank, "lower")
    slope_Q, peak = phase_slope_Q(tank, lower.omega)
    z11, z21 = resonator.impedances(tank, peak)
    assert abs(z11) == pytest.approx(lower.Req, rel=0.02)
    assert (z21 / z11).real == pytest.approx(lower.Av21, rel=0.02)
    assert slope_Q == pytest.approx(lower.Q, rel=0.02)


@pytest.mark.parametrize("mode", resonator.MODES)
def test_susceptances_vanish_at_modes(mode):
    tank = dco_tank(10, 0.7)
    omega = resonator.mode_omega(tank, mode)
    scale = 1 / (omega * 1e-9)
    assert abs(resonator.B1(tank, omega)) < 1e-9 * scale
    assert abs(resonator.B21(tank, omega)) < 1e-9 * scale


@pytest.mark.parametrize("offset", [0.97, 0.99, 1.01, 1.03])
def test_admittances_near_lower_mode(offset):
    tank = dco_tank(10, 0.7)
    lower = resonator.equivalent(tank, "lower")
    omega = offset * lower.omega
    z11, z21 = resonator.impedances(tank, omega)
    second_order = omega * lower.Ceq - 1 / (omega * lower.Leq)
    assert resonator.B1(tank, omega) == pytest.approx(second_order, rel=0.02)
    assert resonator.G1(tank, omega) == pytest.approx((1 / z11).real, rel=0.02)
    assert resonator.G21(tank, omega) == pytest.approx((1 / z21).real, rel=0.01)


def test_unequal_coil_Q_in_both_orders():
    one = Transformer(Coil.from_q(1e-9, 10, 3.2e9), Coil.from_q(2e-9, 20, 3.2e9), 0.75)
    two = Transformer(Coil.from_q(1e-9, 20, 3.2e9), Coil.from_q(2e-9, 10, 3.2e9), 0.75)
    q_one = resonator.equivalent_matched(resonator.tank_for_mode(one, 1.0, 3.2e9), "lower").Q
    q_two = resonator.equivalent_matched(resonator.tank_for_mode(two, 1.0, 3.2e9), "lower").Q
    expected = 2 * 10 * 20 / 30 * 1.75
    assert q_one == pytest.approx(expected, rel=1e-9)
    assert q_two == pytest.approx(expected, rel=1e-9)


def test_swing_current_limited():
    assert resonator.swing_current_limited(307.9, 3.4e-3) == pytest.approx(0.6665, rel=0.002)


# ---------------------------------------------------------------- garbled input


@pytest.mark.parametrize("k", [0.0, 1.0, 1.2, -0.5, float("nan")])
def test_coupling_out_of_range(k):
    with pytest.raises(ValueError):
        Transformer(Coil(1e-9, 2.0), Coil(2e-9, 4.0), k)


@pytest.mark.parametrize("L, R", [(-1e-9, 2.0), (0.0, 2.0), (1e-9, -2.0), (float("nan"), 2.0)])
def test_bad_coil(L, R):
    with pytest.raises(ValueError):
        Coil(L, R)


def test_bad_capacitor_and_mode():
    transformer = Transformer(Coil(1e-9, 2.0), Coil(2e-9, 4.0), 0.75)
    with pytest.raises(ValueError):
        Tank(transformer, -1e-12, 1e-12)
    with pytest.raises(ValueError):
        resonator.tank_for_mode(transformer, -1.0, 3.2e9)
    with pytest.raises(ValueError):
        resonator.equivalent(Tank(transformer, 1e-12, 1e-12), "middle")
    with pytest.raises(ValueError):
        resonator.equivalent_matched(Tank(transformer, 1e-12, 1e-12), "lower")


def test_report_prints_every_corner():
    names = [line.split()[0] for line in resonator.dco_report().splitlines() if line and line[0] != "#"]
    assert names.count("Req") == 3
    assert names.count("R2") == 3
    assert "f_upper" in names
