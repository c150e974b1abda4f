# ----------------------------------------------------------------------------
# blocks.py -- DCO, divider and TDC parameters fitted to decks
# ----------------------------------------------------------------------------
import dataclasses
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

ROWS        = 6         # a, b and c0 to c3
LINE_ROWS   = slice(2, ROWS)


def fine_lines(fine):
    """n0, n1, n2 (the binary lines' bits) and n3 (thermometer lines on) of integer fine codes."""
    fine = np.asarray(fine, dtype=np.int64)
    return np.stack([fine & 1, (fine >> 1) & 1, (fine >> 2) & 1, fine >> 3], axis=-1)


def uniform_lines(rows):
    """Rows a, b, c of 1/f^2 = a + b band + c fine as rows a, b, c0 to c3 of lines of 1, 2, 4 and 8 units."""
    a, b, c = np.asarray(rows, dtype=float)
    return np.array([a, b, c, 2 * c, 4 * c, 8 * c])


@dataclass(frozen=True)
class DcoPoint:
    temperature: float  # C
    band:        int
    fine:        int
    frequency:   float  # Hz


@dataclass(frozen=True)
class DcoTable:
    """1/f^2 = a + b band + c0 n0 + c1 n1 + c2 n2 + c3 n3, each term quadratic in temperature.

    The codes switch capacitance in, and the tank frequency goes as one over
    the root of its capacitance, so 1/f^2 is linear in the band and in each
    fine line. n0 to n2 are the bits of the binary lines and n3 = fine >> 3
    the count of thermometer lines on, so a line's weight is its c over the
    mean slope. A real fine code stands for the first-order sigma-delta
    between its two neighbouring codes: its 1/f^2 is interpolated between
    theirs. Beyond the bank's ends 1/f^2 goes on at the mean slope.
    """
    coefficients: np.ndarray    # rows a, b, c0 to c3; columns T^0, T^1, T^2
    temperatures: tuple
    residual:     float         # worst relative frequency error of the fit

    def __post_init__(self):
        if np.shape(self.coefficients) != (ROWS, 3):
            raise FitError(f"a DCO table needs {ROWS} rows of three temperature terms, "
                           f"got {np.shape(self.coefficients)}")

    @classmethod
    def uniform(cls, coefficients, temperatures, residual=0.0):
        """Table from rows a, b, c of 1/f^2 = a + b band + c fine, its lines weighing exactly 1, 2, 4 and 8."""
        return cls(uniform_lines(coefficients), tuple(temperatures), float(residual))

    def terms(self, temperature):
        powers = np.array([1.0, temperature, temperature * temperature])
        return self.coefficients @ powers

    def levels(self, temperature):
        """The fine bank's part of 1/f^2 at each code, 0 to 63."""
        return fine_lines(np.arange(FINE_CODES)) @ self.terms(temperature)[LINE_ROWS]

    def mean_slope(self, temperature):
        """Rise of 1/f^2 a fine code, averaged over the bank."""
        return self.levels(temperature)[-1] / (FINE_CODES - 1)

    def line_weights(self, temperature):
        """c0 to c3 in mean steps: 1, 2, 4 and 8 for an ideal bank."""
        return self.terms(temperature)[LINE_ROWS] / self.mean_slope(temperature)

    def falls(self, temperature):
        """True where the frequency falls at every band and fine step."""
        return bool(self.terms(temperature)[1] > 0 and np.all(np.diff(self.levels(temperature)) > 0))

    def inverse_square(self, band, fine, temperature):
        a, b = self.terms(temperature)[:2]
        levels = self.levels(temperature)
        fine = np.asarray(fine, dtype=float)
        inside = np.clip(fine, 0, FINE_CODES - 1)
        bank = np.interp(inside, np.arange(FINE_CODES), levels) + self.mean_slope(temperature) * (fine - inside)
        return a + b * band + bank

    def frequency(self, band, fine, temperature):
        return 1.0 / np.sqrt(self.inverse_square(band, fine, temperature))

    def code_slope(self, fine, temperature):
        """Rise of 1/f^2 from the integer code at or below fine to the next."""
        levels = self.levels(temperature)
        low = int(min(max(np.floor(fine), 0), FINE_CODES - 2))
        return levels[low + 1] - levels[low]

    def fine_step(self, band, fine, temperature):
        """Frequency drop from fine to fine + 1, Hz."""
        return self.frequency(band, fine, temperature) - self.frequency(band, fine + 1, temperature)

    def fine_lsb(self, band, fine, temperature):
        """Mean frequency drop of one fine code over the bank in band, (f(0) - f(63)) / 63, Hz.

        Loop gains and the coarse-to-fine ratio are kept in mean steps, so
        fine does not change it. fine_step gives the step at a code.
        """
        return (self.frequency(band, 0, temperature)
                - self.frequency(band, FINE_CODES - 1, temperature)) / (FINE_CODES - 1)

    def coarse_step(self, band, fine, temperature):
        return self.frequency(band, fine, temperature) - self.frequency(band + 1, fine, temperature)

    def fine_code(self, band, frequency, temperature):
        """Real fine code whose sigma-delta average gives frequency in band, the inverse of frequency."""
        a, b = self.terms(temperature)[:2]
        levels = self.levels(temperature)
        if np.any(np.diff(levels) <= 0):
            raise FitError(f"the fine bank does not fall at every step at {temperature:g} C")
        slope = self.mean_slope(temperature)
        bank = 1.0 / np.asarray(frequency, dtype=float) ** 2 - a - b * np.asarray(band)
        inside = np.interp(bank, levels, np.arange(FINE_CODES, dtype=float))
        return np.where(bank < levels[0], (bank - levels[0]) / slope,
                        np.where(bank > levels[-1], FINE_CODES - 1 + (bank - levels[-1]) / slope, inside))[()]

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


def inverse_squares(points):
    target = np.array([1.0 / point.frequency ** 2 for point in points])
    if not np.all(np.isfinite(target)) or np.any(target <= 0):
        raise FitError("a DCO frequency is not positive and finite")
    return target


def fit_lines(points):
    """Rows a, b, c0 to c3 by least squares over points at one temperature.

    Every line must be resolved, so the band and each line must be moved
    on its own somewhere among the points.
    """
    design = np.array([[1.0, point.band, *fine_lines(point.fine)] for point in points])
    temperatures = ", ".join(f"{value:g} C" for value in sorted({point.temperature for point in points}))
    if len(points) < ROWS or np.linalg.matrix_rank(design) < ROWS:
        raise FitError(f"the DCO points at {temperatures} do not resolve the band and every fine line")
    solution, *_ = np.linalg.lstsq(design, inverse_squares(points), rcond=None)
    return solution


def fit_uniform(points):
    """Rows a, b, c0 to c3 by least squares over points at one temperature, its lines 1, 2, 4 and 8 units."""
    temperatures = ", ".join(f"{value:g} C" for value in sorted({point.temperature for point in points}))
    if len(points) < 4:
        raise FitError(f"{len(points)} DCO points at {temperatures}, at least 4 needed")
    if len({point.band for point in points}) < 2 or len({point.fine for point in points}) < 2:
        raise FitError(f"the points at {temperatures} do not vary both codes")
    design = np.array([[1.0, point.band, point.fine] for point in points])
    solution, *_ = np.linalg.lstsq(design, inverse_squares(points), rcond=None)
    return uniform_lines(solution)


def fit_over_temperatures(points, row_fit):
    """DcoTable through rows fitted at each of three temperatures, exactly quadratic in temperature."""
    temperatures = sorted({point.temperature for point in points})
    if len(temperatures) != 3:
        raise FitError(f"the DCO fit needs three temperatures, got {temperatures}")
    rows = np.array([row_fit([point for point in points if point.temperature == temperature])
                     for temperature in temperatures])
    vandermonde = np.array([[1.0, t, t * t] for t in temperatures])
    table = DcoTable(np.linalg.solve(vandermonde, rows).T, tuple(temperatures), 0.0)
    if not all(table.falls(temperature) for temperature in temperatures):
        raise FitError("the DCO frequency does not fall as a code rises")
    residual = max(abs(table.frequency(point.band, point.fine, point.temperature) / point.frequency - 1)
                   for point in points)
    return dataclasses.replace(table, residual=float(residual))


def fit_dco(points):
    """DcoTable of each fine line's weight, from points at three temperatures that resolve every line."""
    return fit_over_temperatures(points, fit_lines)


def fit_uniform_dco(points):
    """DcoTable of lines of 1, 2, 4 and 8 units, for points at three temperatures that can't resolve them."""
    return fit_over_temperatures(points, fit_uniform)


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
