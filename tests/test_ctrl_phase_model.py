# ----------------------------------------------------------------------------
# test_ctrl_phase_model.py -- phase model of the lock-cycle test
# ----------------------------------------------------------------------------
import math

import pytest

from tests.ctrl.phase_model import (CORNERS, PhaseModel, distribution, fine_code, lock_summary,
                                    miss_text, percentile, preset, start_phases, thermometer)

TT = CORNERS["tt"]
STEP = TT.tdc_step


def model_at(steps, lock_code=32.0):
    return PhaseModel(TT, steps * STEP, lock_code)


# ---------------------------------------------------------------- TDC

@pytest.mark.parametrize("steps, ones", [
    (0.0, 4), (0.999, 4), (1.0, 5), (-0.001, 3), (-1.0, 3), (-1.001, 2),
    (-3.001, 0), (-2.999, 1), (3.999, 7), (4.0, 8), (60.0, 8), (-60.0, 0),
])
def test_code_counts_thresholds_below_the_error(steps, ones):
    assert model_at(steps).tdc_ones(0) == ones


def test_dither_raises_every_threshold_by_quarter_steps():
    assert [model_at(0.6).tdc_ones(dither) for dither in range(4)] == [4, 4, 4, 3]
    assert [model_at(-0.1).tdc_ones(dither) for dither in range(4)] == [3, 3, 3, 3]
    assert [model_at(1.3).tdc_ones(dither) for dither in range(4)] == [5, 5, 4, 4]


@pytest.mark.parametrize("dither", [-1, 4, 0.5, None])
def test_dither_out_of_range_raises(dither):
    with pytest.raises(ValueError):
        model_at(0).tdc_ones(dither)


# ---------------------------------------------------------------- DCO and divider

def test_one_fine_lsb_moves_the_edge_by_its_share_of_the_period():
    expected = 10e-9 * 0.81e6 / 3.2e9
    above, below = model_at(0), model_at(0)
    assert above.advance(33) == pytest.approx(expected, rel=1e-3)
    assert below.advance(31) == pytest.approx(-expected, rel=1e-3)
    assert 2.52e-12 < expected < 2.54e-12


def test_a_code_held_for_half_a_cycle_moves_the_edge_by_half():
    expected = 10e-9 * 0.81e6 / 3.2e9 / 2
    assert model_at(0).advance(33, 32) == pytest.approx(expected, rel=2e-3)
    assert model_at(0).advance(32, 33) == pytest.approx(expected, rel=2e-3)
    assert model_at(0).advance(31, 32) == pytest.approx(-expected, rel=2e-3)


def test_equal_and_opposite_halves_cancel():
    assert model_at(0).advance(33, 31) == pytest.approx(0, abs=1e-18)
    assert model_at(0).advance(31, 33) == pytest.approx(0, abs=1e-18)


def test_a_coarse_step_with_its_fine_adjust_leaves_the_frequency():
    model = PhaseModel(TT, 3e-12, 32.0)
    model.advance(32, 10, later_lock_code=10.0)
    assert model.error == pytest.approx(3e-12, abs=1e-18)
    moved = PhaseModel(TT, 3e-12, 32.0)
    moved.advance(32, 32, later_lock_code=10.0)
    assert moved.error - 3e-12 == pytest.approx(22 * 10e-9 * 0.81e6 / 3.2e9 / 2, rel=1e-2)


def test_edge_stays_at_the_lock_code_and_drifts_in_proportion():
    model = PhaseModel(TT, 5e-12, 32.25)
    for _ in range(4):
        model.advance(32)
    assert model.error == pytest.approx(5e-12 - 4 * 0.25 * 2.5312e-12, rel=1e-3)
    still = PhaseModel(CORNERS["ss"], -7e-12, 40.0)
    still.advance(40)
    assert still.error == pytest.approx(-7e-12, abs=1e-18)


def test_corners_hold_the_schematic_figures():
    assert [(corner.tdc_step, corner.fine_lsb) for corner in CORNERS.values()] == [
        (9.49e-12, 0.81e6), (11.54e-12, 0.89e6), (8.60e-12, 0.71e6)]


@pytest.mark.parametrize("code", [-1, 64])
def test_fine_code_off_range_raises(code):
    with pytest.raises(ValueError):
        model_at(0).advance(code)
    with pytest.raises(ValueError):
        model_at(0).advance(32, code)


@pytest.mark.parametrize("start, lock_code", [(math.nan, 32.0), (0.0, 64.0), (0.0, -0.5)])
def test_bad_start_raises(start, lock_code):
    with pytest.raises(ValueError):
        PhaseModel(TT, start, lock_code)


# ---------------------------------------------------------------- port codes

def test_fine_lines_decode_every_code():
    for code in range(64):
        lines = sum(1 << (3 + index) for index in range(code >> 3)) | (code & 7)
        assert fine_code(lines) == code
    assert fine_code(0b0000111_101) == 29


@pytest.mark.parametrize("lines", [0b0000101_000, 1 << 10, -1])
def test_garbled_fine_lines_raise(lines):
    with pytest.raises(ValueError):
        fine_code(lines)


def test_thermometer():
    assert [thermometer(ones) for ones in (0, 1, 4, 8)] == [0, 1, 0x0f, 0xff]
    with pytest.raises(ValueError):
        thermometer(9)


# ---------------------------------------------------------------- starts

def test_start_phases_span_the_range_evenly():
    phases = start_phases(100)
    assert phases[0] == pytest.approx(-60e-12) and phases[-1] == pytest.approx(60e-12)
    steps = [later - earlier for earlier, later in zip(phases, phases[1:])]
    assert max(steps) == pytest.approx(min(steps)) == pytest.approx(120e-12 / 99)
    with pytest.raises(ValueError):
        start_phases(1)


def test_preset_splits_integer_and_fraction():
    assert preset(32.5, 0.25) == (32, 3072)
    assert preset(32.5, -0.75) == (31, 3072)
    assert preset(20.0, 0.0) == (20, 0)
    with pytest.raises(ValueError):
        preset(63.5, 0.75)
    with pytest.raises(ValueError):
        preset(0.5, -0.75)


# ---------------------------------------------------------------- statistics

def test_percentile_is_nearest_rank_in_any_order():
    values = [70, 64, 129, 66, 65, 68, 67, 69, 66, 64]
    for ordered in (values, values[::-1], sorted(values)):
        assert percentile(ordered, 0.5) == 66
        assert percentile(ordered, 0.9) == 70
        assert distribution(ordered) == {"min": 64, "median": 66, "p90": 70, "max": 129}
    with pytest.raises(ValueError):
        percentile([], 0.5)
    with pytest.raises(ValueError):
        percentile(values, 0)
    with pytest.raises(ValueError):
        distribution([])


def record(index, rose, fell):
    return {"start": index, "start_error_ps": -12.5, "offset_lsb": 0.5,
            "lock_code": 30.0, "lock_cycle": rose, "lost_cycle": fell}


def test_lock_summary_lists_late_and_lost_starts():
    records = [record(0, 66, None), record(1, None, None), record(2, 70, 90), record(3, 64, None)]
    held, misses = lock_summary(records)
    assert held == [66, 64]
    assert [miss["start"] for miss in misses] == [1, 2]
    assert miss_text(misses[0], 150).endswith("no lock in 150 cycles")
    assert miss_text(misses[1], 150).endswith("locked in cycle 70, lost in cycle 90")
    with pytest.raises(ValueError):
        lock_summary([])
    with pytest.raises(KeyError):
        lock_summary([{"start": 0, "lock_cycle": 64}])
