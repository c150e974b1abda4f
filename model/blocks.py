# ----------------------------------------------------------------------------
# blocks.py -- DCO, divider and TDC parameters fitted to decks
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

FINE_CODES  = 64
BANDS       = 32
TDC_LINES   = 8
ZERO_LINE   = 3         # q3 turns on where the code goes from 3 to 4 ones
DIVIDE      = 32


class FitError(ValueError):
    pass


# ---------------------------------------------------------------- DCO

@dataclass(frozen=True)
class DcoPoint:
    temperature: float  # C
    band:        int
    fine:        int
    frequency:   float  # Hz


@dataclass(frozen=True)
class DcoTable:
    """1/f^2 = a + b band + c fine at each temperature, each term quadratic in temperature.

    The codes switch capacitance in, and the tank frequency goes as one over
    the root of its capacitance, so 1/f^2 is linear in both codes.
    """
    coefficients: np.ndarray    # rows a, b, c; columns T^0, T^1, T^2
    temperatures: tuple
    residual:     float         # worst relative frequency error of the fit

    def terms(self, temperature):
        powers = np.array([1.0, temperature, temperature * temperature])
        return self.coefficients @ powers

    def frequency(self, band, fine, temperature):
        a, b, c = self.terms(temperature)
        return 1.0 / np.sqrt(a + b * band + c * fine)

    def fine_lsb(self, band, fine, temperature):
        """Frequency drop of one fine code, Hz."""
        return self.frequency(band, fine, temperature) - self.frequency(band, fine + 1, temperature)

    def coarse_step(self, band, fine, temperature):
        return self.frequency(band, fine, temperature) - self.frequency(band + 1, fine, temperature)

    def fine_code(self, band, frequency, temperature):
        """Real fine code that gives frequency in band."""
        a, b, c = self.terms(temperature)
        return (1.0 / frequency ** 2 - a - b * band) / c

    def lock_codes(self, frequency, temperature):
        """Band and real fine code that give frequency, the fine code nearest mid range."""
        best = None
        for band in range(BANDS):
            fine = self.fine_code(band, frequency, temperature)
            if 0 <= fine <= FINE_CODES - 1 and (best is None or abs(fine - 31.5) < abs(best[1] - 31.5)):
                best = (band, fine)
        if best is None:
            raise FitError(f"no band reaches {frequency / 1e9:.4f} GHz at {temperature:g} C")
        return best

    def packed(self):
        return np.ascontiguousarray(self.coefficients, dtype=np.float64)


def fit_dco(points):
    """Fit a DcoTable to points at three temperatures, at least four codes each."""
    temperatures = sorted({point.temperature for point in points})
    if len(temperatures) != 3:
        raise FitError(f"the DCO fit needs three temperatures, got {temperatures}")
    rows = []
    for temperature in temperatures:
        chosen = [point for point in points if point.temperature == temperature]
        if len(chosen) < 4:
            raise FitError(f"{len(chosen)} DCO points at {temperature:g} C, at least 4 needed")
        if len({point.band for point in chosen}) < 2 or len({point.fine for point in chosen}) < 2:
            raise FitError(f"the points at {temperature:g} C do not vary both codes")
        design = np.array([[1.0, point.band, point.fine] for point in chosen])
        target = np.array([1.0 / point.frequency ** 2 for point in chosen])
        if not np.all(np.isfinite(target)) or np.any(target <= 0):
            raise FitError("a DCO frequency is not positive and finite")
        solution, *_ = np.linalg.lstsq(design, target, rcond=None)
        rows.append(solution)
    rows = np.array(rows)
    if np.any(rows[:, 1] <= 0) or np.any(rows[:, 2] <= 0):
        raise FitError("the DCO frequency does not fall as a code rises")

    # Exact quadratic through the three temperatures
    vandermonde = np.array([[1.0, t, t * t] for t in temperatures])
    coefficients = np.linalg.solve(vandermonde, rows).T
    table = DcoTable(coefficients, tuple(temperatures), 0.0)
    residual = max(abs(table.frequency(point.band, point.fine, point.temperature) / point.frequency - 1)
                   for point in points)
    return DcoTable(coefficients, tuple(temperatures), float(residual))


# ---------------------------------------------------------------- divider

@dataclass(frozen=True)
class Divider:
    release_delay: float    # s, divider release to the first feedback edge
    latency:       float    # s, counted DCO edge to its feedback edge


# ---------------------------------------------------------------- TDC

@dataclass(frozen=True)
class Tdc:
    thresholds:  np.ndarray  # s, fb - ref at which each line turns on, q0 first
    dither_step: float       # s, threshold move per dither unit

    @property
    def step(self):
        return (self.thresholds[-1] - self.thresholds[0]) / (TDC_LINES - 1)

    @property
    def inl(self):
        line = self.thresholds[0] + self.step * np.arange(TDC_LINES)
        return float(np.max(np.abs(self.thresholds - line)) / self.step)

    @property
    def zero(self):
        return float(self.thresholds[ZERO_LINE])


def fit_thresholds(errors, codes):
    """Phase error at which each line turns on, midway between the sweep points around it."""
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=bool)
    if codes.ndim != 2 or codes.shape != (len(errors), TDC_LINES):
        raise FitError("codes do not match the phase errors")
    if not np.all(np.isfinite(errors)):
        raise FitError("a phase error is not finite")
    order = np.argsort(errors)
    errors, codes = errors[order], codes[order]
    if np.any(np.diff(errors) <= 0):
        raise FitError("repeated phase error in the sweep")
    result = []
    for line in range(TDC_LINES):
        bit = codes[:, line]
        flips = np.nonzero(bit[1:] != bit[:-1])[0]
        if bit[0] or not bit[-1] or len(flips) != 1:
            raise FitError(f"q{line} does not turn on exactly once as fb lags further")
        result.append(0.5 * (errors[flips[0]] + errors[flips[0] + 1]))
    result = np.array(result)
    if np.any(np.diff(result) <= 0):
        raise FitError("thresholds do not rise from q0")
    return result


# ---------------------------------------------------------------- phase noise

@dataclass(frozen=True)
class PhaseNoise:
    """One-sided DCO phase PSD at the carrier, white / f^2 + flicker / f^3 in rad^2/Hz."""
    white:   float
    flicker: float
    source:  str

    def psd(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white / frequency ** 2 + self.flicker / frequency ** 3


def budget_noise(level_dbc=-121.0, offset=1e6):
    """White FM noise that meets a single-sideband level at an offset."""
    return PhaseNoise(2 * 10 ** (level_dbc / 10) * offset ** 2, 0.0,
                      f"{level_dbc:g} dBc/Hz at {offset / 1e6:g} MHz, the DCO budget")


# ---------------------------------------------------------------- model

@dataclass(frozen=True)
class Blocks:
    dco:         DcoTable
    divider:     Divider
    tdc:         Tdc
    temperature: float
