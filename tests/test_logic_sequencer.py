# ----------------------------------------------------------------------------
# test_logic_sequencer.py -- controller twin
# ----------------------------------------------------------------------------
from collections import namedtuple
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


def last_measure_cycle(total, cycles=8192, sign=0, error_half=0, dither=0):
    """The measurement block after the edge that closes a sum of total and one last product."""
    twin = running(seq.Parameters(measure_cycles=cycles))
    twin.sequence.state, twin.sequence.run = seq.RUN, 1
    twin.core[core.LOCK] = 1
    measure = twin.measure
    measure.state, measure.tried, measure.count = seq.MEASURE, 1, cycles + seq.MEASURE_LAG - 1
    measure.sum, measure.signs = total, (0, 0, sign)
    measure.error_last, measure.dither_last = error_half, dither
    twin.step(seq.Inputs(tdc_q=0x0f))
    return twin.measure


@pytest.mark.parametrize("total, cycles, state, divisor", [(-40, 8192, seq.IDLE, None),
                                                           (0, 8192, seq.IDLE, None),
                                                           (591, 8192, seq.IDLE, None),
                                                           (592, 8192, seq.SCALE, 19),
                                                           (4111, 8192, seq.SCALE, 128),
                                                           (4112, 8192, seq.SCALE, 129),
                                                           (4143, 8192, seq.SCALE, 129),
                                                           (4144, 8192, seq.SCALE, 130),
                                                           (4177, 1024, seq.SCALE, 1044),
                                                           (4178, 1024, seq.SCALE, 1045),
                                                           (2000, 512, seq.SCALE, 1000)])
def test_sum_rounds_to_the_gain_or_fails(total, cycles, state, divisor):
    measure = last_measure_cycle(total, cycles)
    assert measure.state == state
    assert measure.gain_fail == (state == seq.IDLE)
    if divisor is not None:
        assert measure.divisor == divisor and measure.remainder == 2330 + (divisor >> 1)


def test_gain_floor_is_the_smallest_gain_with_a_7_bit_kp():
    floor = seq.gain_floor(seq.Parameters())
    assert floor == 19
    assert int(2330 / floor + 0.5) <= 127 < int(2330 / (floor - 1) + 0.5)


@pytest.mark.parametrize("sign, error_half, dither, divisor", [(1, 3, 2, 129), (-1, 3, 2, 128),
                                                               (1, -3, 1, 128), (-1, -3, 1, 129)])
def test_last_product_is_twice_the_error_plus_the_dither(sign, error_half, dither, divisor):
    # 4107 + 5 is the first sum that rounds up to 129
    measure = last_measure_cycle(4107, sign=sign, error_half=error_half, dither=dither)
    assert measure.state == seq.SCALE and measure.divisor == divisor
    assert measure.sum == 4107 + sign * (2 * error_half + dither)


def test_measure_cycles_below_512_refused():
    with pytest.raises(ValueError):
        seq.Parameters(measure_cycles=256)


def test_signs_mirror_and_the_phase_offset_returns():
    loop = LinearLoop(cycles=512)
    loop.until(locked, 400)
    loop.until(loaded, 512 + 200)
    rows = [row for row in loop.trace if row.state == seq.MEASURE]
    signs = [row.sign for row in rows]
    perturbs = [row.perturb for row in rows]
    assert set(signs[:512]) == {-1, 1} and not any(signs[512:])
    assert signs[256:512] == [-sign for sign in signs[:256]] and sum(signs) == 0
    assert len(set(map(tuple, (signs[index:index + 15] for index in range(241))))) == 241

    # the running sum of the perturbation is the phase offset b
    offset = 0
    for index, perturb in enumerate(perturbs):
        assert perturb in (-1, 0, 1)
        offset += perturb
        assert offset == (max(signs[index], 0) if index < 512 else 0), index
    assert perturbs[512] == -max(signs[511], 0) and sum(perturbs) == 0


# ---------------------------------------------------------------- gain in a linear loop
# The DCO moves the feedback edge by LSB_PS a cycle for each fine code off
# the lock code, and the TDC reads it on thresholds STEP_PS apart, dithered
# by quarter steps. K is LSB_PS / STEP_PS codes a cycle per LSB.

STEP_PS   = 10.0
LSB_PS    = 2.5
GAIN      = LSB_PS / STEP_PS
LOCK_CODE = 32.37


def fine_of(segments):
    return 8 * bin(segments >> 3).count("1") + (segments & 7)


def tdc_word(error_ps, dither):
    position = error_ps / STEP_PS - dither / 4
    ones = sum(1 for index in range(8) if position >= index - 3)
    return (1 << ones) - 1


# perturb, sign, error_half and dither are taken on an edge, in the state before it
TraceRow = namedtuple("TraceRow", "perturb sign error_half dither state")


class LinearLoop:
    """The twin round a linear phase model, started in preset mode near lock."""

    def __init__(self, lock_code=LOCK_CODE, cycles=8192, start_ps=15.0, gain_measure=1):
        whole = int(lock_code)
        parameters = seq.Parameters(preset_mode=1, preset_fine=whole,
                                    preset_fraction=int((lock_code - whole) * 4096),
                                    measure_cycles=cycles, gain_measure=gain_measure)
        self.twin = held_in_reset(parameters)
        self.lock_code = lock_code
        self.error_ps = start_ps
        self.dither = 0
        self.fault = None
        self.trace = []

    def step(self):
        twin = self.twin
        perturb, sign, state = twin.measure_perturb(), twin.measure_sign(), twin.measure.state
        error_half, dither = core.tdc_decode(twin.core[core.SAMPLE])[0], twin.dither_sample
        word = tdc_word(self.error_ps, self.dither) if twin.sequence.tdc_arm else 0
        if self.fault is not None:
            word = self.fault
        outputs = twin.step(seq.Inputs(tdc_q=word))
        self.error_ps += LSB_PS * (fine_of(outputs["fine_seg"]) - self.lock_code)
        self.dither = outputs["tdc_dither"]
        self.trace.append(TraceRow(perturb, sign, error_half, dither, state))
        return outputs

    def until(self, done, limit):
        for cycle in range(limit):
            self.step()
            if done(self.twin):
                return cycle + 1
        raise AssertionError(f"not reached in {limit} cycles")


def locked(twin):
    return int(twin.core[core.LOCK]) == 1


def measuring(twin):
    return twin.measure.state == seq.MEASURE


def loaded(twin):
    return bool(twin.measure.load)


def lag_correlation(trace, lags, quarters=False):
    """Mean of error_half, or of 2 error_half + dither, at an edge times the sign lag edges before it."""
    signs = [row.sign for row in trace]
    errors = [2 * row.error_half + row.dither if quarters else row.error_half for row in trace]
    applied = [index for index, sign in enumerate(signs) if sign and index + max(lags) < len(trace)]
    return [sum(errors[index + lag] * signs[index] for index in applied) / len(applied) for lag in lags]


def test_correlation_peaks_at_the_lag_of_the_design():
    loop = LinearLoop(cycles=16384)
    loop.until(locked, 400)
    loop.until(loaded, 16384 + 200)
    correlation = [value / GAIN for value in lag_correlation(loop.trace, range(5))]
    quarters = [value / GAIN for value in lag_correlation(loop.trace, range(5), quarters=True)]

    # Each bit offsets one feedback edge, so only lag 2 reads it. The loop's
    # own correction reaches the TDC at lag 4 with the opposite sign.
    assert 0.85 < correlation[2] < 1.15, correlation
    assert max(abs(value) for value in correlation[:2] + correlation[3:]) < 0.15, correlation
    assert 1.8 < quarters[2] / correlation[2] < 2.2, (quarters, correlation)
    assert max(abs(value) for value in quarters[:2] + quarters[3:]) < 0.3, quarters


def measured_from(delay):
    """K read from the lag-2 correlation of e alone and of 2e + d, and the gain loaded.

    The measurement starts delay cycles after lock, which sets the dither
    LFSR's alignment to the fixed signs.
    """
    loop = LinearLoop(gain_measure=0)
    loop.until(locked, 400)
    for _ in range(delay):
        loop.step()
    loop.twin.registers.measure_en = 1
    loop.until(loaded, 8192 + 200)
    rows = [row for row in loop.trace if row.state == seq.MEASURE]
    alone = lag_correlation(rows, [2])[0] / GAIN
    quarters = lag_correlation(rows, [2], quarters=True)[0] / (2 * GAIN)
    return alone, quarters, loop.twin.measure.gain / (512 * GAIN)


def relative_spread(values):
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / len(values)) ** 0.5 / mean


def test_dither_share_removed_over_start_states():
    reads = [measured_from(200 + 11 * index) for index in range(24)]
    alone, quarters, loaded_gain = (list(column) for column in zip(*reads))

    # 24 start states read 4.1 % rms with e alone and 2.5 % with 2e + d
    assert all(0.9 < value < 1.1 for value in quarters + loaded_gain), reads
    assert relative_spread(quarters) < 0.035
    assert relative_spread(quarters) < 0.7 * relative_spread(alone)
    assert max(abs(gain - value) for gain, value in zip(loaded_gain, quarters)) < 0.01


@pytest.mark.parametrize("lock_code", [32.37, 32.81, 40.05])
def test_known_slope_gives_its_gain_and_kp(lock_code):
    loop = LinearLoop(lock_code)
    loop.until(locked, 400)
    loop.until(loaded, 8192 + 200)

    # these lock codes read 127, 124 and 130 against 128
    measure, expected = loop.twin.measure, 512 * GAIN
    assert abs(measure.gain - expected) < 0.1 * expected, measure.gain
    assert measure.kp_num == int(2330 / measure.gain + 0.5) and measure.ki_shift == 9
    assert read(loop.twin, seq.LOOP_GAIN) == measure.gain
    assert read(loop.twin, seq.GAINS) == measure.kp_num | 9 << 8


def test_dither_held_on_while_measuring():
    loop = LinearLoop()
    write(loop.twin, seq.CONTROL, 0b10011)
    loop.until(measuring, 600)
    assert read(loop.twin, seq.STATUS) >> 6 & 1
    dither = {loop.step()["tdc_dither"] for _ in range(100)}
    assert dither == {0, 1, 2, 3}


@pytest.mark.parametrize("word", [0x0f, 0x07])
def test_constant_error_fails_once(word):
    loop = LinearLoop()
    loop.until(measuring, 600)
    loop.fault = word
    loop.until(lambda twin: twin.measure.gain_fail, 8192 + 10)
    assert (loop.twin.measure.sum + 16) >> 5 < seq.gain_floor(loop.twin.parameters)
    assert locked(loop.twin)
    for _ in range(300):
        loop.step()
        assert loop.twin.measure.state == seq.IDLE and not loop.twin.measure.gain_fail
    assert read(loop.twin, seq.FLAGS) & seq.GAIN_FAIL
    assert not read(loop.twin, seq.STATUS) & 4


def test_constant_error_stays_below_the_floor_at_every_dither_alignment():
    loop = LinearLoop(cycles=8192)
    loop.until(locked, 400)
    loop.until(loaded, 8192 + 200)
    signs = [row.sign for row in loop.trace if row.state == seq.MEASURE][:8192]
    dither, lfsr = [], core.LFSR_SEED
    for _ in range(core.LFSR_MASK):
        lfsr = core.lfsr_next(lfsr)
        dither.append(lfsr & 3)

    # A constant e cancels in the mirrored signs, but d does not. Some
    # alignments would load a small positive gain without the floor.
    gains = [(sum(sign * dither[(index + offset) % len(dither)] for index, sign in enumerate(signs)) + 16) >> 5
             for offset in range(len(dither))]
    assert 0 < max(gains) < seq.gain_floor(seq.Parameters()), max(gains)


def test_dropped_lock_fails_and_restarts():
    loop = LinearLoop()
    loop.until(measuring, 600)
    loop.until(lambda twin: twin.measure.count == 1000, 1100)
    loop.fault = 0xff
    failed = loop.until(lambda twin: twin.measure.gain_fail, 40)
    assert not locked(loop.twin) and loop.twin.measure.state == seq.IDLE
    # one cycle to sample the word, then the loss count, then lock seen low
    assert failed == 1 + seq.Parameters().loss_count + 1
    loop.fault = None
    loop.until(locked, 600)
    loop.until(measuring, 200)
    assert loop.twin.measure.count == 0 and loop.twin.measure.sum == 0
    loop.until(loaded, 8192 + 200)
    assert abs(loop.twin.measure.gain - 128) < 13


# ---------------------------------------------------------------- inputs

@pytest.mark.parametrize("pins", [dict(tdc_q=256), dict(fb_edges=-1), dict(amp_ok=2),
                                  dict(paddr=64), dict(rst_n=None)])
def test_bad_inputs_raise(pins):
    twin = running()
    with pytest.raises(ValueError):
        twin.step(seq.Inputs(**pins))
