# ----------------------------------------------------------------------------
# tracking_cases.py -- gain measurement, drift tracking and standby
# ----------------------------------------------------------------------------
import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from tests.ctrl.ctrl_cases import (CONTROL, DITHER, DRIFT_TRACK, ENABLE, GAIN_MEASURE, GAINS,
                                   LOOP_GAIN, PRESET_MODE, STANDBY, STATUS, STEP, apb_read,
                                   apb_write, reset)
from tests.ctrl.phase_model import (CORNERS, F0, REFERENCE_PERIOD, Corner, PhaseModel,
                                    fine_code, preset, thermometer)

KP_TARGET      = 2620
GAIN_FLOOR     = 21      # smallest gain whose Kp fits 7 bits
MEASURE_CYCLES = 32768
SUM_SHIFT      = 6       # log2 N - 9
SUM_BITS       = 22      # clog2(42 N + 1) + 1
MEASURE_LIMIT  = MEASURE_CYCLES + 5 + 1 + 128 + 400
DESIGN_STEP    = 375     # 23.4 LSB in 1/16 LSB
WAKE_CYCLES    = 20
DIV_RESET      = 4

IDLE, MEASURE, ROUND, SCALE = range(4)


def loop_gain(corner):
    """TDC codes a cycle per fine LSB, 2^-9 units."""
    edge_shift = REFERENCE_PERIOD * corner.fine_lsb / F0
    return 512 * edge_shift / corner.tdc_step


# ---------------------------------------------------------------- loop model

class Loop:
    """Phase model around the controller; a band step moves the lock code by coarse LSB."""

    def __init__(self, corner, lock_code, coarse=22.0, start_error=0.0):
        self.model = PhaseModel(corner, start_error, lock_code)
        self.base = lock_code
        self.coarse = coarse
        self.ramp = 0.0
        self.band = None
        self.cycle = 0
        self.records = []
        self.fault = None       # TDC word forced in place of the model's, or None

    def lock_code(self, band):
        return self.base - self.coarse * (band - self.band)

    async def run(self, dut):
        """Drive the TDC word of every rising edge from the phase model.

        The code lines change on the falling edge, so the model runs each
        cycle on the code and band read at its start for the first half and
        on those read at its end for the second.
        """
        previous = None
        while True:
            await RisingEdge(dut.clk_ref)
            await ReadOnly()
            running = int(dut.sequencer.run.value)
            code = fine_code(int(dut.fine_seg.value.to_unsigned()))
            band = bin(int(dut.coarse_th.value.to_unsigned())).count("1")
            dither = int(dut.tdc_dither.value.to_unsigned())
            record = {"cycle": self.cycle, "run": running, "code": code, "band": band,
                      "integrator": int(dut.integrator_r.value.to_unsigned()),
                      "hold": int(dut.loop_filter.hold.value), "lock": int(dut.lock.value),
                      "perturb": int(dut.gain_measure.perturb.value.to_signed()),
                      "sign": int(dut.gain_measure.sign.value.to_signed()),
                      "dither": dither, "word": None,
                      "swap": int(dut.drift.swap.value),
                      "gear": 2 * int(dut.gear_control.high_gear.value)
                      + int(dut.gear_control.low_gear.value)}
            self.records.append(record)
            await Timer(1, unit="ns")
            if self.band is None:
                self.band = band
            if running:
                if previous is not None:
                    first_code, first_band = previous
                    self.model.lock_code = self.lock_code(first_band)
                    self.model.advance(first_code, code, self.lock_code(band))
                previous = (code, band)
                self.base += self.ramp
                word = thermometer(self.model.tdc_ones(dither))
                forced = self.fault(dut) if self.fault is not None else None
                dut.tdc_q.value = word if forced is None else forced
                record["word"] = word if forced is None else forced
            else:
                dut.tdc_q.value = thermometer(4)
                previous = None
            self.cycle += 1


async def start(dut, corner, lock_code, control):
    fine, fraction = preset(lock_code, 0.0)
    await reset(dut, preset_fine=fine, preset_fraction=fraction, control=control)
    loop = Loop(corner, lock_code)
    cocotb.start_soon(loop.run(dut))
    return loop


async def wait_for(dut, test, cycles, what):
    for cycle in range(cycles):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if test():
            return cycle
    raise AssertionError(f"{what} not reached in {cycles} cycles")


# ---------------------------------------------------------------- gain

def measuring(dut):
    return int(dut.gain_measure.state.value) == MEASURE


def expected_sum(records, dither=True, error=True):
    """S from the words and dither the loop drove, or the share of either alone.

    Each sign pairs with the words three and four edges on. The sum closes
    four edges after the last sign, so that sign meets both its words.
    """
    total = 0
    for index, record in enumerate(records):
        for lag in (3, 4):
            if record["sign"]:
                later = records[index + lag]
                ones = bin(later["word"]).count("1")
                total += record["sign"] * (2 * (2 * ones - 7) * error + later["dither"] * dither)
    return total


async def measure(dut, corner):
    loop = await start(dut, corner, 32.4, GAIN_MEASURE)
    await wait_for(dut, lambda: int(dut.lock.value), 300, "lock")
    await wait_for(dut, lambda: int(dut.gain_measure.gain_valid.value), MEASURE_LIMIT, "gain")
    for _ in range(2):
        await RisingEdge(dut.clk_ref)
    gain = await apb_read(dut, LOOP_GAIN)
    gains = await apb_read(dut, GAINS)

    # N signs that sum to zero, with the integrator never held
    signs = [record["sign"] for record in loop.records]
    assert sum(1 for sign in signs if sign) == MEASURE_CYCLES and sum(signs) == 0
    assert not any(record["hold"] for record in loop.records if record["run"])

    # the summed perturbation is the phase offset b, back at 0 at the end
    offset = 0
    for record in loop.records:
        assert record["perturb"] in (-1, 0, 1)
        offset += record["perturb"]
        assert offset == max(record["sign"], 0), record
    assert offset == 0

    # S from 2e + d, d being the dither the word was made with
    total = int(dut.gain_measure.sum.value.to_signed())
    assert total == expected_sum(loop.records), (total, expected_sum(loop.records))
    assert gain == (total + (1 << SUM_SHIFT >> 1)) >> SUM_SHIFT
    return gain, gains & 0x7f, gains >> 8 & 0xf, loop


@cocotb.test()
async def gain_measured_at_tt(dut):
    expected = loop_gain(CORNERS["tt"])
    gain, kp_num, ki_shift, loop = await measure(dut, CORNERS["tt"])
    assert abs(gain - expected) < 0.1 * expected, (gain, expected)
    assert kp_num == int(KP_TARGET / gain + 0.5) and ki_shift == 9
    assert int(dut.lock.value)
    dut._log.info(f"tt: K {gain / 512:.4f} against {expected / 512:.4f}, Kp {kp_num}/64")


@cocotb.test()
async def gain_measured_at_twice_the_fine_lsb(dut):
    corner = Corner("double", CORNERS["tt"].tdc_step, 2 * CORNERS["tt"].fine_lsb)
    expected = loop_gain(corner)
    gain, kp_num, ki_shift, loop = await measure(dut, corner)
    assert abs(gain - expected) < 0.1 * expected, (gain, expected)
    assert kp_num == int(KP_TARGET / gain + 0.5) and abs(kp_num - KP_TARGET / expected) < 1
    assert ki_shift == 10
    dut._log.info(f"double: K {gain / 512:.4f} against {expected / 512:.4f}, Kp {kp_num}/64")


# The sum, the last product and the count are loaded just before the last
# edge of a measurement, so each case reads one rounding of S on the cycle
# after. Columns: sum before the edge, the two signs (signs[3], signs[4]),
# error_half, dither, gain or None. The gain is (S + 32) >> 6.
ROUNDING = [(1311, 0, 0, 0, 0, None), (1312, 0, 0, 0, 0, 21), (-40, 0, 0, 0, 0, None),
            (8223, 0, 0, 0, 0, 128), (8224, 0, 0, 0, 0, 129), (8287, 0, 0, 0, 0, 129),
            (8288, 0, 0, 0, 0, 130), (8222, 1, 0, 3, 2, 129), (8222, -1, 0, 3, 2, 128),
            (8222, 1, 0, -3, 1, 128), (8222, -1, 0, -3, 1, 129), (8222, 0, 1, 3, 2, 129),
            (8238, -1, 0, 3, 2, 129), (8238, -1, -1, 3, 2, 128), (8222, 1, 1, 3, 2, 129),
            (8222, 1, -1, 3, 2, 128)]


@cocotb.test()
async def gain_rounds_at_its_edges(dut):
    for total, early, late, error_half, dither, gain in ROUNDING:
        await start(dut, CORNERS["tt"], 32.4, GAIN_MEASURE)
        await wait_for(dut, lambda: measuring(dut), 600, "measurement")
        await FallingEdge(dut.clk_ref)
        dut.gain_measure.count.value = MEASURE_CYCLES + 4
        dut.gain_measure.sum.value = total & ((1 << SUM_BITS) - 1)
        dut.gain_measure.signs.value = (late & 3) << 8 | (early & 3) << 6
        dut.gain_measure.error_last.value = error_half & 0x3f
        dut.gain_measure.dither_last.value = dither
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        case = (total, early, late, error_half, dither)
        closed = total + (early + late) * (2 * error_half + dither)
        assert int(dut.gain_measure.sum.value.to_signed()) == closed, case
        assert int(dut.gain_measure.state.value) == ROUND, case
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if gain is None:
            assert int(dut.gain_measure.gain_fail.value), case
            assert int(dut.gain_measure.state.value) == IDLE, case
        else:
            assert int(dut.gain_measure.state.value) == SCALE, case
            assert int(dut.gain_measure.divisor.value) == gain, case
        await Timer(1, unit="ns")


# A TDC stuck at four ones gives a constant error, which the balanced signs
# cancel exactly, each sign meeting both its words. The dither still leaves
# a few units in S, below the gain floor. The measurement must fail once and
# not run again while lock holds. The stuck word walks the integrator down
# by one LSB every 1024 cycles, 32 LSB over the measurement, so the loop
# starts high in the bank to keep the code off its rail.

@cocotb.test()
async def gain_fails_on_a_stuck_tdc(dut):
    loop = await start(dut, CORNERS["tt"], 48.4, GAIN_MEASURE)
    await wait_for(dut, lambda: measuring(dut), 600, "measurement")
    loop.fault = lambda dut: thermometer(4)
    assert await apb_read(dut, STATUS) & 0x44 == 0x40
    await wait_for(dut, lambda: int(dut.gain_measure.gain_fail.value), MEASURE_CYCLES + 10,
                   "gain_fail")
    total = int(dut.gain_measure.sum.value.to_signed())
    assert (total + (1 << SUM_SHIFT >> 1)) >> SUM_SHIFT < GAIN_FLOOR, total
    assert expected_sum(loop.records, dither=False) == 0
    assert total == expected_sum(loop.records, error=False), total

    for _ in range(300):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        assert not int(dut.gain_measure.gain_fail.value)
        assert int(dut.gain_measure.state.value) == IDLE
    assert not int(dut.gain_measure.gain_valid.value) and int(dut.lock.value)


# A saturated TDC halfway through drops lock. The measurement must fail on
# the loss, then start again from its first sign after the relock.

@cocotb.test()
async def gain_restarts_after_lost_lock(dut):
    loop = await start(dut, CORNERS["tt"], 32.4, GAIN_MEASURE)
    await wait_for(dut, lambda: measuring(dut), 600, "measurement")
    await wait_for(dut, lambda: int(dut.gain_measure.count.value) == MEASURE_CYCLES // 2,
                   MEASURE_CYCLES, "half of the measurement")
    loop.fault = lambda dut: thermometer(8)
    await wait_for(dut, lambda: int(dut.gain_measure.gain_fail.value), 40, "gain_fail")
    assert not int(dut.lock.value) and int(dut.gain_measure.state.value) == IDLE
    loop.fault = None

    await wait_for(dut, lambda: int(dut.lock.value), 600, "relock")
    await wait_for(dut, lambda: measuring(dut), 600, "second measurement")
    assert int(dut.gain_measure.count.value) == 0
    await wait_for(dut, lambda: int(dut.gain_measure.gain_valid.value), MEASURE_LIMIT, "gain")
    expected = loop_gain(CORNERS["tt"])
    gain = await apb_read(dut, LOOP_GAIN)
    assert abs(gain - expected) < 0.1 * expected, (gain, expected)


# ---------------------------------------------------------------- loss of lock
# The TDC reads a very late edge in lock until lock falls. The loss reaches
# the core through its boundary flop on the next falling edge, and the gear
# must be high after the one after it, then step down through low gear
# while the loop pulls back in.

def gear(dut):
    return 2 * int(dut.gear_control.high_gear.value) + int(dut.gear_control.low_gear.value)


@cocotb.test()
async def loss_of_lock_restarts_gear(dut):
    loop = await start(dut, CORNERS["tt"], 30.0, DITHER)
    await wait_for(dut, lambda: int(dut.lock.value), 300, "lock")
    await wait_for(dut, lambda: gear(dut) == 0, 300, "normal gear")
    assert not int(dut.tail_fast.value)
    loop.fault = lambda dut: thermometer(8)
    await wait_for(dut, lambda: not int(dut.lock.value), 20, "loss of lock")
    assert gear(dut) == 0 and int(dut.tail_fast.value)
    loop.fault = None

    gears = []
    for _ in range(400):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        gears.append(gear(dut))
        if int(dut.lock.value):
            break
    assert int(dut.lock.value), "no relock"
    assert not int(dut.tail_fast.value)
    assert gears[0] == 0 and gears[1] == 2 and 1 in gears
    assert set(gears[1:gears.index(1)]) == {2}
    dut._log.info(f"relock {len(gears)} cycles after the loss")


# ---------------------------------------------------------------- drift

def integral_step(ones, gear, ki_shift):
    """Integral row of one code without the adjust, 2^-12 LSB: normal gear 0, measured high gear 2."""
    error = 2 * ones - 7
    if ones in (0, 8):
        return -(error << (11 - ki_shift + 4)) - (1024 if error > 0 else -1024)
    return -(error << (11 - ki_shift + {0: 0, 2: 4}[gear]))


def swap_move(records, swap, ki_shift):
    """Integrator's move over the swap, less the adjust, from the words the loop drove.

    The record of edge k holds the integrator after the falling edge of
    cycle k - 1. The swap's adjust lands on the falling edge of cycle k + 2,
    so the records one before and three after the swap span four updates,
    each on the word of the edge before it and the gear of its own edge.
    """
    return sum(integral_step(bin(records[index - 1]["word"]).count("1"), records[index]["gear"],
                             ki_shift)
               for index in range(swap - 1, swap + 3))


async def watch_falling_edges(dut, marks):
    while True:
        await FallingEdge(dut.clk_ref)
        await ReadOnly()
        marks.append((bin(int(dut.coarse_th.value.to_unsigned())).count("1"),
                      int(dut.loop_filter.integrator.value.to_unsigned())))


def jump_with_band(marks, step):
    """The falling edge that moves the band moves the integrator by the adjust, and no other does."""
    moves = [index for index in range(1, len(marks)) if marks[index][0] != marks[index - 1][0]]
    assert len(moves) == 1, moves
    index = moves[0]
    jumps = [abs(later[1] - earlier[1]) for earlier, later in zip(marks, marks[1:])]
    assert abs(jumps[index - 1] - step * 256) < 4096, jumps[index - 1]
    assert max(jumps[:index - 1] + jumps[index:]) < 4096


@cocotb.test()
async def drift_swaps_both_ways(dut):
    loop = await start(dut, CORNERS["tt"], 51.5, GAIN_MEASURE | DRIFT_TRACK | DITHER)
    await wait_for(dut, lambda: int(dut.gain_measure.gain_valid.value), MEASURE_LIMIT, "gain")
    band = int(dut.band.value)
    for _ in range(2):
        await RisingEdge(dut.clk_ref)
    ki_shift = await apb_read(dut, GAINS) >> 8 & 0xf

    # Rising lock code: band up, fine code down by the designed ratio. The
    # ramps stay below the 0.009 LSB a cycle that the integrator can follow.
    marks = []
    watcher = cocotb.start_soon(watch_falling_edges(dut, marks))
    loop.ramp = 0.002
    await wait_for(dut, lambda: int(dut.drift.swap.value), 2000, "first swap")
    swap = len(loop.records)
    await wait_for(dut, lambda: int(dut.drift.step_valid.value), 500, "learned step")
    watcher.cancel()
    records = loop.records
    before, after = records[swap - 1], records[swap]
    assert after["swap"] and before["integrator"] >> 12 == 53
    assert (records[swap + 3]["integrator"] - before["integrator"]
            == -DESIGN_STEP * 256 + swap_move(records, swap, ki_shift))
    assert [records[swap + index]["band"] for index in range(4)] == [band] * 3 + [band + 1]
    assert [records[swap + index]["gear"] for index in range(3)] == [0, 0, 2]
    jump_with_band(marks, DESIGN_STEP)
    step = await apb_read(dut, STEP)
    assert abs(step / 16 - 22) <= 1, step / 16

    # Falling lock code: band down, fine code up by the learned step
    marks.clear()
    watcher = cocotb.start_soon(watch_falling_edges(dut, marks))
    loop.ramp = -0.004
    await wait_for(dut, lambda: int(dut.drift.swap.value), 8000, "second swap")
    swap = len(loop.records)
    await wait_for(dut, lambda: int(dut.gear_control.high_gear.value), 5, "high gear")
    await wait_for(dut, lambda: int(dut.gear_control.low_gear.value) == 0
                   and int(dut.gear_control.high_gear.value) == 0, 500, "end of gear")
    watcher.cancel()
    before = records[swap - 1]
    assert before["integrator"] >> 12 == 11
    assert (records[swap + 3]["integrator"] - before["integrator"]
            == step * 256 + swap_move(records, swap, ki_shift))
    assert [records[swap + index]["band"] for index in range(4)] == [band + 1] * 3 + [band]
    jump_with_band(marks, step)
    assert int(dut.lock.value)
    assert all(record["lock"] for record in records[swap:])


@cocotb.test()
async def drift_waits_for_gain(dut):
    loop = await start(dut, CORNERS["tt"], 50.0, DRIFT_TRACK)
    loop.ramp = 0.03
    await wait_for(dut, lambda: loop.records and loop.records[-1]["integrator"] >> 12 >= 55, 1500,
                   "fine code 55")
    assert not any(record["swap"] for record in loop.records)
    assert int(dut.band.value) == 16


# ---------------------------------------------------------------- standby

async def standby_cycle(dut, through_pin):
    loop = await start(dut, CORNERS["tt"], 30.0, DITHER)
    await wait_for(dut, lambda: int(dut.lock.value), 300, "lock")
    for _ in range(40):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        assert not int(dut.tail_fast.value)
    await Timer(1, unit="ns")
    if through_pin:
        dut.standby.value = 1
    else:
        await apb_write(dut, CONTROL, ENABLE | PRESET_MODE | DITHER | STANDBY)
    await wait_for(dut, lambda: int(dut.sequencer.state.value) == 8, 10, "standby")
    await RisingEdge(dut.clk_ref)
    await ReadOnly()
    kept = {name: int(getattr(dut, name).value) for name in ("coarse_th", "tail")}
    kept["integrator"] = int(dut.loop_filter.integrator.value)
    for _ in range(50):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        assert (int(dut.dco_en.value), int(dut.tdc_arm.value), int(dut.out_en.value),
                int(dut.div_rst.value), int(dut.bias_en.value), int(dut.lock.value),
                int(dut.tail_fast.value)) == (0, 0, 0, 1, 1, 0, 1)
        assert int(dut.loop_filter.integrator.value) == kept["integrator"]
        for name in ("coarse_th", "tail"):
            assert int(getattr(dut, name).value) == kept[name], name

    # resume after a shift of 4 MHz, about 5 fine LSB
    loop.base += 4e6 / CORNERS["tt"].fine_lsb
    loop.model.error = 30e-12
    await Timer(1, unit="ns")
    if through_pin:
        dut.standby.value = 0
    else:
        await apb_write(dut, CONTROL, ENABLE | PRESET_MODE | DITHER)
    wake = await wait_for(dut, lambda: int(dut.dco_en.value), 10, "wake")
    release = await wait_for(dut, lambda: int(dut.tdc_arm.value), 40, "release")
    assert release == WAKE_CYCLES - 1
    assert int(dut.div_rst.value) and int(dut.tail.value) == kept["tail"]
    assert int(dut.tail_fast.value)
    run = await wait_for(dut, lambda: int(dut.sequencer.run.value), 10, "run")
    assert run == DIV_RESET
    assert int(dut.loop_filter.integrator.value) == kept["integrator"]
    assert int(dut.gear_control.high_gear.value)
    cycles = await wait_for(dut, lambda: int(dut.lock.value), 200, "relock")
    assert cycles <= 200 and not int(dut.tail_fast.value)
    return wake, cycles


@cocotb.test()
async def standby_pin_keeps_codes(dut):
    wake, cycles = await standby_cycle(dut, through_pin=True)
    dut._log.info(f"pin: relock {cycles} cycles after run")


@cocotb.test()
async def standby_bit_keeps_codes(dut):
    wake, cycles = await standby_cycle(dut, through_pin=False)
    dut._log.info(f"register: relock {cycles} cycles after run")
