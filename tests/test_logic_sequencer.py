# ----------------------------------------------------------------------------
# test_logic_sequencer.py -- controller twin
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from model import controller as core
from model import sequencer as seq
from model.logic_plant import TwinLoop, load_setting

CASES = Path(__file__).resolve().parent / "cases"


def held_in_reset(parameters=None):
    """A twin after four cycles of rst_n low; the next step raises rst_n."""
    twin = seq.Controller(parameters)
    for _ in range(4):
        twin.step(seq.Inputs(rst_n=0, amp_ok=0))
    return twin


def running(parameters=None):
    """A twin just past its first edge out of reset."""
    twin = held_in_reset(parameters)
    for _ in range(3):
        twin.step(seq.Inputs(amp_ok=0))
    return twin


def write(twin, address, data):
    twin.step(seq.Inputs(psel=1, pwrite=1, paddr=address, pwdata=data))
    twin.step(seq.Inputs(psel=1, penable=1, pwrite=1, paddr=address, pwdata=data))


def read(twin, address):
    twin.step(seq.Inputs(psel=1, paddr=address))
    return twin.step(seq.Inputs(psel=1, penable=1, paddr=address))["prdata"]


# ---------------------------------------------------------------- sequence

def test_cold_enables_after_reset():
    twin = held_in_reset()
    steps = [twin.step(seq.Inputs(amp_ok=0)) for _ in range(200)]
    assert [step["bias_en"] for step in steps].index(1) == 3
    assert [step["dco_en"] for step in steps].index(1) == 3 + 100


def test_preset_enables_after_reset():
    twin = held_in_reset(seq.Parameters(preset_mode=1))
    steps, states = [], []
    for _ in range(12):
        steps.append(twin.step(seq.Inputs()))
        states.append(twin.state)
    assert [step["dco_en"] for step in steps].index(1) == 3
    assert [step["div_rst"] for step in steps].index(0) == 7
    assert states.index(seq.RUN) == 8


def test_amplitude_calibration_steps_every_20_cycles():
    twin = running()
    tails = [twin.step(seq.Inputs(amp_ok=0))["tail"] for _ in range(300)]
    start = tails.index(5)
    assert tails[start:start + 20] == [5] * 20
    assert tails[start + 20] == 6


# ---------------------------------------------------------------- band search

def decide(count, previous_count, band, previous_band, trial=6):
    """Run one decision of a search's last trials and return the search block after it."""
    twin = running()
    twin.sequence.state = seq.SEARCH
    search = twin.search
    search.phase, search.busy, search.trial = seq.DECIDE, 1, trial
    search.band, search.previous_band, search.previous_count = band, previous_band, previous_count
    twin.counter.count = count
    twin.step(seq.Inputs())
    return twin.search


def test_search_takes_the_nearer_count_and_presets_fine():
    nearer = decide(514, 500, 10, 11)
    assert (nearer.band, nearer.chosen_count, nearer.fail, nearer.busy) == (10, 514, 0, 0)
    assert nearer.fine_preset == (32 << 12) + ((2 * 123) << 8)

    other = decide(500, 514, 10, 11)
    assert (other.band, other.chosen_count) == (11, 514)


def test_search_tie_goes_to_the_lower_band_and_fails_far_off():
    tie = decide(510, 514, 10, 11)
    assert (tie.band, tie.chosen_count) == (10, 510)
    assert tie.fine_preset == (32 << 12) - ((2 * 123) << 8)
    tie = decide(514, 510, 12, 11)
    assert tie.band == 11

    far = decide(506, 400, 10, 11)
    assert far.fail == 1 and far.band == 10


@pytest.mark.parametrize("count, previous_count, band, previous_band, outward",
                         [(510, 507, 4, 5, 3), (507, 510, 4, 5, 6),
                          (513, 516, 12, 11, 13), (516, 513, 12, 11, 10)])
def test_search_counts_the_band_past_the_nearer_of_the_pair(count, previous_count, band,
                                                            previous_band, outward):
    search = decide(count, previous_count, band, previous_band, trial=5)
    nearer = band if abs(count - 512) < abs(previous_count - 512) else previous_band
    assert (search.trial, search.band, search.busy, search.done) == (6, outward, 1, 0)
    assert search.previous_band == nearer
    assert search.previous_count == min(count, previous_count, key=lambda value: abs(value - 512))


@pytest.mark.parametrize("count, previous_count, band, previous_band",
                         [(513, 509, 0, 1), (516, 511, 30, 31)])
def test_search_ends_at_a_rail_without_an_outward_count(count, previous_count, band, previous_band):
    search = decide(count, previous_count, band, previous_band, trial=5)
    assert (search.busy, search.done, search.trial) == (0, 1, 5)
    assert search.band == (band if abs(count - 512) < abs(previous_count - 512) else previous_band)


@pytest.mark.parametrize("shift, band, fail", [(0.0, None, 0), (+0.03, 0, 1), (-0.03, 31, 1)])
def test_cold_start_in_and_out_of_range(shift, band, fail):
    setting = load_setting(CASES / "logic_corner_ss.toml")
    lowest, highest = setting.span()
    period = 10e-9 if shift == 0 else 32 / ((highest if shift > 0 else lowest) * (1 + shift))
    loop = TwinLoop(setting, seq.Controller(), period)
    for _ in range(4):
        loop.step(seq.Inputs(rst_n=0))
    for _ in range(3000):
        outputs = loop.step(seq.Inputs())
        if loop.controller.state == seq.RUN:
            break
    assert loop.controller.state == seq.RUN
    assert outputs["band_fail"] == fail
    chosen = loop.controller.band
    assert chosen == (3 if band is None else band)


# ---------------------------------------------------------------- loss of lock

def locked_in_normal_gear():
    """A preset-mode twin in RUN, locked and in normal gear."""
    twin = held_in_reset(seq.Parameters(preset_mode=1))
    while twin.state != seq.RUN:
        twin.step(seq.Inputs(tdc_q=0x0f))
    twin.step(seq.Inputs(tdc_q=0x0f))
    twin.core[core.LOCK], twin.lock_last = 1, 1
    twin.core[core.HIGH_GEAR], twin.core[core.LOW_GEAR] = 0, 0
    return twin


def gear_trace(twin, words):
    trace = []
    for word in words:
        twin.step(seq.Inputs(tdc_q=word))
        trace.append((int(twin.core[core.LOCK]), int(twin.core[core.HIGH_GEAR])))
    return trace


def test_loss_of_lock_restarts_the_gear():
    trace = gear_trace(locked_in_normal_gear(), [0xff] * 24)
    lost = [lock for lock, _ in trace].index(0)
    assert all(high == 0 for _, high in trace[:lost + 1])
    assert all(high == 1 for _, high in trace[lost + 1:])


def test_tail_filter_bypassed_except_in_lock():
    twin = held_in_reset()
    cold = [twin.step(seq.Inputs(amp_ok=0)) for _ in range(200)]
    assert all(step["tail_fast"] == 1 and step["lock"] == 0 for step in cold)

    twin = locked_in_normal_gear()
    steps = [twin.step(seq.Inputs(tdc_q=word)) for word in [0x0f] * 4 + [0xff] * 24]
    assert [step["tail_fast"] for step in steps[:4]] == [0] * 4
    assert all(step["tail_fast"] == 1 - step["lock"] for step in steps)
    assert steps[-1]["tail_fast"] == 1


def test_short_saturation_keeps_the_normal_gear():
    trace = gear_trace(locked_in_normal_gear(), [0xff] * 10 + [0x0f] * 20)
    assert all(lock == 1 and high == 0 for lock, high in trace)


# ---------------------------------------------------------------- gain attempts

def last_excursion_cycle(parameters, attempts, pairs):
    """A twin on the last cycle of a gain pair whose third reading is saturated."""
    twin = running(parameters)
    twin.sequence.state, twin.sequence.run = seq.RUN, 1
    twin.core[core.LOCK] = 1
    measure = twin.measure
    measure.state, measure.tried = seq.EXCURSION, 1
    measure.count = 2 * twin.parameters.excursion_cycles + 2
    measure.attempts, measure.pairs, measure.sum = attempts, pairs, 100
    twin.core[core.SAMPLE] = 0xff
    twin.step(seq.Inputs(tdc_q=0x0f))
    return twin.measure


@pytest.mark.parametrize("parameters, limit", [(None, 64),
                                               (seq.Parameters(excursion_cycles=1,
                                                               excursion_pairs=64), 128)])
def test_gain_gives_up_after_twice_the_pairs(parameters, limit):
    last = last_excursion_cycle(parameters, limit - 1, 0)
    assert (last.state, last.gain_fail, last.attempts, last.pairs) == (seq.IDLE, 1, limit, 0)

    before = last_excursion_cycle(parameters, limit - 2, 0)
    assert (before.state, before.gain_fail, before.attempts) == (seq.SETTLE, 0, limit - 1)


# ---------------------------------------------------------------- registers

def test_illegal_write_flags_and_changes_nothing():
    twin = running()
    write(twin, seq.CONTROL, 0)
    write(twin, seq.RATIO, 800 | 123 << 16)
    assert read(twin, seq.RATIO) == 375 | 123 << 16
    assert read(twin, seq.FLAGS) == seq.BAD_WRITE
    write(twin, seq.FLAGS, seq.BAD_WRITE)
    assert read(twin, seq.FLAGS) == 0
    write(twin, seq.RATIO, 500 | 100 << 16)
    assert read(twin, seq.RATIO) == 500 | 100 << 16
    assert read(twin, seq.FLAGS) == 0
    write(twin, seq.GAINS, 21 | 12 << 8)
    assert read(twin, seq.GAINS) == 21 | 9 << 8
    assert read(twin, seq.FLAGS) == seq.BAD_WRITE


def test_illegal_flag_write_clears_nothing():
    twin = running()
    write(twin, seq.CONTROL, 0)
    twin.registers.flags = seq.BAND_FAIL
    write(twin, seq.FLAGS, seq.BAND_FAIL | 1 << 8)
    assert read(twin, seq.FLAGS) == seq.BAND_FAIL | seq.BAD_WRITE
    write(twin, seq.FLAGS, seq.BAND_FAIL)
    assert read(twin, seq.FLAGS) == seq.BAD_WRITE


def test_read_needs_psel():
    twin = running()
    assert twin.step(seq.Inputs(psel=0, paddr=seq.RATIO))["prdata"] == 0
    assert twin.step(seq.Inputs(psel=1, paddr=seq.RATIO))["prdata"] == 375 | 123 << 16


# ---------------------------------------------------------------- gain scaling

def test_ki_thresholds():
    assert seq.gain_thresholds(seq.Parameters()) == (179, 359, 89, 44)


@pytest.mark.parametrize("total, kp_num, ki_shift", [(150, 18, 9), (136, 20, 9), (400, 7, 11),
                                                       (60, 45, 8)])
def test_gain_scaling(total, kp_num, ki_shift):
    twin = running()
    twin.sequence.state, twin.sequence.run = seq.RUN, 1
    twin.core[core.LOCK] = 1
    measure = twin.measure
    measure.state, measure.sum, measure.quotient = seq.SCALE, total, 0
    measure.remainder = 2687 + (total >> 1)
    for _ in range(130):
        twin.step(seq.Inputs(tdc_q=0x0f))
        twin.core[core.LOCK] = 1
        if twin.measure.gain_valid:
            break
    assert (twin.measure.kp_num, twin.measure.ki_shift, twin.measure.gain) == (kp_num, ki_shift, total)


# ---------------------------------------------------------------- inputs

@pytest.mark.parametrize("pins", [dict(tdc_q=256), dict(fb_edges=-1), dict(amp_ok=2),
                                  dict(paddr=64), dict(rst_n=None)])
def test_bad_inputs_raise(pins):
    twin = running()
    with pytest.raises(ValueError):
        twin.step(seq.Inputs(**pins))
