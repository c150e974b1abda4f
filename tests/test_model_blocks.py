# ----------------------------------------------------------------------------
# test_model_blocks.py -- DCO table and TDC threshold fits
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model.blocks import DcoPoint, FitError, Tdc, budget_noise, fit_dco, fit_thresholds

TEMPERATURES = (-40.0, 27.0, 125.0)


def inverse_square(band, fine, temperature):
    """A synthetic tank: 1/f^2 linear in both codes, quadratic in temperature."""
    a = 9.6e-20 * (1 + 2e-4 * (temperature - 27) + 1e-7 * (temperature - 27) ** 2)
    return a + 1.2e-21 * band + 5.3e-23 * fine


def frequency(band, fine, temperature):
    return 1 / np.sqrt(inverse_square(band, fine, temperature))


def points(codes=((12, 16), (13, 16), (13, 48), (14, 16)), temperatures=TEMPERATURES):
    return [DcoPoint(t, band, fine, frequency(band, fine, t)) for t in temperatures for band, fine in codes]


# ---------------------------------------------------------------- DCO

def test_dco_fit_reproduces_unmeasured_codes_and_temperatures():
    table = fit_dco(points())
    assert table.residual < 1e-12
    for band, fine, temperature in ((10, 60, 0.0), (15, 3, 100.0), (13, 31, 27.0)):
        assert table.frequency(band, fine, temperature) == pytest.approx(frequency(band, fine, temperature),
                                                                         rel=1e-12)


def test_dco_steps_and_lock_codes():
    table = fit_dco(points())
    lsb = frequency(13, 20, 27.0) - frequency(13, 21, 27.0)
    assert table.fine_lsb(13, 20, 27.0) == pytest.approx(lsb, rel=1e-9)
    assert table.coarse_step(13, 20, 27.0) == pytest.approx(frequency(13, 20, 27.0) - frequency(14, 20, 27.0))
    band, fine = table.lock_codes(3.2e9, 27.0)
    assert table.frequency(band, fine, 27.0) == pytest.approx(3.2e9, rel=1e-12)
    assert abs(fine - 31.5) <= 0.5 * 1.2e-21 / 5.3e-23 + 1e-9


def test_dco_fit_needs_three_temperatures_and_both_codes():
    with pytest.raises(FitError, match="three temperatures"):
        fit_dco(points(temperatures=(-40.0, 125.0)))
    with pytest.raises(FitError, match="both codes"):
        fit_dco(points(codes=((12, 16), (13, 16), (14, 16), (15, 16))))
    with pytest.raises(FitError, match="at least 4"):
        fit_dco(points(codes=((12, 16), (13, 16), (13, 48))))


def test_dco_fit_rejects_a_rising_frequency_and_an_unreachable_target():
    rising = [DcoPoint(p.temperature, p.band, p.fine, 1 / np.sqrt(2e-19 - inverse_square(p.band, p.fine, 0) + 1e-19))
              for p in points()]
    with pytest.raises(FitError, match="fall"):
        fit_dco(rising)
    with pytest.raises(FitError, match="no band"):
        fit_dco(points()).lock_codes(5e9, 27.0)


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

