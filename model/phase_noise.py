# ----------------------------------------------------------------------------
# phase_noise.py -- oscillator phase noise from the impulse sensitivity
# ----------------------------------------------------------------------------
# Equations from A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in
# Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998,
# Sections III and IV, with the phase sensitivity Gamma / q_max measured
# directly in rad/C, so q_max only scales the printed Gamma.
import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
GRID      = 720             # points a cycle for the means


# ---------------------------------------------------------------- periodic samples

def uniform(phases, values, points=GRID):
    """A cycle's samples at any phases onto a uniform grid, by a Fourier series.

    The series is fitted by least squares with a third as many harmonics as
    there are samples. Unlike straight lines between the samples, it keeps
    the full height of a smooth waveform's harmonics.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or len(phases) < 8:
        raise ValueError("need at least 8 samples of phase and value, of equal length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("phases and values must be finite")
    wrapped = np.mod(phases, 2 * math.pi)
    order = np.argsort(wrapped)
    wrapped, values = wrapped[order], values[order]
    if np.any(np.diff(wrapped) <= 0):
        raise ValueError("two samples at the same phase")
    if np.max(np.diff(np.concatenate([wrapped, [wrapped[0] + 2 * math.pi]]))) > math.pi / 2:
        raise ValueError("samples leave a gap of more than a quarter cycle")
    grid = np.arange(points) * 2 * math.pi / points
    if len(wrapped) == points and np.allclose(wrapped, grid, rtol=0, atol=1e-9):
        return values
    harmonics = np.arange(1, (len(wrapped) - 1) // 3 + 1)

    def basis(angle):
        return np.hstack([np.ones((len(angle), 1)), np.cos(np.outer(angle, harmonics)),
                          np.sin(np.outer(angle, harmonics))])

    coefficients, *_ = np.linalg.lstsq(basis(wrapped), values, rcond=None)
    return basis(grid) @ coefficients


def gamma_rms(phases, gamma):
    return float(np.sqrt(np.mean(uniform(phases, gamma) ** 2)))


def gamma_dc(phases, gamma):
    return float(np.mean(uniform(phases, gamma)))


def q_max(capacitance, amplitude):
    """Charge swing of the node, C V_peak."""
    return capacitance * amplitude


# ---------------------------------------------------------------- FM terms

@dataclass(frozen=True)
class Source:
    """A cyclostationary noise current and the phase sensitivity where it enters.

    sensitivity is dphi/dq in rad/C, white the power density near the carrier
    in A^2/Hz, flicker the K of K/f in A^2, all at the same phases. low_white,
    if given, is the white density near DC, which reaches the phase only
    through the mean of the sensitivity.
    """

    name: str
    phases: np.ndarray
    sensitivity: np.ndarray
    white: np.ndarray
    flicker: np.ndarray
    low_white: np.ndarray = None

    def __post_init__(self):
        for name in ("white", "flicker") + (("low_white",) if self.low_white is not None else ()):
            values = np.asarray(getattr(self, name), dtype=float)
            if not np.all(np.isfinite(values)) or np.any(values < 0):
                raise ValueError(f"{self.name}: {name} densities must be finite and not negative")


def white_fm(source):
    """Coefficient of 1/f^2 in S_phi (rad^2 Hz), with Gamma_eff = Gamma alpha (Section IV).

    S_phi(f) = mean((dphi/dq)^2 S_i) / (2 pi f)^2. Parseval splits the mean
    into the DC channel and the harmonics, so a separate density near DC
    replaces the carrier one in the DC channel only.
    """
    g = uniform(source.phases, source.sensitivity)
    white = np.clip(uniform(source.phases, np.sqrt(source.white)), 0, None)
    total = np.mean((g * white) ** 2)
    if source.low_white is not None:
        low = np.clip(uniform(source.phases, np.sqrt(source.low_white)), 0, None)
        total += np.mean(g * low) ** 2 - np.mean(g * white) ** 2
    return float(total / (2 * math.pi) ** 2)


def flicker_fm(source):
    """Coefficient of 1/f^3 in S_phi (rad^2 Hz^2), from the DC value of Gamma_eff (Section III).

    The 1/f current at each phase is the same slow noise scaled by sqrt(K),
    so only the mean of dphi/dq sqrt(K) over the cycle converts it.
    """
    g = uniform(source.phases, source.sensitivity)
    amplitude = np.clip(uniform(source.phases, np.sqrt(source.flicker)), 0, None)
    return float(np.mean(g * amplitude) ** 2 / (2 * math.pi) ** 2)


def combine(sources):
    """White and flicker FM of uncorrelated sources, with each one's share."""
    if not sources:
        raise ValueError("no noise source")
    shares = {source.name: (white_fm(source), flicker_fm(source)) for source in sources}
    white = sum(value[0] for value in shares.values())
    flicker = sum(value[1] for value in shares.values())
    return white, flicker, shares


def phase_noise_dbc(white, flicker, offset):
    """L(f) = S_phi(f) / 2 in dBc/Hz, S_phi = white / f^2 + flicker / f^3."""
    offset = np.asarray(offset, dtype=float)
    if np.any(offset <= 0) or white < 0 or flicker < 0 or white + flicker <= 0:
        raise ValueError("offsets must be positive and the FM terms not negative")
    return 10 * np.log10((white / offset ** 2 + flicker / offset ** 3) / 2)


def scaled_to(white, flicker, frequency, carrier):
    """The same timing noise stated at another carrier, S_phi scaling as f0^2."""
    ratio = (carrier / frequency) ** 2
    return white * ratio, flicker * ratio


# ---------------------------------------------------------------- resonator check

def resonator_phase_noise(Req, amplitude, omega, Q, temperature, offset, av21, gamma):
    """1/f^2 phase noise of the two-port oscillator (Mazzanti and Bevilacqua eq. 21, 22)."""
    excess = 1 + gamma / av21
    return 10 * math.log10(BOLTZMANN * temperature * excess * Req / amplitude ** 2
                           * (omega / (Q * 2 * math.pi * offset)) ** 2)


# ---------------------------------------------------------------- result

@dataclass(frozen=True)
class DcoNoise:
    """S_phi(f) = white / f^2 + flicker / f^3, one-sided, rad^2/Hz, at the carrier."""

    white: float
    flicker: float
    cpu_s: float
    carrier: float = 3.2e9
    frequency: float = math.nan         # Hz, where the DCO ran
    amplitude: float = math.nan         # V, differential peak of the primary
    q_max: float = math.nan             # C, primary
    gamma: dict = field(default_factory=dict)       # node: (Gamma_rms, Gamma_dc)
    pushing: float = math.nan           # Hz/A, of a DC current into the tail node
    pushing_direct: float = math.nan    # Hz/A, the same from a run with that current
    shares: dict = field(default_factory=dict)      # source: (white, flicker)

    def dbc(self, offset):
        return phase_noise_dbc(self.white, self.flicker, offset)

    @property
    def flicker_corner(self):
        return self.flicker / self.white if self.white > 0 else math.inf
