# ----------------------------------------------------------------------------
# test_model_gain.py -- gain measurement of the twin in a linear loop
# ----------------------------------------------------------------------------
from collections import namedtuple

import pytest

from model import controller as core
from model import sequencer as seq

# ---------------------------------------------------------------- linear loop
# The DCO moves the feedback edge by LSB_PS a cycle for each fine code off
# the lock code, and the TDC reads it on thresholds STEP_PS apart, dithered
# by quarter steps. K is LSB_PS / STEP_PS codes a cycle per LSB. The code
# changes on the falling edge, so each code acts for half of the cycle it is
# set in and half of the next.

STEP_PS   = 10.0
LSB_PS    = 2.5
GAIN      = LSB_PS / STEP_PS
LOCK_CODE = 32.37


def held_in_reset(parameters=None):
    twin = seq.Controller(parameters)
    for _ in range(4):
        twin.step(seq.Inputs(rst_n=0, amp_ok=0))
    return twin


def write(twin, address, data):
    twin.step(seq.Inputs(psel=1, pwrite=1, paddr=address, pwdata=data))
    twin.step(seq.Inputs(psel=1, penable=1, pwrite=1, paddr=address, pwdata=data))


def read(twin, address):
    twin.step(seq.Inputs(psel=1, paddr=address))
    return twin.step(seq.Inputs(psel=1, penable=1, paddr=address))["prdata"]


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

    def __init__(self, lock_code=LOCK_CODE, cycles=8192, start_ps=15.0, gain_measure=1, lsb_ps=LSB_PS):
        whole = int(lock_code)
        parameters = seq.Parameters(preset_mode=1, preset_fine=whole,
                                    preset_fraction=int((lock_code - whole) * 4096),
                                    measure_cycles=cycles, gain_measure=gain_measure)
        self.twin = held_in_reset(parameters)
        self.lock_code = lock_code
        self.lsb_ps = lsb_ps
        self.error_ps = start_ps
        self.dither = 0
        self.fine = 0
        self.fault = None
        self.trace = []

    def step(self):
        twin = self.twin
        perturb, sign, state = twin.measure_perturb(), twin.measure_sign(), twin.measure.state
        error_half, dither = core.tdc_decode(twin.core[core.SAMPLE])[0], twin.dither_sample
        word = tdc_word(self.error_ps, self.dither) if twin.sequence.tdc_arm else 0
        if self.fault is not None:
            word = self.fault
        before = fine_of(twin.fine_seg)
        outputs = twin.step(seq.Inputs(tdc_q=word))
        after = fine_of(outputs["fine_seg"])
        self.error_ps += self.lsb_ps * ((before + after) / 2 - self.lock_code)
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


# ---------------------------------------------------------------- offset and signs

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


@pytest.mark.parametrize("bit, bit_last, offset", [(1, 0, 1), (0, 1, -1)])
def test_offset_enters_one_table_as_half_an_lsb(bit, bit_last, offset):
    loop = LinearLoop(gain_measure=0)
    loop.until(locked, 400)
    for _ in range(100):
        loop.step()
    twin = loop.twin
    plain = twin.core[core.CROW + 4] - twin.core[core.IROW + 4]

    # one cycle of the measurement, its offset taken by the boundary register
    twin.edge()
    measure = twin.measure
    measure.state, measure.count, measure.lfsr, measure.bit_last = seq.MEASURE, 0, bit << 14, bit_last
    assert twin.measure_perturb() == offset
    twin.drive(seq.Inputs(tdc_q=0x0f))
    twin.fall()
    measure.state = seq.IDLE
    assert twin.core[core.OFFSET_F] == offset

    rows = []
    for _ in range(2):
        twin.step(seq.Inputs(tdc_q=0x0f))
        rows.append(int(twin.core[core.CROW + 4] - twin.core[core.IROW + 4] - plain))
    assert rows == [offset * 2048, 0]


# ---------------------------------------------------------------- lag and scale
# b[n] reaches the code on the falling edge of cycle n + 2, so half of its
# phase step lands on feedback edge n + 3 and the rest on edge n + 4. A row
# of the trace holds the error of the edge before it and the sign of the
# cycle before it, so the design's lags are 3 and 4.

def test_correlation_peaks_at_the_two_lags_of_the_design():
    loop = LinearLoop(cycles=16384)
    loop.until(locked, 400)
    loop.until(loaded, 16384 + 200)
    correlation = [value / GAIN for value in lag_correlation(loop.trace, range(8))]
    quarters = [value / GAIN for value in lag_correlation(loop.trace, range(8), quarters=True)]

    # Each lag reads a quarter LSB period of phase, 0.25 K in half steps
    # (0.23 to 0.29 K over 65,536 cycles at K of 0.15 to 0.4). The loop's own
    # correction reaches the TDC from lag 5 with the opposite sign.
    assert all(0.15 < correlation[lag] < 0.35 for lag in (3, 4)), correlation
    assert max(abs(value) for value in correlation[:3]) < 0.07, correlation
    assert max(correlation[5:]) < 0.03, correlation
    assert 1.8 < (quarters[3] + quarters[4]) / (correlation[3] + correlation[4]) < 2.2
    # 0.84 K here, 1.02 K from this start over 65,536 cycles
    assert 0.75 < quarters[3] + quarters[4] < 1.25, quarters


@pytest.mark.parametrize("lock_code, lsb_ps", [(32.37, 1.5), (32.37, 4.0), (40.05, 2.5)])
def test_gain_reads_a_known_k(lock_code, lsb_ps):
    # 16384 cycles read 1.016, 0.986 and 1.055 of 512 K
    loop = LinearLoop(lock_code, cycles=16384, lsb_ps=lsb_ps)
    loop.until(locked, 400)
    loop.until(loaded, 16384 + 200)
    expected = 512 * lsb_ps / STEP_PS
    assert abs(loop.twin.measure.gain - expected) < 0.1 * expected, loop.twin.measure.gain


def measured_from(delay):
    """K read from the lag 3 and 4 correlations of e alone and of 2e + d, and the gain loaded.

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
    alone = sum(lag_correlation(rows, [3, 4])) / (0.5 * GAIN)
    quarters = sum(lag_correlation(rows, [3, 4], quarters=True)) / GAIN
    return alone, quarters, loop.twin.measure.gain / (512 * GAIN)


def relative_spread(values):
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / len(values)) ** 0.5 / mean


def test_dither_share_removed_over_start_states():
    reads = [measured_from(200 + 11 * index) for index in range(24)]
    alone, quarters, loaded_gain = (list(column) for column in zip(*reads))

    # 24 start states read 15.3 % rms with e alone and 8.7 % with 2e + d,
    # from 0.77 to 1.19 K, over 8192 cycles
    assert all(0.7 < value < 1.3 for value in quarters + loaded_gain), reads
    assert relative_spread(quarters) < 0.11
    assert relative_spread(quarters) < 0.7 * relative_spread(alone)
    assert max(abs(gain - value) for gain, value in zip(loaded_gain, quarters)) < 0.01


@pytest.mark.parametrize("lock_code", [32.37, 32.81, 40.05])
def test_known_slope_gives_its_gain_and_kp(lock_code):
    loop = LinearLoop(lock_code)
    loop.until(locked, 400)
    loop.until(loaded, 8192 + 200)

    # these lock codes read 122, 129 and 141 against 128
    measure, expected = loop.twin.measure, 512 * GAIN
    assert abs(measure.gain - expected) < 0.15 * expected, measure.gain
    assert measure.kp_num == int(seq.Parameters().kp_target / measure.gain + 0.5) and measure.ki_shift == 9
    assert read(loop.twin, seq.LOOP_GAIN) == measure.gain
    assert read(loop.twin, seq.GAINS) == measure.kp_num | 9 << 8


# ---------------------------------------------------------------- faults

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
    assert (loop.twin.measure.sum + 8) >> 4 < seq.gain_floor(loop.twin.parameters)
    assert locked(loop.twin)
    for _ in range(300):
        loop.step()
        assert loop.twin.measure.state == seq.IDLE and not loop.twin.measure.gain_fail
    assert read(loop.twin, seq.FLAGS) & seq.GAIN_FAIL
    assert not read(loop.twin, seq.STATUS) & 4


@pytest.mark.parametrize("cycles, error_half", [(512, -7), (512, 1), (8192, -1), (8192, 9)])
def test_constant_error_without_dither_leaves_nothing_in_the_sum(cycles, error_half):
    # Each sign meets the words three and four edges on, the last one too,
    # so the mirrored signs cancel a constant error exactly.
    twin = seq.Controller(seq.Parameters(measure_cycles=cycles))
    twin.registers.measure_en = 1
    twin.core[core.DITHER_SAMPLE] = 0
    sums = []
    for _ in range(cycles + 10):
        twin.measure = twin.next_measure(False, 1, 1, True, error_half)
        sums.append(twin.measure.sum)
        if twin.measure.state == seq.ROUND:
            break
    assert twin.measure.state == seq.ROUND and twin.measure.count == cycles + seq.MEASURE_LAG
    assert twin.measure.sum == 0
    # one edge earlier the last sign had met only its first word
    assert abs(sums[-2]) == 2 * abs(error_half)


@pytest.mark.parametrize("cycles", [
    pytest.param(8192, marks=pytest.mark.xfail(
        strict=True, reason="both signs take the dither's share, which reads up to gain 33 "
                            "over 8192 cycles, above the floor")),
    16384, 32768])
def test_constant_error_stays_below_the_floor_at_every_dither_alignment(cycles):
    loop = LinearLoop(cycles=cycles)
    loop.until(locked, 400)
    loop.until(loaded, cycles + 200)
    signs = [row.sign for row in loop.trace if row.state == seq.MEASURE][:cycles]
    dither, lfsr = [], core.LFSR_SEED
    for _ in range(core.LFSR_MASK):
        lfsr = core.lfsr_next(lfsr)
        dither.append(lfsr & 3)

    # A constant e cancels in the mirrored signs, but d does not. Some
    # alignments would load a small positive gain without the floor.
    shift = seq.measure_shift(cycles)
    gains = []
    for offset in range(len(dither)):
        total = sum((signs[index - 3] if 3 <= index < cycles + 3 else 0)
                    * dither[(index + offset) % len(dither)]
                    + (signs[index - 4] if 4 <= index < cycles + 4 else 0)
                    * dither[(index + offset) % len(dither)] for index in range(cycles + 4))
        gains.append((total + (1 << shift >> 1)) >> shift)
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
    assert abs(loop.twin.measure.gain - 128) < 0.15 * 128


def test_offset_sequence_is_the_one_the_locked_controller_applies():
    loop = LinearLoop(cycles=512)
    loop.until(locked, 400)
    loop.until(loaded, 512 + 200)
    applied = [row.perturb for row in loop.trace if row.state == seq.MEASURE]
    sequence = seq.measure_offsets(seq.Parameters(measure_cycles=512))
    assert len(sequence) == 512 + seq.MEASURE_LAG and sequence.tolist() == applied
    assert set(sequence.tolist()) == {-1, 0, 1} and sequence.sum() == 0
