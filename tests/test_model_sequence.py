# ----------------------------------------------------------------------------
# test_model_sequence.py -- cold start, resume and ramp runs on the model
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from measure.model import first_rise, settle_cycles
from model import sequence_runs as runs
from model import sequencer as seq
from model.blocks import Blocks
from model.logic_plant import Plant, load_setting
from model.loop import dco_frequency

CASES  = Path(__file__).resolve().parent / "cases"
PERIOD = 10e-9
SETTLE = seq.Parameters().amp_settle
START  = seq.Parameters().tail_start


def trip_codes(mid, final):
    """amp_ok at tail code mid in band 16 and at final in every other band."""
    return lambda band, temperature: mid if band == runs.MID_BAND else final


@pytest.fixture(scope="module")
def blocks():
    setting = load_setting(CASES / "logic_corner_tt.toml")
    return Blocks(setting.dco, setting.divider, setting.tdc, 27.0)


@pytest.fixture(scope="module")
def measured(blocks):
    run, first = runs.cold_start(blocks, trip_codes(7, 7), np.zeros(1 << 16), 0.0, 6000)
    assert run.until(runs.locked_and_measured, runs.measure_limit())
    return run, first


# ---------------------------------------------------------------- plant

def test_setting_moves_the_release_and_keeps_the_latency(blocks):
    setting = runs.model_setting(blocks, trip_codes(9, 7), -40.0, 2e-9)
    assert setting.divider.release_delay == pytest.approx(blocks.divider.release_delay + 2e-9)
    assert setting.divider.latency == blocks.divider.latency
    assert setting.temperature == -40.0 and setting.trip_tail == 9
    with pytest.raises(runs.SequenceError):
        runs.model_setting(blocks, trip_codes(7, 7), release_offset=-blocks.divider.release_delay)


def test_noise_moves_the_feedback_edges_earlier(blocks):
    setting = runs.model_setting(blocks, trip_codes(7, 7))
    quiet, noisy = Plant(setting), runs.NoisyPlant(setting, np.full(4, 0.5), trip_codes(7, 7), lambda: True)
    for cycle in range(4):
        edges = []
        for plant in (quiet, noisy):
            plant.kick()
            edges.append(plant.advance(cycle * PERIOD, (cycle + 0.5) * PERIOD, 13, 32, 1, 0, 27.0)
                         + plant.advance((cycle + 0.5) * PERIOD, (cycle + 1) * PERIOD, 13, 32, 1, 0, 27.0))
    frequency = setting.frequency(13, 32)
    # The divider is released in cycle 0, so the noise of cycles 1 to 3 moves the edges.
    assert len(edges[0]) == len(edges[1]) > 0
    assert np.allclose(np.array(edges[0]) - np.array(edges[1]), 1.5 / frequency, rtol=1e-6)


def test_noise_record_that_runs_out_raises(blocks):
    plant = runs.NoisyPlant(runs.model_setting(blocks, trip_codes(7, 7)), np.zeros(1), trip_codes(7, 7),
                            lambda: True)
    plant.kick()
    plant.advance(0.0, PERIOD, 13, 32, 1, 0, 27.0)
    with pytest.raises(runs.SequenceError):
        plant.kick()


def test_amp_ok_follows_the_band_temperature_and_calibration(blocks):
    asked = []

    def trip(band, temperature):
        asked.append((band, temperature))
        return 12 if temperature < 0 else 9

    calibrating = [True]
    plant = runs.NoisyPlant(runs.model_setting(blocks, trip), np.zeros(4), trip, lambda: calibrating[0])
    plant.advance(0.0, PERIOD, 13, 32, 1, 1, 27.0)
    assert [plant.amp_ok(1, code) for code in (8, 9, 12)] == [0, 1, 1]
    assert plant.amp_ok(0, 31) == 0
    plant.advance(PERIOD, 2 * PERIOD, 14, 32, 1, 1, -40.0)
    assert [plant.amp_ok(1, code) for code in (11, 12)] == [0, 1]
    assert asked[-1] == (14, -40.0)
    calibrating[0] = False
    count = len(asked)
    assert plant.amp_ok(1, 31) == 0 and len(asked) == count


def test_push_moves_the_frequency_by_its_own_amount(blocks):
    coefficients = blocks.dco.packed()
    before = dco_frequency(coefficients, 13, 23, 47.0)
    for push in (3e6, -2e6):
        moved = runs.pushed(coefficients, 13, 23, 47.0, push)
        assert dco_frequency(moved, 13, 23, 47.0) - before == pytest.approx(push, rel=1e-6)
        assert dco_frequency(moved, 13, 30, 47.0) - dco_frequency(coefficients, 13, 30, 47.0) \
            == pytest.approx(push, rel=0.02)


# ---------------------------------------------------------------- sequences

def test_cold_start_locks_after_search_and_calibration(measured):
    run, first = measured
    cycles = first_rise(run.lock, first)
    # 100 bias, 2 x 4 tail codes of 20, a 1998-cycle search and the pull-in
    assert 100 + 160 + 1998 < cycles < 4000
    assert run.controller.amplitude.tail_code == 7
    assert run.controller.band == 13 and run.controller.registers.flags == 0


@pytest.mark.parametrize("mid, final", [(11, 7), (7, 11)])
def test_cold_start_takes_each_calibrated_code_a_settle_time(blocks, mid, final):
    runs_by_code = {}
    for codes in ((START, START), (mid, final)):
        run, first = runs.cold_start(blocks, trip_codes(*codes), np.zeros(1 << 14), 0.0, 6000)
        runs_by_code[codes] = (run, first_rise(run.lock, first))
    run, cycles = runs_by_code[mid, final]
    assert run.controller.amplitude.tail_code == final and run.controller.band == 13
    # Each code above the start costs one settle time, at mid band and in the final band
    longer = cycles - runs_by_code[START, START][1]
    assert abs(longer - SETTLE * (mid + final - 2 * START)) < SETTLE


def test_reseeded_copy_takes_its_own_noise_and_leaves_the_run(measured):
    base, _ = measured
    kept = base.twin.plant.noise.copy()
    copy = runs.reseeded(base, np.full(10, 0.25))
    assert np.array_equal(base.twin.plant.noise, kept)
    assert np.array_equal(copy.twin.plant.noise[:base.cycle], kept[:base.cycle])
    before = copy.twin.plant.phase
    base_before = base.copy()
    base_before.step()
    copy.step()
    # Same codes in the first cycle, so the copy runs a quarter DCO cycle ahead
    assert copy.twin.plant.phase - before == pytest.approx(base_before.twin.plant.phase - before + 0.25)


def test_reseeded_copy_raises_when_its_record_ends(measured):
    base, _ = measured
    copy = runs.reseeded(base, np.zeros(2))
    copy.step()
    copy.step()
    with pytest.raises(runs.SequenceError, match="ends"):
        copy.step()


def test_resume_settles_and_relocks(blocks, measured):
    base, _ = measured
    resumed, first = runs.resume(base, 20.0, 3e6, 0.0, 1000)
    assert resumed.controller.state == seq.RUN
    settled = settle_cycles(resumed.errors, blocks.tdc.zero, 2 * blocks.tdc.step, first, 200)
    locked = first_rise(resumed.lock, first)
    # 20 wake, 4 release, 1 arm and the pull-in from the kept codes
    assert 25 < settled < 300 and settled < locked < 400
    assert not any(np.isfinite(resumed.errors[first - 20:first]))


def test_ramp_goes_up_and_back():
    temperatures = runs.ramp_temperatures(1000)
    assert len(temperatures) == 2000
    assert temperatures[0] == -40.0 and temperatures[999] == 125.0 and temperatures[-1] == -40.0
    assert np.all(np.diff(temperatures[:1000]) > 0)
    hot = runs.ramp_temperatures(1000, 125.0)
    assert hot[0] == 125.0 and hot[999] == -40.0 and hot[-1] == 125.0
    with pytest.raises(runs.SequenceError):
        runs.ramp_temperatures(1000, 27.0)


@pytest.fixture(scope="module")
def ramped(measured):
    run, _ = measured
    temperatures = np.concatenate([np.linspace(27.0, 140.0, 20000), np.linspace(140.0, -60.0, 40000)])
    return runs.ramp(run.copy(), 368, np.zeros(len(temperatures)), temperatures)


def test_ramp_holds_lock_at_the_designed_ratio(ramped):
    lock, bands, fine, track = ramped
    assert np.all(lock == 1)
    assert track[runs.drift.SWAPS] == 2 and set(bands) == {12, 13}


def test_ramp_learns_the_step(ramped):
    lock, bands, fine, track = ramped
    assert 12 * 16 < track[runs.drift.STEP] < 30 * 16


def test_ramp_from_an_unlocked_loop_raises(measured):
    run, _ = measured
    unlocked = run.copy()
    unlocked.controller.core[runs.drift.ctrl.LOCK] = 0
    with pytest.raises(runs.SequenceError):
        runs.ramp(unlocked, 368, np.zeros(10), np.full(10, 27.0))


def test_preset_start_locks_from_its_codes(blocks):
    run, first = runs.preset_start(blocks, trip_codes(9, 10), np.zeros(4096), 12, 46.2, 11, 3000)
    cycles = first_rise(run.lock, first)
    # run rises on the 8th edge, then the pull-in of a fraction of an LSB in gear
    assert 8 < cycles < 400
    assert run.controller.band == 12 and abs(run.controller.fine_code - 46) <= 2
    assert run.controller.state == seq.RUN and run.controller.search.done == 0
    assert run.controller.amplitude.tail_code == 11
