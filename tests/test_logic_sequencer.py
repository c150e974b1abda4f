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
    for slot in (core.HIGH_GEAR, core.LOW_GEAR, core.HIGH_GEAR_R, core.LOW_GEAR_R):
        twin.core[slot] = 0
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


# ---------------------------------------------------------------- coarse swap

def swap_trace(steps=4):
    """A locked, measured twin whose integrator copy sits above the tracking window."""
    twin = locked_in_normal_gear()
    twin.measure.gain_valid, twin.registers.track_en = 1, 1
    for slot in (core.INTEGRATOR, core.INTEGRATOR_R):
        twin.core[slot] = 53 << 12
    trace = []
    for _ in range(steps):
        outputs = twin.step(seq.Inputs(tdc_q=0x0f))
        trace.append((twin.drift.state, twin.band, bin(outputs["coarse_th"]).count("1"),
                      int(twin.core[core.INTEGRATOR]) >> 8, int(twin.core[core.HIGH_GEAR])))
    return trace


def test_swap_moves_the_coarse_lines_and_the_fine_code_on_one_falling_edge():
    # swap during cycle 0, band register at 1, band boundary, table with the
    # adjust and high gear at 1, code lines and update at 2
    trace = swap_trace()
    assert [row[0] for row in trace] == [seq.SWAP, seq.SETTLE, seq.RELOCK, seq.RELOCK]
    assert [row[1] for row in trace] == [16, 17, 17, 17]
    assert [row[2] for row in trace] == [16, 16, 17, 17]
    assert [row[4] for row in trace] == [0, 1, 1, 1]
    moved = [trace[index][3] - trace[index + 1][3] for index in range(3)]
    assert moved[0] < 2 and moved[2] < 2 and 375 - 2 < moved[1] < 375 + 2


def test_apb_reads_the_rising_edge_copies():
    twin = locked_in_normal_gear()
    twin.core[core.INTEGRATOR_R], twin.core[core.CODE_R], twin.core[core.HIGH_GEAR_R] = 12345, 44, 1
    twin.core[core.INTEGRATOR], twin.core[core.CODE], twin.core[core.LOW_GEAR] = 54321, 11, 1
    assert twin.read_word(seq.INTEGRATOR) == 12345
    assert twin.read_word(seq.CODES) >> 8 & 0x3f == 44
    assert twin.read_word(seq.STATUS) >> 4 & 3 == 0b10
    assert twin.prdata(1, seq.INTEGRATOR) == 12345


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


def test_dither_resets_on():
    twin = running()
    assert read(twin, seq.CONTROL) == 0b111001
    dither = {twin.step(seq.Inputs(amp_ok=0))["tdc_dither"] for _ in range(40)}
    assert dither == {0, 1, 2, 3}


def test_read_needs_psel():
    twin = running()
    assert twin.step(seq.Inputs(psel=0, paddr=seq.RATIO))["prdata"] == 0
    assert twin.step(seq.Inputs(psel=1, paddr=seq.RATIO))["prdata"] == 375 | 123 << 16


# ---------------------------------------------------------------- gain scaling

def test_ki_thresholds():
    assert seq.gain_thresholds(seq.Parameters()) == (219, 438, 109, 54)
    assert seq.gain_thresholds(seq.Parameters(gain_nominal=310, kp_num=40)) == (438, 876, 219, 109)


@pytest.mark.parametrize("gain, kp_num, ki_shift", [(150, 16, 9), (136, 17, 9), (219, 11, 10),
                                                      (218, 11, 9), (450, 5, 11), (108, 22, 8),
                                                      (109, 21, 9), (50, 47, 7)])
def test_gain_scaling(gain, kp_num, ki_shift):
    twin = running()
    twin.sequence.state, twin.sequence.run = seq.RUN, 1
    twin.core[core.LOCK] = 1
    measure = twin.measure
    measure.state, measure.divisor, measure.quotient = seq.SCALE, gain, 0
    measure.remainder = 2330 + (gain >> 1)
    for _ in range(130):
        twin.step(seq.Inputs(tdc_q=0x0f))
        twin.core[core.LOCK] = 1
        if twin.measure.gain_valid:
            break
    assert (twin.measure.kp_num, twin.measure.ki_shift, twin.measure.gain) == (kp_num, ki_shift, gain)


def last_measure_cycle(total, cycles=8192, signs=(0, 0), error_half=0, dither=0):
    """The measurement block after the edge that closes a sum of total and one last product.

    signs are the two oldest of the shift register, the signs of lags 3 and 4.
    """
    twin = running(seq.Parameters(measure_cycles=cycles, kp_target=2330))
    twin.sequence.state, twin.sequence.run = seq.RUN, 1
    twin.core[core.LOCK] = 1
    measure = twin.measure
    measure.state, measure.tried, measure.count = seq.MEASURE, 1, cycles + seq.MEASURE_LAG - 1
    measure.sum, measure.signs = total, (0, 0, 0) + tuple(signs)
    measure.error_last, measure.dither_last = error_half, dither
    twin.step(seq.Inputs(tdc_q=0x0f))
    return twin


def rounded(twin):
    """The block after the rounding cycle that follows the last count."""
    assert twin.measure.state == seq.ROUND and not twin.measure.gain_fail
    twin.core[core.LOCK] = 1
    twin.step(seq.Inputs(tdc_q=0x0f))
    return twin.measure


# The sum reads K N, so K in 2^-9 is (S + 8) >> 4 over 8192 cycles, (S + 1) >> 1
# over 1024, S over 512 and (S + 64) >> 7 over 65,536.
@pytest.mark.parametrize("total, cycles, state, divisor", [(-40, 8192, seq.IDLE, None),
                                                           (0, 8192, seq.IDLE, None),
                                                           (295, 8192, seq.IDLE, None),
                                                           (296, 8192, seq.SCALE, 19),
                                                           (2055, 8192, seq.SCALE, 128),
                                                           (2056, 8192, seq.SCALE, 129),
                                                           (2071, 8192, seq.SCALE, 129),
                                                           (2072, 8192, seq.SCALE, 130),
                                                           (2088, 1024, seq.SCALE, 1044),
                                                           (2089, 1024, seq.SCALE, 1045),
                                                           (1000, 512, seq.SCALE, 1000),
                                                           (133695, 65536, seq.SCALE, 1044),
                                                           (133696, 65536, seq.SCALE, 1045)])
def test_sum_rounds_to_the_gain_or_fails(total, cycles, state, divisor):
    measure = rounded(last_measure_cycle(total, cycles))
    assert measure.state == state
    assert measure.gain_fail == (state == seq.IDLE)
    if divisor is not None:
        assert measure.divisor == divisor and measure.remainder == 2330 + (divisor >> 1)


def test_sum_register_holds_both_signs_at_full_scale():
    cycles = 65536
    top = 42 * cycles
    assert seq.measure_sum_bits(cycles) == top.bit_length() + 1
    twin = last_measure_cycle(top - 42, cycles, (1, 1), 9, 3)
    assert twin.measure.sum == top


def test_gain_floor_is_the_smallest_gain_with_a_7_bit_kp():
    floor = seq.gain_floor(seq.Parameters(kp_target=2330))
    assert floor == 19
    assert int(2330 / floor + 0.5) <= 127 < int(2330 / (floor - 1) + 0.5)


@pytest.mark.parametrize("signs", [(1, 0), (0, 1)])
@pytest.mark.parametrize("sign, error_half, dither, divisor", [(1, 3, 2, 129), (-1, 3, 2, 128),
                                                               (1, -3, 1, 128), (-1, -3, 1, 129)])
def test_last_product_is_twice_the_error_plus_the_dither(signs, sign, error_half, dither, divisor):
    # 2051 + 5 is the first sum that rounds up to 129, from either sign
    twin = last_measure_cycle(2051, signs=tuple(sign * value for value in signs),
                              error_half=error_half, dither=dither)
    assert twin.measure.sum == 2051 + sign * (2 * error_half + dither)
    measure = rounded(twin)
    assert measure.state == seq.SCALE and measure.divisor == divisor


def test_last_product_takes_both_signs():
    twin = last_measure_cycle(2051, signs=(1, 1), error_half=3, dither=2)
    assert twin.measure.sum == 2051 + 2 * 8
    twin = last_measure_cycle(2051, signs=(1, -1), error_half=3, dither=2)
    assert twin.measure.sum == 2051


def test_lost_lock_in_the_rounding_cycle_fails():
    twin = last_measure_cycle(2056)
    twin.core[core.LOCK] = 0
    twin.step(seq.Inputs(tdc_q=0x0f))
    assert twin.measure.state == seq.IDLE and twin.measure.gain_fail == 1


@pytest.mark.parametrize("cycles", [256, 3 << 10, 131072])
def test_measure_cycles_off_the_powers_of_two_from_512_to_65536_refused(cycles):
    with pytest.raises(ValueError):
        seq.Parameters(measure_cycles=cycles)
    assert seq.Parameters(measure_cycles=65536).measure_cycles == 65536


# ---------------------------------------------------------------- inputs

@pytest.mark.parametrize("pins", [dict(tdc_q=256), dict(fb_edges=-1), dict(amp_ok=2),
                                  dict(paddr=64), dict(rst_n=None)])
def test_bad_inputs_raise(pins):
    twin = running()
    with pytest.raises(ValueError):
        twin.step(seq.Inputs(**pins))
