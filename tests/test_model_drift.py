# ----------------------------------------------------------------------------
# test_model_drift.py -- numba drift-tracking twin against the Python twin
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from model import drift
from model import sequence_runs as runs
from model import sequencer as seq
from model.blocks import Blocks
from model.logic_plant import load_setting

CASES = Path(__file__).resolve().parent / "cases"
RAMP  = ((0, 27.0), (8000, 140.0), (24000, -60.0))


@pytest.fixture(scope="module")
def measured():
    setting = load_setting(CASES / "logic_corner_tt.toml")
    blocks = Blocks(setting.dco, setting.divider, setting.tdc, 27.0)
    run, _ = runs.cold_start(blocks, lambda band, temperature: 7, np.zeros(1 << 16), 0.0, 8000)
    assert run.until(runs.locked_and_measured, runs.measure_limit())
    return run


def python_rows(run, cycles, words=None):
    """Step the Python twin, round its plant or on given words, recording words and COLUMNS."""
    recorded, rows = [], []
    for cycle in range(cycles):
        if words is None:
            run.step()
        else:
            run.controller.step(seq.Inputs(tdc_q=int(words[cycle])))
        recorded.append(int(run.controller.core[drift.ctrl.SAMPLE]))
        rows.append(drift.twin_row(run.controller))
    return np.array(recorded), np.array(rows)


def compare(expected, got):
    mismatched = np.nonzero(np.any(expected != got, axis=1))[0]
    if len(mismatched):
        first = mismatched[0]
        columns = [name for name, a, b in zip(drift.COLUMNS, expected[first], got[first]) if a != b]
        pytest.fail(f"{len(mismatched)} cycles differ, first {first} in {columns}: "
                    f"{expected[first].tolist()} against {got[first].tolist()}")


# ---------------------------------------------------------------- bit-true

@pytest.fixture(scope="module")
def ramped(measured):
    """The Python twin through the ramp, and the numba twin on its words."""
    run = measured.copy()
    run.controller.registers.ratio = 323          # 0.85 of the tt coarse step over the fine LSB
    times, temperatures = zip(*RAMP)
    run.twin.temperature = lambda cycle: float(np.interp(cycle - measured.cycle, times, temperatures))
    locked = drift.Locked(run.controller)
    words, expected = python_rows(run, RAMP[-1][0])
    return expected, locked.replay(words), locked


def test_ramp_with_swaps_matches_the_python_twin(ramped):
    expected, got, locked = ramped
    compare(expected, got)
    bands = expected[:, drift.COLUMNS.index("band")]
    assert np.count_nonzero(np.diff(bands)) >= 2
    assert locked.track[drift.SWAPS] >= 2


def test_ramp_learns_the_step(ramped):
    expected, _, _ = ramped
    assert expected[-1, drift.COLUMNS.index("step_valid")] == 1


def test_lock_loss_and_gear_restart_match_the_python_twin(measured):
    run = measured.copy()
    locked = drift.Locked(run.controller)
    generator = np.random.default_rng(3)
    middle = [0b0000_0111, 0b0000_1111, 0b0001_1111]
    words = np.concatenate([generator.choice(middle, 300), np.full(40, 0xff),
                            generator.choice(middle, 300), np.zeros(40, dtype=int),
                            generator.choice(middle, 400)])
    _, expected = python_rows(run, len(words), words)
    compare(expected, locked.replay(words))
    lock = expected[:, drift.COLUMNS.index("lock")]
    assert np.count_nonzero((lock[:-1] == 1) & (lock[1:] == 0)) == 2
    assert expected[-1, drift.COLUMNS.index("flags")] & seq.LOCK_LOST


# ---------------------------------------------------------------- handover

def test_handover_needs_a_running_measured_loop(measured):
    fresh = seq.Controller()
    with pytest.raises(drift.HandoverError):
        drift.Locked(fresh)
    with pytest.raises(drift.HandoverError):
        drift.Locked(measured.controller, ratio=900)


def test_replay_refuses_garbled_words(measured):
    locked = drift.Locked(measured.controller)
    with pytest.raises(ValueError):
        locked.replay([3, 256])
    with pytest.raises(ValueError):
        locked.replay(np.zeros((2, 2), dtype=int))
