# ----------------------------------------------------------------------------
# test_logic_plant.py -- cycle-level plant of the logic bench
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from model.blocks import FitError
from model.logic_plant import ALL_LINES, Plant, load_setting, lock_codes
from model.loop import CODE_DELAY

CASES  = Path(__file__).resolve().parent / "cases"
PERIOD = 10e-9


@pytest.fixture(scope="module")
def ss():
    return load_setting(CASES / "logic_corner_ss.toml")


# ---------------------------------------------------------------- settings

def test_lock_codes_match_the_model_bench(ss):
    # The model bench printed lock band 3 at fine 40.94 (ss) and band 13 at 23.20 (tt)
    assert lock_codes(ss)[3] == pytest.approx(40.94, abs=0.05)
    tt = load_setting(CASES / "logic_corner_tt.toml")
    assert lock_codes(tt)[13] == pytest.approx(23.20, abs=0.05)


def test_every_corner_file_loads():
    for corner in ("tt", "ss", "ff"):
        setting = load_setting(CASES / f"logic_corner_{corner}.toml")
        lowest, highest = setting.span()
        assert lowest < 3.2e9 < highest
        assert setting.dco.residual < 1e-3


def test_cooling_raises_the_fine_code(ss):
    assert lock_codes(ss, 40.0)[3] > lock_codes(ss, 125.0)[3] + 5


@pytest.mark.parametrize("name", ["logic_corner_garbled.toml", "logic_corner_two_temperatures.toml",
                                  "logic_corner_missing.toml", "logic_results_garbled.jsonl"])
def test_bad_setting_raises(name):
    with pytest.raises(FitError):
        load_setting(CASES / name)


# ---------------------------------------------------------------- divider

def test_first_edge_lands_release_delay_after_release(ss):
    plant = Plant(ss)
    frequency = ss.frequency(3, 40)
    plant.advance(0.0, PERIOD, 3, 40, 1, 1, ss.temperature)
    edges = plant.advance(PERIOD, 2 * PERIOD, 3, 40, 1, 0, ss.temperature)
    edges += plant.advance(2 * PERIOD, 3 * PERIOD, 3, 40, 1, 0, ss.temperature)
    assert edges[0] == pytest.approx(PERIOD + CODE_DELAY + ss.divider.release_delay, abs=1e-15)
    assert edges[1] - edges[0] == pytest.approx(32 / frequency, rel=1e-9)


def test_divider_reset_and_dco_off_stop_the_edges(ss):
    plant = Plant(ss)
    assert plant.advance(0.0, PERIOD, 3, 40, 1, 1, ss.temperature) == []
    plant.advance(PERIOD, 2 * PERIOD, 3, 40, 1, 0, ss.temperature)
    assert plant.advance(2 * PERIOD, 3 * PERIOD, 3, 40, 0, 0, ss.temperature) == []
    with pytest.raises(ValueError):
        plant.advance(3 * PERIOD, 3 * PERIOD, 3, 40, 1, 0, ss.temperature)
    with pytest.raises(ValueError):
        plant.advance(3 * PERIOD, 4 * PERIOD, 32, 40, 1, 0, ss.temperature)


# ---------------------------------------------------------------- TDC

@pytest.mark.parametrize("error_ps, dither, word", [(0.0, 0, 0b1111), (20.0, 0, 0b111111),
                                                    (-25.0, 0, 0b1), (0.0, 3, 0b111)])
def test_tdc_word(ss, error_ps, dither, word):
    # ss thresholds -30.90 -23.33 -13.21 -3.24 7.07 17.24 ... ps, 3.43 ps a dither unit
    plant = Plant(ss)
    reference = 5 * PERIOD
    plant.edges = [reference - PERIOD, reference + error_ps * 1e-12, reference + PERIOD]
    assert plant.word(reference, 1, dither, PERIOD) == word


def test_missing_edge_reads_late_and_idle_tdc_reads_nothing(ss):
    plant = Plant(ss)
    plant.edges = [PERIOD - 6e-9]
    assert plant.word(PERIOD, 1, 0, PERIOD) == ALL_LINES
    plant.edges = [PERIOD]
    assert plant.word(PERIOD, 0, 0, PERIOD) == 0


def test_amp_ok_follows_trip_code(ss):
    plant = Plant(ss)
    assert plant.amp_ok(1, ss.trip_tail) == 1
    assert plant.amp_ok(1, ss.trip_tail - 1) == 0
    assert plant.amp_ok(0, 31) == 0


# ---------------------------------------------------------------- faults

def test_stuck_tdc_and_frozen_band(ss):
    plant = Plant(ss)
    plant.stuck_word = 0x0f
    plant.edges = []
    assert plant.word(PERIOD, 1, 0, PERIOD) == 0x0f
    assert plant.word(PERIOD, 0, 0, PERIOD) == 0

    plant = Plant(ss)
    plant.frozen_band = 3
    plant.advance(0.0, PERIOD, 5, 40, 1, 0, ss.temperature)
    edges = plant.advance(PERIOD, 2 * PERIOD, 5, 40, 1, 0, ss.temperature)
    edges += plant.advance(2 * PERIOD, 3 * PERIOD, 5, 40, 1, 0, ss.temperature)
    assert edges[1] - edges[0] == pytest.approx(32 / ss.frequency(3, 40), rel=1e-9)
