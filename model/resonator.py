# ----------------------------------------------------------------------------
# resonator.py -- transformer tank modes and equivalent circuit
# ----------------------------------------------------------------------------
# Equations from A. Mazzanti and A. Bevilacqua, "On the Phase Noise Performance
# of Transformer-Based CMOS Differential-Pair Harmonic Oscillators", IEEE
# Transactions on Circuits and Systems I, 2015, Sections II and III.
import math
import numbers
from dataclasses import dataclass

import numpy as np

MODES = ("lower", "upper")

# ---------------------------------------------------------------- DCO tank

F_DCO       = 3.2e9     # Hz, lower mode
L1_DCO      = 1e-9      # H, primary (drains)
L2_DCO      = 2e-9      # H, secondary (gates)
K_DCO       = 0.75
XI_DCO      = 1.0
I_TAIL_DCO  = 3.4e-3    # A
QCOIL_DCO   = {"ss": 10, "tt": 11, "ff": 12}


def _positive(name, value):
    if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def _mode_sign(mode):
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, got {mode!r}")
    return 1 if mode == "lower" else -1


# ---------------------------------------------------------------- network


@dataclass(frozen=True)
class Coil:
    """Inductance L with its series loss R, fixed over frequency."""

    L: float
    R: float

    def __post_init__(self):
        _positive("L", self.L)
        _positive("R", self.R)

    @classmethod
    def from_q(cls, L, Q, frequency):
        return cls(L, 2 * math.pi * _positive("frequency", frequency) * _positive("L", L) / _positive("Q", Q))

    def Q(self, omega):
        return omega * self.L / self.R


@dataclass(frozen=True)
class Transformer:
    primary: Coil
    secondary: Coil
    k: float

    def __post_init__(self):
        if not (isinstance(self.k, numbers.Real) and 0 < self.k < 1):
            raise ValueError(f"k must lie in (0, 1), got {self.k!r}")

    @property
    def n(self):
        return math.sqrt(self.secondary.L / self.primary.L)

    @property
    def M(self):
        return self.k * math.sqrt(self.primary.L * self.secondary.L)


@dataclass(frozen=True)
class Tank:
    """Fig. 2: C1 across the primary, C2 across the secondary."""

    transformer: Transformer
    C1: float
    C2: float

    def __post_init__(self):
        _positive("C1", self.C1)
        _positive("C2", self.C2)

    @property
    def omega1(self):
        return 1 / math.sqrt(self.transformer.primary.L * self.C1)

    @property
    def omega2(self):
        return 1 / math.sqrt(self.transformer.secondary.L * self.C2)

    @property
    def xi(self):
        return (self.omega1 / self.omega2) ** 2


def tank_for_mode(transformer, xi, frequency, mode="lower"):
    """C1 and C2 that put the chosen mode at frequency with the given xi."""
    _positive("xi", xi)
    omega2 = 2 * math.pi * _positive("frequency", frequency) / normalized_mode(xi, transformer.k, mode)
    C2 = 1 / (omega2 ** 2 * transformer.secondary.L)
    C1 = 1 / (xi * omega2 ** 2 * transformer.primary.L)
    return Tank(transformer, C1, C2)


# ---------------------------------------------------------------- modes, eq. 1 and 14


def normalized_mode(xi, k, mode):
    """Omega_L or Omega_H = omega_L,H / omega2 (eq. 1)."""
    sign = _mode_sign(mode)
    root = math.sqrt((1 + xi) ** 2 - 4 * xi * (1 - k ** 2))
    return math.sqrt((1 + xi - sign * root) / (2 * (1 - k ** 2)))


def mode_omega(tank, mode):
    return normalized_mode(tank.xi, tank.transformer.k, mode) * tank.omega2


def mode_omega_matched(omega0, k, mode):
    """eq. 14, valid for xi = 1 only."""
    return omega0 / math.sqrt(1 + _mode_sign(mode) * k)


# ---------------------------------------------------------------- port admittances, eq. 2 to 5


def _terms(tank, omega):
    t = tank.transformer
    Omega = omega / tank.omega2
    Q1 = t.primary.Q(omega)
    ratio = Q1 / t.secondary.Q(omega)
    Rp1 = t.primary.R * Q1 ** 2
    return Omega, ratio, Rp1, t.k


def G1(tank, omega):
    Omega, ratio, Rp1, k = _terms(tank, omega)
    return (Omega ** 4 * (1 + ratio * k ** 2) - 2 * Omega ** 2 + 1) / (Rp1 * (Omega ** 2 * (1 - k ** 2) - 1) ** 2)


def B1(tank, omega):
    k = tank.transformer.k
    Omega = omega / tank.omega2
    Omega_L = normalized_mode(tank.xi, k, "lower")
    Omega_H = normalized_mode(tank.xi, k, "upper")
    shape = (Omega ** 2 / Omega_L ** 2 - 1) * (Omega ** 2 / Omega_H ** 2 - 1) / (Omega ** 2 * (1 - k ** 2) - 1)
    return shape / (omega * tank.transformer.primary.L)


def G21(tank, omega):
    Omega, ratio, Rp1, k = _terms(tank, omega)
    xi = tank.xi
    return (-Omega ** 4 * (1 + ratio) + Omega ** 2 * (1 + ratio * xi)) / (Rp1 * xi * k * tank.transformer.n)


def B21(tank, omega):
    k = tank.transformer.k
    Omega = omega / tank.omega2
    xi = tank.xi
    shape = (Omega ** 4 * (1 - k ** 2) - Omega ** 2 * (1 + xi) + xi) / (xi * k * tank.transformer.n)
    return -shape / (omega * tank.transformer.primary.L)


# ---------------------------------------------------------------- equivalent circuit, eq. 7 to 13


def alpha(xi, k, mode):
    """Leq / L1 (eq. 9 and 12)."""
    Omega = normalized_mode(xi, k, mode)
    return (Omega ** 2 * (1 - k ** 2) - 1) / (Omega ** 4 * (1 - k ** 2) / xi - 1)


def tank_Q(tank, mode):
    """Resonator Q from the slope of the port-1 phase (eq. 7)."""
    omega = mode_omega(tank, mode)
    Omega, ratio, _, k = _terms(tank, omega)
    xi = tank.xi
    numerator = (2 * Omega ** 4 * (1 - k ** 2) - Omega ** 2 * (1 + xi)) * (Omega ** 2 * (1 - k ** 2) - 1)
    denominator = xi * (Omega ** 4 * (1 + ratio * k ** 2) - 2 * Omega ** 2 + 1)
    return tank.transformer.primary.Q(omega) * numerator / denominator


def Av21(tank, mode):
    """V2 / V1 at resonance (eq. 13). Positive means s1 in phase with p1."""
    omega = mode_omega(tank, mode)
    return G1(tank, omega) / G21(tank, omega)


@dataclass(frozen=True)
class Equivalent:
    """Fig. 6: Leq, Ceq and Req in parallel across port 1, near one mode."""

    mode: str
    omega: float
    Leq: float
    Ceq: float
    Req: float
    Q: float
    Av21: float

    @property
    def frequency(self):
        return self.omega / (2 * math.pi)


def equivalent(tank, mode):
    """General form for any xi (eq. 9 to 13)."""
    omega = mode_omega(tank, mode)
    Leq = alpha(tank.xi, tank.transformer.k, mode) * tank.transformer.primary.L
    Ceq = 1 / (omega ** 2 * Leq)
    return Equivalent(mode, omega, Leq, Ceq, 1 / G1(tank, omega), tank_Q(tank, mode), Av21(tank, mode))


def equivalent_matched(tank, mode):
    """eq. 15 to 18, valid for xi = 1 only."""
    if abs(tank.xi - 1) > 1e-6:
        raise ValueError(f"the matched forms need xi = 1, got {tank.xi:.6g}")
    t = tank.transformer
    sign = _mode_sign(mode)
    omega = mode_omega_matched(tank.omega1, t.k, mode)
    Q1 = t.primary.Q(omega)
    Q2 = t.secondary.Q(omega)
    Rp1 = t.primary.R * Q1 ** 2
    return Equivalent(
        mode,
        omega,
        Leq=(1 + sign * t.k) / 2 * t.primary.L,
        Ceq=2 * tank.C1,
        Req=Rp1 * (1 + sign * t.k) ** 2 / (1 + Q1 / Q2),
        Q=2 * Q1 * Q2 / (Q1 + Q2) * (1 + sign * t.k),
        Av21=sign * t.n,
    )


# ---------------------------------------------------------------- full network


def impedances(tank, omega):
    """Z11 and Z21 of the Fig. 2 network with port 2 open, no approximation."""
    t = tank.transformer
    omega = np.asarray(omega, dtype=float)
    a = t.primary.R + 1j * omega * t.primary.L
    b = 1j * omega * t.M
    d = t.secondary.R + 1j * omega * t.secondary.L
    determinant = a * d - b * b
    y11 = d / determinant + 1j * omega * tank.C1
    y21 = -b / determinant
    y22 = a / determinant + 1j * omega * tank.C2
    admittance_determinant = y11 * y22 - y21 * y21
    return y22 / admittance_determinant, -y21 / admittance_determinant


# ---------------------------------------------------------------- oscillator


def swing_current_limited(Req, I_tail):
    """Differential peak V1 = (2/pi) Req I_tail of a class-B pair (Section III-B)."""
    return 2 / math.pi * _positive("Req", Req) * _positive("I_tail", I_tail)


# ---------------------------------------------------------------- report


def _line(name, value, unit):
    return f"{name:<14}{value:>10.4g}  {unit}"


def dco_report():
    coils = {
        corner: (Coil.from_q(L1_DCO, qcoil, F_DCO), Coil.from_q(L2_DCO, qcoil, F_DCO))
        for corner, qcoil in QCOIL_DCO.items()
    }
    tank = tank_for_mode(Transformer(*coils["tt"], K_DCO), XI_DCO, F_DCO, "lower")
    lines = [
        "# tank, lower mode at 3.2 GHz",
        _line("L1", L1_DCO * 1e9, "nH"),
        _line("L2", L2_DCO * 1e9, "nH"),
        _line("k", K_DCO, ""),
        _line("xi", tank.xi, ""),
        _line("C1", tank.C1 * 1e12, "pF"),
        _line("C2", tank.C2 * 1e12, "pF"),
        _line("f_upper", mode_omega(tank, "upper") / (2 * math.pi) * 1e-9, "GHz"),
        _line("I_tail", I_TAIL_DCO * 1e3, "mA"),
        "# V1 is the class-B current-limited swing (2/pi) Req I_tail",
    ]

    for corner, qcoil in QCOIL_DCO.items():
        primary, secondary = coils[corner]
        lower = equivalent(Tank(Transformer(primary, secondary, K_DCO), tank.C1, tank.C2), "lower")
        lines += [
            "",
            f"# qcoil {qcoil} at 3.2 GHz ({corner})",
            _line("R1", primary.R, "ohm"),
            _line("R2", secondary.R, "ohm"),
            _line("f_lower", lower.frequency * 1e-9, "GHz"),
            _line("Leq", lower.Leq * 1e12, "pH"),
            _line("Ceq", lower.Ceq * 1e12, "pF"),
            _line("Req", lower.Req, "ohm"),
            _line("Q_tank", lower.Q, ""),
            _line("Av21", lower.Av21, ""),
            _line("V1", swing_current_limited(lower.Req, I_TAIL_DCO), "V"),
        ]
    return "\n".join(lines)


if __name__ == "__main__":
    print(dco_report())
