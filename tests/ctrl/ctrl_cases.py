# ----------------------------------------------------------------------------
# ctrl_cases.py -- cocotb cases of foscholder_ctrl
# ----------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

FRACTION        = 4096
ROW_BITS        = 21
KP              = 21 / 64
KI              = 2.0**-9
HIGH_COLD       = {"kp": 3, "ki": 8}      # high gear on the preset Kp
HIGH_GEAR       = {"kp": 4, "ki": 16}     # high gear on a measured Kp
LOW_GEAR        = {"kp": 2, "ki": 4}
NORMAL          = {"kp": 1, "ki": 1}
SATURATED       = {"kp": 4, "ki": 16}     # codes 0 and 8, in every gear
STAGE_COUNT     = 16
SATURATION_STEP = 1 / 4

CLOCK   = {}
PENDING = {}

OUTPUTS = [
    "coarse_th", "fine_seg", "tail", "tail_fast", "tdc_dither", "bias_en", "dco_en",
    "div_rst", "tdc_arm", "out_en", "lock", "band_fail", "cal_fail", "prdata", "pready",
]

# ---------------------------------------------------------------- registers
CONTROL         = 0x00
STATUS          = 0x04
FLAGS           = 0x08
PRESET          = 0x0c
PRESET_FRACTION = 0x10
LOCK_COUNT      = 0x14
GAINS           = 0x18
RATIO           = 0x1c
CODES           = 0x20
INTEGRATOR      = 0x24
LOOP_GAIN       = 0x28
STEP            = 0x2c
BAND_COUNT      = 0x30

ENABLE       = 1 << 0
PRESET_MODE  = 1 << 1
STANDBY      = 1 << 2
DITHER       = 1 << 3
GAIN_MEASURE = 1 << 4
DRIFT_TRACK  = 1 << 5


def thermometer(ones):
    return (1 << ones) - 1


def fine_lines(code):
    eighths = sum(1 << (3 + index) for index in range(code >> 3))
    return eighths | (code & 7)


# ---------------------------------------------------------------- driving

def start_clock(dut):
    """Start clk_ref once; a case that resets again keeps the running clock."""
    running = CLOCK.get("task")
    if running is None or running.done():
        CLOCK["task"] = Clock(dut.clk_ref, 10, unit="ns").start()


def idle_inputs(dut, amp_ok=1):
    dut.clk_fb.value = 0
    dut.standby.value = 0
    dut.amp_ok.value = amp_ok
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0


async def apb_write(dut, address, data):
    """One APB write; returns 1 ns after the edge that takes it."""
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.penable.value = 0
    dut.paddr.value = address
    dut.pwdata.value = data
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    dut.penable.value = 1
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def apb_read(dut, address):
    """Read data of one address, taken between clock edges."""
    await Timer(1, unit="ns")
    dut.psel.value = 1
    dut.pwrite.value = 0
    dut.paddr.value = address
    await Timer(1, unit="ns")
    assert int(dut.pready.value) == 1
    data = int(dut.prdata.value.to_unsigned())
    dut.psel.value = 0
    return data


async def hard_reset(dut, ones=4, amp_ok=1):
    """Pulse rst_n and return once the registers have left reset."""
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    idle_inputs(dut, amp_ok)
    dut.tdc_q.value = thermometer(ones)
    start_clock(dut)
    await Timer(33, unit="ns")
    dut.rst_n.value = 1
    for _ in range(3):
        await RisingEdge(dut.clk_ref)


async def reset(dut, preset_fine=32, preset_fraction=0, preset_band=16, preset_tail=14,
                lock_count=64, dither_en=0, ones=4, control=0):
    """Reset, park the sequencer, load the presets and start in preset mode.

    Returns 1 ns after the edge that takes the enabling write.
    """
    PENDING.clear()
    await hard_reset(dut, ones)
    await apb_write(dut, CONTROL, PRESET_MODE)
    await apb_write(dut, PRESET, preset_band | preset_fine << 8 | preset_tail << 16)
    await apb_write(dut, PRESET_FRACTION, preset_fraction)
    await apb_write(dut, LOCK_COUNT, lock_count)
    await apb_write(dut, CONTROL, ENABLE | PRESET_MODE | (DITHER if dither_en else 0) | control)


async def wait_for_run(dut):
    """Return just after the reference edge that raises run."""
    for _ in range(20):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if int(dut.sequencer.run.value):
            return
    raise AssertionError("run never rose after reset")


async def start_loop(dut, **settings):
    """Reset, then return just after the reference edge that raises run."""
    await reset(dut, **settings)
    await wait_for_run(dut)


def unsigned(handle):
    return int(handle.value.to_unsigned())


def signed(handle, bits=ROW_BITS):
    word = unsigned(handle)
    return word - (1 << bits) if word >> (bits - 1) else word


def table_row(dut):
    """Integral and output rows of the code just sampled, in 2^-12 LSB."""
    table = dut.gain_table
    integral = signed(table.integral_base) + signed(table.integral_term)
    output = (signed(table.output_base) + signed(table.integral_term)
              + signed(table.proportional_term) + int(table.proportional_carry.value))
    return integral, output


async def apply(dut, ones):
    """Present one TDC code for one reference cycle and return its record.

    The code is sampled on this cycle's falling edge and the integrator takes
    its update on the next, so the record's "after" and "code" are filled in
    by the following call. "gear" is the gear of the code's own update, and
    "lock" the flag on the rising edge that ends the cycle.
    """
    await Timer(1, unit="ns")
    dut.tdc_q.value = thermometer(ones)
    await FallingEdge(dut.clk_ref)
    await ReadOnly()
    integrator = unsigned(dut.loop_filter.integrator)
    previous = PENDING.pop("step", None)
    if previous is not None:
        previous["after"] = integrator / FRACTION
        previous["code"] = unsigned(dut.sigma_delta.code)
    integral, output = table_row(dut)
    step = {
        "before": integrator / FRACTION,
        "accumulator": unsigned(dut.sigma_delta.accumulator),
        "integral": integral / FRACTION,
        "proportional": (output - integral) / FRACTION,
        "gear": 2 * int(dut.gear_control.high_gear.value) + int(dut.gear_control.low_gear.value),
        "after": None,
        "code": None,
    }
    await RisingEdge(dut.clk_ref)
    await ReadOnly()
    step["lock"] = int(dut.lock.value)
    PENDING["step"] = step
    return step


def stage(dut):
    """Gear after the update of the last code applied: 2 high, 1 low, 0 normal."""
    high = int(dut.gear_control.high_next.value)
    low = int(dut.gear_control.low_next.value)
    assert not (high and low)
    return 2 * high + low


def code_of(step):
    """Fine code that the record's update must give, from its sum of 2^-12 LSB."""
    total = (round(step["before"] * FRACTION) + round(step["integral"] * FRACTION)
             + round(step["proportional"] * FRACTION) + step["accumulator"])
    return min(max(total >> 12, 0), 63)


async def leave_gear(dut):
    for index in range(3 * STAGE_COUNT):
        step = await apply(dut, 3 + index % 2)
        if stage(dut) == 0:
            return step
    raise AssertionError("gear never ended")


async def check_gains(dut, gains, ones_list=(6, 1, 5, 2)):
    """Rows and updates of the codes at the given gains; one more code completes the last."""
    steps = [await apply(dut, ones) for ones in ones_list]
    await apply(dut, ones_list[0])
    for ones, step in zip(ones_list, steps):
        error = (2 * ones - 7) / 2
        assert step["integral"] == -gains["ki"] * KI * error, ones
        assert step["proportional"] == -gains["kp"] * KP * error, ones
        assert step["after"] - step["before"] == step["integral"], ones
        assert step["code"] == code_of(step), ones


# ---------------------------------------------------------------- decode

@cocotb.test()
async def decode_mid_rise(dut):
    await start_loop(dut)
    expected = {ones: 2 * ones - 7 for ones in range(9)}
    for ones, error_half in expected.items():
        await Timer(1, unit="ns")
        dut.tdc_q.value = thermometer(ones)
        await FallingEdge(dut.clk_ref)
        await ReadOnly()
        assert int(dut.decode.error_half.value.to_signed()) == error_half, ones
    assert expected[3] == -1 and expected[4] == 1


@cocotb.test()
async def lagging_feedback_lowers_fine_code(dut):
    await start_loop(dut, preset_fine=32)
    steps = [await apply(dut, 6) for _ in range(7)]
    for step in steps[:-1]:
        assert step["after"] < step["before"]
        assert step["code"] < 32


@cocotb.test()
async def leading_feedback_raises_fine_code(dut):
    await start_loop(dut, preset_fine=32)
    steps = [await apply(dut, 1) for _ in range(7)]
    for step in steps[:-1]:
        assert step["after"] > step["before"]
        assert step["code"] > 32


# ---------------------------------------------------------------- gains

@cocotb.test()
async def high_gear_gains(dut):
    await start_loop(dut, preset_fine=32)
    await check_gains(dut, HIGH_COLD)
    assert stage(dut) == 2

    # A valid gain reaches the table two falling edges after its boundary
    # flop takes it, so the third code after it runs at the measured factors
    await Timer(1, unit="ns")
    dut.gain_measure.gain_valid.value = 1
    for ones in (6, 1):
        step = await apply(dut, ones)
        assert step["proportional"] == -HIGH_COLD["kp"] * KP * (2 * ones - 7) / 2
    await check_gains(dut, HIGH_GEAR)
    assert stage(dut) == 2


@cocotb.test()
async def low_gear_gains(dut):
    await start_loop(dut, preset_fine=32)
    for index in range(STAGE_COUNT):
        await apply(dut, 3 + index % 2)
    assert stage(dut) == 1
    await check_gains(dut, LOW_GEAR)
    assert stage(dut) == 1


@cocotb.test()
async def nominal_gains(dut):
    await start_loop(dut, preset_fine=32)
    await leave_gear(dut)
    await check_gains(dut, NORMAL)
    assert stage(dut) == 0


@cocotb.test()
async def saturation_step(dut):
    # Codes 0 and 8 keep their own factors and the 1/4 LSB step in every gear
    await start_loop(dut, preset_fine=32)
    for expected_stage in (2, 1, 0):
        steps = [await apply(dut, 8), await apply(dut, 0)]
        for index in range(STAGE_COUNT):
            await apply(dut, 3 + index % 2)
        for step, ones, sign in zip(steps, (8, 0), (1, -1)):
            error = (2 * ones - 7) / 2
            expected = -SATURATED["ki"] * KI * error - sign * SATURATION_STEP
            assert step["gear"] == expected_stage
            assert step["integral"] == expected, (expected_stage, ones)
            assert step["after"] - step["before"] == expected, (expected_stage, ones)
            assert step["proportional"] == -SATURATED["kp"] * KP * error, (expected_stage, ones)
    assert stage(dut) == 0


@cocotb.test()
async def gear_steps_down_in_two_stages(dut):
    await start_loop(dut, preset_fine=32)

    # high gear: a code of 2 or 5 restarts the count
    for _ in range(10):
        await apply(dut, 3)
    await apply(dut, 2)
    for index in range(STAGE_COUNT - 1):
        await apply(dut, 4 - index % 2)
        assert stage(dut) == 2, index
    await apply(dut, 5)
    for index in range(STAGE_COUNT - 1):
        step = await apply(dut, 3 + index % 2)
        assert stage(dut) == 2, index
    step = await apply(dut, 4)
    assert step["gear"] == 2
    assert stage(dut) == 1

    # low gear: its own count, restarted the same way
    for _ in range(STAGE_COUNT - 1):
        await apply(dut, 3)
    await apply(dut, 6)
    assert stage(dut) == 1
    for index in range(STAGE_COUNT - 1):
        await apply(dut, 4 - index % 2)
        assert stage(dut) == 1, index
    step = await apply(dut, 3)
    assert step["gear"] == 1
    assert stage(dut) == 0

    # normal gains hold whatever the code
    for ones in (0, 8, 1, 7):
        await apply(dut, ones)
        assert stage(dut) == 0


@cocotb.test()
async def reset_returns_to_high_gear(dut):
    await start_loop(dut, preset_fine=32)
    await leave_gear(dut)
    await start_loop(dut, preset_fine=32)
    assert stage(dut) == 2


# ---------------------------------------------------------------- lock

async def lock_after(dut, lock_count, pattern):
    await start_loop(dut, lock_count=lock_count)
    await apply(dut, 6)
    for index in range(lock_count - 1):
        step = await apply(dut, pattern[index % len(pattern)])
        assert step["lock"] == 0, index
    step = await apply(dut, pattern[(lock_count - 1) % len(pattern)])
    assert step["lock"] == 1


@cocotb.test()
async def lock_after_exact_count(dut):
    await lock_after(dut, 64, (3, 4))


@cocotb.test()
async def lock_after_short_count(dut):
    await lock_after(dut, 9, (4, 3))


@cocotb.test()
async def lock_window_two_steps(dut):
    # Codes 2 and 5 count toward lock; the mean error is zero, so the
    # integrator does not drift
    await lock_after(dut, 40, (2, 5, 5, 2))

    for outside in (1, 6):
        await start_loop(dut, lock_count=12)
        for _ in range(11):
            step = await apply(dut, 5)
            assert step["lock"] == 0
        step = await apply(dut, outside)
        assert step["lock"] == 0, outside
        for index in range(11):
            step = await apply(dut, 2 + 3 * (index % 2))
            assert step["lock"] == 0, (outside, index)
        step = await apply(dut, 2)
        assert step["lock"] == 1, outside


@cocotb.test()
async def broken_run_restarts_lock_count(dut):
    await start_loop(dut, lock_count=10)
    for _ in range(9):
        await apply(dut, 4)
    step = await apply(dut, 6)
    assert step["lock"] == 0
    for _ in range(9):
        step = await apply(dut, 3)
        assert step["lock"] == 0
    step = await apply(dut, 3)
    assert step["lock"] == 1


async def drift_run(dut, lock_count, ones, cycles):
    """Hold one code for a number of cycles; the first cycle with lock high, or None."""
    await start_loop(dut, lock_count=lock_count)
    for cycle in range(1, cycles + 1):
        step = await apply(dut, ones)
        if step["lock"]:
            return cycle
    return None


@cocotb.test()
async def integrator_drift_restarts_lock_count(dut):
    # In high gear on the preset Kp a code of 5 or 2 moves the integrator by
    # 8 x 2^-9 x 1.5 = 3/128 LSB a cycle. The lock count of code k reads the
    # integrator's rising-edge copy, which holds k - 2 updates, so it sees
    # 42 x 3/128 = 0.98 LSB on the 44th counted cycle and 1.01 LSB on the
    # 45th, which starts a new count.
    for ones, direction in ((5, -1), (2, 1)):
        await start_loop(dut, lock_count=44)
        first = unsigned(dut.loop_filter.integrator)
        for _ in range(43):
            step = await apply(dut, ones)
            assert step["lock"] == 0
        step = await apply(dut, ones)
        assert step["lock"] == 1, ones
        assert direction * (step["before"] - first / FRACTION) == 43 * 3 / 128

        assert await drift_run(dut, 45, ones, 120) is None, ones

    # The cycle that restarts the count is the first of the new count
    await start_loop(dut, lock_count=50)
    for _ in range(44):
        step = await apply(dut, 5)
        assert step["lock"] == 0
    for index in range(49):
        step = await apply(dut, 4 - index % 2)
        assert step["lock"] == 0, index
    step = await apply(dut, 4)
    assert step["lock"] == 1


@cocotb.test()
async def loss_after_16_saturated(dut):
    await start_loop(dut, lock_count=8)
    for index in range(8):
        step = await apply(dut, 3 + index % 2)
    assert step["lock"] == 1
    for index in range(15):
        step = await apply(dut, 8 if index % 2 else 0)
        assert step["lock"] == 1, index
    step = await apply(dut, 8)
    assert step["lock"] == 0


@cocotb.test()
async def short_saturation_keeps_lock(dut):
    await start_loop(dut, lock_count=8)
    for index in range(8):
        step = await apply(dut, 3 + index % 2)
    for _ in range(15):
        await apply(dut, 0)
    step = await apply(dut, 4)
    for _ in range(15):
        step = await apply(dut, 8)
    assert step["lock"] == 1


@cocotb.test()
async def no_lock_at_fine_rail(dut):
    for preset_fine, ones, rail in ((63, 3, 63), (0, 4, 0)):
        await start_loop(dut, preset_fine=preset_fine, lock_count=4)
        assert unsigned(dut.sigma_delta.code) == rail
        steps = []
        for index in range(100):
            steps.append(await apply(dut, ones))
            assert steps[-1]["lock"] == 0, (rail, index)
        assert all(step["code"] == rail for step in steps[:-1]), rail


@cocotb.test()
async def loss_at_fine_rail(dut):
    # Locked at 61, a code of 1 adds 3 x 21/64 x 2.5 = 2.46 LSB through Kp,
    # which drives the fine code to 63 from its own update on. The lock count
    # reads the code's rising-edge copy, two codes after the one that made
    # it, so the 16th cycle at the rail is the 18th code of 1, which drops
    # lock.
    await start_loop(dut, preset_fine=61, lock_count=8)
    for index in range(8):
        step = await apply(dut, 3 + index % 2)
    assert step["lock"] == 1
    steps = []
    for index in range(17):
        steps.append(await apply(dut, 1))
        assert steps[-1]["lock"] == 1, index
    assert step["code"] < 63
    assert all(step["code"] == 63 for step in steps[:-1])
    step = await apply(dut, 1)
    assert step["lock"] == 0 and steps[-1]["code"] == 63


# ---------------------------------------------------------------- preset

@cocotb.test()
async def preset_fraction_starts_integrator(dut):
    for preset_fine, preset_fraction in ((20, 0x800), (41, 0x123), (41, 0xfed)):
        await start_loop(dut, preset_fine=preset_fine, preset_fraction=preset_fraction)
        start = preset_fine + preset_fraction / FRACTION
        step = await apply(dut, 4)
        await apply(dut, 4)
        assert step["before"] == start, (preset_fine, preset_fraction)
        assert step["after"] == start - HIGH_COLD["ki"] * KI / 2

    # Before the loop runs, the sigma-delta holds the mean at the preset
    await reset(dut, preset_fine=20, preset_fraction=0xc00)
    codes = []
    for _ in range(4):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        assert not int(dut.sequencer.run.value)
        codes.append(unsigned(dut.sigma_delta.code))
    assert sorted(codes) == [20, 21, 21, 21]


# ---------------------------------------------------------------- codes

@cocotb.test()
async def code_lines_follow_codes(dut):
    await start_loop(dut, preset_fine=20, preset_band=11, preset_tail=13)
    assert int(dut.coarse_th.value.to_unsigned()) == thermometer(11)
    assert int(dut.tail.value.to_unsigned()) == 13
    pattern = [8, 8, 8, 0, 0, 6, 1, 5, 2, 7, 3, 4]
    codes = set()
    for index in range(120):
        await apply(dut, pattern[index % len(pattern)])
        code = unsigned(dut.sigma_delta.code)
        codes.add(code)
        assert unsigned(dut.fine_seg) == fine_lines(code)
    assert len(codes) > 8
    for code in (0, 7, 8, 45, 63):
        assert bin(fine_lines(code) >> 3).count("1") == code >> 3


@cocotb.test()
async def start_sequence(dut):
    await reset(dut)
    edges = []
    for _ in range(8):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        edges.append((int(dut.bias_en.value), int(dut.div_rst.value),
                      int(dut.sequencer.run.value)))
    # One edge to enable, four cycles of divider reset, run one edge later
    assert edges[0] == (1, 1, 0)
    assert [edge[1] for edge in edges] == [1, 1, 1, 1, 0, 0, 0, 0]
    assert [edge[2] for edge in edges] == [0, 0, 0, 0, 0, 1, 1, 1]
    assert int(dut.dco_en.value) and int(dut.out_en.value) and int(dut.tdc_arm.value)


@cocotb.test()
async def dither_sequence(dut):
    await reset(dut, dither_en=0)
    for _ in range(20):
        await FallingEdge(dut.clk_ref)
        await ReadOnly()
        assert int(dut.tdc_dither.value.to_unsigned()) == 0
    await apb_write(dut, CONTROL, ENABLE | PRESET_MODE | DITHER)
    states = set()
    values = []
    for _ in range(254):
        await FallingEdge(dut.clk_ref)
        await ReadOnly()
        values.append(int(dut.tdc_dither.value.to_unsigned()))
        states.add(int(dut.dither_lfsr.lfsr.value.to_unsigned()))
    assert len(states) == 127
    assert set(values) == {0, 1, 2, 3}
    assert values[0:127] == values[127:254]


# ---------------------------------------------------------------- reset

@cocotb.test()
async def no_unknown_output_after_reset(dut):
    dut.rst_n.value = 1
    await Timer(2, unit="ns")
    await reset(dut, preset_fine=17, preset_fraction=0x9a5, dither_en=1)
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    unknown = []
    for cycle in range(200):
        await ReadOnly()
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.append((cycle, name, str(getattr(dut, name).value)))
        await Timer(5, unit="ns")
        if cycle == 3:
            dut.rst_n.value = 1
        dut.tdc_q.value = thermometer(cycle % 9)
        dut.clk_fb.value = cycle % 2
    assert not unknown, unknown[:5]
