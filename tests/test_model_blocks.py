# ----------------------------------------------------------------------------
# test_model_blocks.py -- DCO table and TDC threshold fits
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model.blocks import (DcoPoint, DcoTable, FitError, Tdc, budget_noise, fit_dco, fit_thresholds,
                          fit_uniform_dco)

TEMPERATURES = (-40.0, 27.0, 125.0)
# Lines 0 to 2 and one thermometer line in units of line 0, as a fine bank
# measures on transistors, each with its own temperature slope.
LINES        = np.array([1.0, 2.31, 4.91, 10.30])
LINE_DRIFT   = np.array([0.0, 1e-4, 2e-4, 3e-4])
UNIT         = 5.3e-23
# Band spread at base code 23, then the lock band with lines 0, 1, 2 flipped and one thermometer line more
DECK         = ((11, 23), (12, 23), (13, 23), (13, 22), (13, 21), (13, 19), (13, 31), (14, 23), (15, 23))


def line_slopes(temperature):
    return UNIT * LINES * (1 + LINE_DRIFT * (temperature - 27))


def inverse_square(band, fine, temperature, lines=None):
    """A synthetic tank: 1/f^2 linear in the band and in each fine line, quadratic in temperature."""
    a = 9.6e-20 * (1 + 2e-4 * (temperature - 27) + 1e-7 * (temperature - 27) ** 2)
    slopes = line_slopes(temperature) if lines is None else UNIT * np.asarray(lines)
    on = np.array([fine % 2, fine // 2 % 2, fine // 4 % 2, fine // 8])
    return a + 1.2e-21 * band + slopes @ on


def frequency(band, fine, temperature, lines=None):
    return 1 / np.sqrt(inverse_square(band, fine, temperature, lines))


def points(codes=DECK, temperatures=TEMPERATURES, lines=None):
    return [DcoPoint(t, band, fine, frequency(band, fine, t, lines)) for t in temperatures for band, fine in codes]


def old_linear(band, fine, temperature):
    """The earlier form, 1/f^2 = a + b band + c fine, as uniform lines must reproduce."""
    return 1 / np.sqrt(9.0e-20 * (1 + 1e-4 * temperature) + 1.1e-21 * band + 5e-23 * (1 - 2e-4 * temperature) * fine)


def uniform_table():
    rows = np.array([[9.0e-20, 9.0e-24, 0.0], [1.1e-21, 0.0, 0.0], [5e-23, -1e-26, 0.0]])
    return DcoTable.uniform(rows, TEMPERATURES)


# ---------------------------------------------------------------- DCO

def test_dco_fit_recovers_each_line():
    table = fit_dco(points())
    assert table.residual < 1e-12
    for temperature in (-40.0, 0.0, 27.0, 80.0, 125.0):
        assert table.terms(temperature)[2:] == pytest.approx(line_slopes(temperature), rel=1e-8)
        assert table.terms(temperature)[1] == pytest.approx(1.2e-21, rel=1e-8)
    mean = UNIT * (LINES[:3].sum() + 7 * LINES[3]) / 63
    assert table.line_weights(27.0) == pytest.approx(UNIT * LINES / mean, rel=1e-8)


def test_dco_fit_reproduces_unmeasured_codes_and_temperatures():
    table = fit_dco(points())
    for band, fine, temperature in ((10, 60, 0.0), (15, 3, 100.0), (13, 31, 27.0), (13, 7, -40.0), (13, 8, -40.0)):
        assert table.frequency(band, fine, temperature) == pytest.approx(frequency(band, fine, temperature),
                                                                         rel=1e-12)


@pytest.mark.parametrize("lines", [(2.0, 2.31, 4.91, 10.30), (1.0, 2.31, 4.91, 20.60), (1.0, 4.91, 6.0, 12.0)])
def test_dco_fit_tells_a_doubled_or_swapped_line(lines):
    table = fit_dco(points(lines=lines))
    for temperature in TEMPERATURES:
        assert table.terms(temperature)[2:] == pytest.approx(UNIT * np.array(lines), rel=1e-8)


def test_uniform_lines_give_the_old_linear_form():
    table = uniform_table()
    assert table.line_weights(27.0) == pytest.approx([1, 2, 4, 8], rel=1e-12)
    for temperature in (-40.0, 27.0, 125.0):
        for band in (0, 13, 31):
            for fine in list(range(64)) + [0.25, 22.6, 62.5]:
                assert table.frequency(band, fine, temperature) == pytest.approx(
                    old_linear(band, fine, temperature), rel=1e-14)
            code = (1 / 3.2e9 ** 2 - 9.0e-20 * (1 + 1e-4 * temperature) - 1.1e-21 * band) \
                / (5e-23 * (1 - 2e-4 * temperature))
            assert table.fine_code(band, 3.2e9, temperature) == pytest.approx(code, rel=1e-12, abs=1e-9)


def test_uniform_fit_matches_the_old_fit():
    linear = [DcoPoint(t, band, fine, old_linear(band, fine, t))
              for t in TEMPERATURES for band, fine in ((12, 16), (13, 16), (13, 48), (14, 16))]
    table = fit_uniform_dco(linear)
    assert table.residual < 1e-12
    assert table.line_weights(60.0) == pytest.approx([1, 2, 4, 8], rel=1e-9)
    assert table.frequency(10, 37, 60.0) == pytest.approx(old_linear(10, 37, 60.0), rel=1e-12)


def test_fine_code_and_frequency_are_inverse_at_real_codes():
    table = fit_dco(points())
    for fine in (0.0, 0.3, 7.5, 7.99, 22.6, 23.4, 31.0, 62.7, 63.0, -1.5, 64.2):
        assert table.fine_code(13, table.frequency(13, fine, 50.0), 50.0) == pytest.approx(fine, abs=1e-9)
    for target in (3.1e9, 3.15e9, 3.2e9):
        fine = table.fine_code(12, target, 50.0)
        assert table.frequency(12, fine, 50.0) == pytest.approx(target, rel=1e-13)


def test_a_real_code_interpolates_1_over_f_squared_between_its_codes():
    table = fit_dco(points())
    for low, part in ((7, 0.25), (22, 0.5), (62, 0.9)):
        expected = (1 - part) * inverse_square(13, low, 27.0) + part * inverse_square(13, low + 1, 27.0)
        assert table.frequency(13, low + part, 27.0) == pytest.approx(1 / np.sqrt(expected), rel=1e-12)


def test_dco_steps_and_lock_codes():
    table = fit_dco(points())
    mean = (frequency(13, 0, 27.0) - frequency(13, 63, 27.0)) / 63
    assert table.fine_lsb(13, 20, 27.0) == pytest.approx(mean, rel=1e-9)
    assert table.fine_lsb(13, 50, 27.0) == table.fine_lsb(13, 20, 27.0)
    for code in (6, 21, 19, 23):
        local = frequency(13, code, 27.0) - frequency(13, code + 1, 27.0)
        assert table.fine_step(13, code, 27.0) == pytest.approx(local, rel=1e-9)
    # Steps where lines 0, 1, 2 and a thermometer line turn on, in mean steps
    steps = [table.fine_step(13, code, 27.0) / mean for code in (22, 21, 19, 23)]
    slope = UNIT * (LINES[:3].sum() + 7 * LINES[3]) / 63
    kinds = [LINES[0], LINES[1] - LINES[0], LINES[2] - LINES[1] - LINES[0], LINES[3] - LINES[:3].sum()]
    assert steps == pytest.approx(UNIT * np.array(kinds) / slope, rel=0.02)
    assert table.code_slope(23.4, 27.0) == pytest.approx(inverse_square(13, 24, 27.0) - inverse_square(13, 23, 27.0),
                                                         rel=1e-9)
    assert table.coarse_step(13, 20, 27.0) == pytest.approx(frequency(13, 20, 27.0) - frequency(14, 20, 27.0))
    band, fine = table.lock_codes(3.2e9, 27.0)
    assert table.frequency(band, fine, 27.0) == pytest.approx(3.2e9, rel=1e-12)
    for other in (band - 1, band + 1):
        assert abs(fine - 31.5) <= abs(table.fine_code(other, 3.2e9, 27.0) - 31.5)


@pytest.mark.parametrize("codes", [
    ((12, 16), (13, 16), (13, 48), (14, 16)),                                   # two fine codes
    tuple(code for code in DECK if code != (13, 19)),                           # line 2 never toggled
    tuple(code for code in DECK if code != (13, 31)),                           # no thermometer line
    ((13, 23), (13, 22), (13, 21), (13, 19), (13, 31), (13, 15)),               # one band
])
def test_points_that_do_not_resolve_every_line_raise(codes):
    with pytest.raises(FitError, match="resolve"):
        fit_dco(points(codes=codes))


def test_dco_fit_needs_three_temperatures():
    with pytest.raises(FitError, match="three temperatures"):
        fit_dco(points(temperatures=(-40.0, 125.0)))
    with pytest.raises(FitError, match="at least 4"):
        fit_uniform_dco(points(codes=((12, 16), (13, 16), (13, 48))))
    with pytest.raises(FitError, match="both codes"):
        fit_uniform_dco(points(codes=((12, 16), (13, 16), (14, 16), (15, 16))))


def test_dco_fit_rejects_a_rising_frequency_a_bank_that_steps_back_and_an_unreachable_target():
    rising = [DcoPoint(p.temperature, p.band, p.fine, 1 / np.sqrt(2e-19 - inverse_square(p.band, p.fine, 0) + 1e-19))
              for p in points()]
    with pytest.raises(FitError, match="fall"):
        fit_dco(rising)
    with pytest.raises(FitError, match="fall"):
        fit_dco(points(lines=(1.0, 2.31, 4.91, 7.5)))    # 7 to 8 raises the frequency
    with pytest.raises(FitError, match="no band"):
        fit_dco(points()).lock_codes(5e9, 27.0)


def test_a_table_of_the_old_three_rows_raises():
    with pytest.raises(FitError, match="rows"):
        DcoTable(np.zeros((3, 3)), TEMPERATURES, 0.0)


# ---------------------------------------------------------------- TDC

THRESHOLDS = np.array([-35.2, -25.1, -14.6, -5.3, 4.9, 15.4, 24.8, 35.1]) * 1e-12


def sweep(thresholds, spacing=2.5e-12, first=-70e-12, count=57):
    errors = first + spacing * np.arange(count)
    codes = errors[:, None] > thresholds[None, :]
    return errors, codes


def test_thresholds_are_midway_between_the_points_around_them():
    errors, codes = sweep(THRESHOLDS)
    found = fit_thresholds(errors[::-1], codes[::-1])
    expected = [errors[np.nonzero(errors > value)[0][0]] - 1.25e-12 for value in THRESHOLDS]
    assert found == pytest.approx(expected, abs=1e-18)
    assert np.all(np.abs(found - THRESHOLDS) <= 1.25e-12)


def test_step_inl_and_zero_of_known_thresholds():
    ideal = (np.arange(8) - 3) * 10e-12
    bent = ideal.copy()
    bent[5] += 4e-12
    assert Tdc(ideal, 2.5e-12).step == pytest.approx(10e-12)
    assert Tdc(ideal, 2.5e-12).inl == pytest.approx(0, abs=1e-12)
    assert Tdc(bent, 2.5e-12).inl == pytest.approx(0.4)
    assert Tdc(bent, 2.5e-12).zero == 0.0


def test_garbled_sweeps_raise():
    errors, codes = sweep(THRESHOLDS)
    twice = codes.copy()
    twice[40, 2] = False
    with pytest.raises(FitError, match="q2"):
        fit_thresholds(errors, twice)
    with pytest.raises(FitError):
        fit_thresholds(errors[:-1], codes)
    with pytest.raises(FitError, match="repeated"):
        fit_thresholds(np.append(errors, errors[0]), np.vstack([codes, codes[:1]]))
    short_errors, short_codes = sweep(THRESHOLDS, first=-20e-12, count=10)
    with pytest.raises(FitError, match="q0"):
        fit_thresholds(short_errors, short_codes)


def test_budget_noise_meets_its_level():
    noise = budget_noise(-121.0, 1e6)
    assert 10 * np.log10(noise.psd(1e6) / 2) == pytest.approx(-121.0)
    assert noise.psd(2e6) == pytest.approx(noise.psd(1e6) / 4)

