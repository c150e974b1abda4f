# ----------------------------------------------------------------------------
# ctrl_cases.py -- cocotb cases of foscholder_ctrl
# ----------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

FRACTION = 4096
KP = 21 / 64
KI = 2.0**-9
GEAR_KP = 4
GEAR_KI = 16
SATURATION_STEP = 1 / 8

OUTPUTS = [
    "coarse_th", "fine_seg", "tail", "tdc_dither", "bias_en", "dco_en",
    "div_rst", "tdc_arm", "out_en", "lock",
]


def thermometer(ones):
    return (1 << ones) - 1


def fine_lines(code):
    eighths = sum(1 << (3 + index) for index in range(code >> 3))
    return eighths | (code & 7)


# ---------------------------------------------------------------- driving

async def reset(dut, preset_fine=32, preset_band=16, preset_tail=14,
                lock_count=64, dither_en=0, ones=4):
    dut.rst_n.value = 0
    dut.tdc_q.value = thermometer(ones)
    dut.preset_band.value = preset_band
    dut.preset_fine.value = preset_fine
    dut.preset_tail.value = preset_tail
    dut.lock_count.value = lock_count
    dut.dither_en.value = dither_en
    Clock(dut.clk_ref, 10, unit="ns").start()
    await Timer(33, unit="ns")
    dut.rst_n.value = 1


async def start_loop(dut, **settings):
    """Reset, then return just after the reference edge that raises run."""
    await reset(dut, **settings)
    for _ in range(20):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if int(dut.start_sequence.run.value):
            return
    raise AssertionError("run never rose after reset")


async def apply(dut, ones):
    """Present one TDC code for one reference cycle and record the update."""
    await Timer(1, unit="ns")
    dut.tdc_q.value = thermometer(ones)
    await FallingEdge(dut.clk_ref)
    await ReadOnly()
    before = int(dut.loop_filter.integrator.value.to_unsigned())
    output = int(dut.loop_filter.value.value.to_unsigned())
    gear = int(dut.gear_control.gear.value)
    await RisingEdge(dut.clk_ref)
    await ReadOnly()
    return {
        "before": before / FRACTION,
        "after": int(dut.loop_filter.integrator.value.to_unsigned()) / FRACTION,
        "output": output / FRACTION,
        "gear": gear,
        "code": int(dut.sigma_delta.code.value.to_unsigned()),
        "lock": int(dut.lock.value),
    }


async def leave_gear(dut):
    for index in range(40):
        step = await apply(dut, 3 + index % 2)
        if not int(dut.gear_control.gear.value):
            return step
    raise AssertionError("gear never ended")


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
    for _ in range(6):
        step = await apply(dut, 6)
        assert step["after"] < step["before"]
    assert step["code"] < 32


@cocotb.test()
async def leading_feedback_raises_fine_code(dut):
    await start_loop(dut, preset_fine=32)
    for _ in range(6):
        step = await apply(dut, 1)
        assert step["after"] > step["before"]
    assert step["code"] > 32


# ---------------------------------------------------------------- gains

@cocotb.test()
async def nominal_gains(dut):
    await start_loop(dut, preset_fine=32)
    await leave_gear(dut)
    for ones in (6, 1):
        error = (2 * ones - 7) / 2
        step = await apply(dut, ones)
        assert step["gear"] == 0
        assert step["after"] - step["before"] == -KI * error
        assert abs(step["output"] - step["after"] + KP * error) < 1 / FRACTION


@cocotb.test()
async def gear_gains(dut):
    await start_loop(dut, preset_fine=32)
    for ones in (6, 1, 5):
        error = (2 * ones - 7) / 2
        step = await apply(dut, ones)
        assert step["gear"] == 1
        assert step["after"] - step["before"] == -GEAR_KI * KI * error
        assert abs(step["output"] - step["after"] + GEAR_KP * KP * error) < 1 / FRACTION


@cocotb.test()
async def saturation_step(dut):
    await start_loop(dut, preset_fine=32)
    for ones, sign in ((8, 1), (0, -1)):
        error = (2 * ones - 7) / 2
        step = await apply(dut, ones)
        expected = -GEAR_KI * KI * error - sign * SATURATION_STEP
        assert step["after"] - step["before"] == expected

    await leave_gear(dut)
    step = await apply(dut, 8)
    assert step["after"] - step["before"] == -KI * 4.5


@cocotb.test()
async def gear_ends_after_32_near_cycles(dut):
    await start_loop(dut, preset_fine=32)
    for _ in range(20):
        await apply(dut, 3)
    await apply(dut, 2)
    for index in range(31):
        step = await apply(dut, 4 - index % 2)
        assert int(dut.gear_control.gear.value) == 1, index
    await apply(dut, 4)
    assert int(dut.gear_control.gear.value) == 0


# ---------------------------------------------------------------- lock

async def lock_after(dut, lock_count):
    await start_loop(dut, lock_count=lock_count)
    await apply(dut, 5)
    for index in range(lock_count - 1):
        step = await apply(dut, 3 + index % 2)
        assert step["lock"] == 0, index
    step = await apply(dut, 4)
    assert step["lock"] == 1


@cocotb.test()
async def lock_after_exact_count(dut):
    await lock_after(dut, 64)


@cocotb.test()
async def lock_after_short_count(dut):
    await lock_after(dut, 9)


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
async def loss_at_fine_rail(dut):
    await start_loop(dut, preset_fine=63, lock_count=4)
    for index in range(15):
        step = await apply(dut, 3)
        assert step["code"] == 63
        assert step["lock"] == (1 if index >= 3 else 0), index
    step = await apply(dut, 3)
    assert step["lock"] == 0


# ---------------------------------------------------------------- codes

@cocotb.test()
async def code_lines_follow_codes(dut):
    await start_loop(dut, preset_fine=20, preset_band=11, preset_tail=13)
    assert int(dut.coarse_th.value.to_unsigned()) == thermometer(11)
    assert int(dut.tail.value.to_unsigned()) == 13
    pattern = [8, 8, 8, 0, 0, 6, 1, 5, 2, 7, 3, 4]
    for index in range(120):
        step = await apply(dut, pattern[index % len(pattern)])
        assert int(dut.fine_seg.value.to_unsigned()) == fine_lines(step["code"])
    for code in (0, 7, 8, 45, 63):
        assert bin(fine_lines(code) >> 3).count("1") == code >> 3


@cocotb.test()
async def start_sequence(dut):
    await reset(dut)
    edges = []
    for _ in range(10):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        edges.append((int(dut.bias_en.value), int(dut.div_rst.value),
                      int(dut.start_sequence.run.value)))
    # Two edges of reset synchroniser, one to enable, four cycles of divider reset
    assert edges[2] == (1, 1, 0)
    assert [edge[1] for edge in edges[2:]] == [1, 1, 1, 1, 0, 0, 0, 0]
    assert [edge[2] for edge in edges[2:]] == [0, 0, 0, 0, 0, 1, 1, 1]
    assert int(dut.dco_en.value) and int(dut.out_en.value) and int(dut.tdc_arm.value)


@cocotb.test()
async def dither_sequence(dut):
    await reset(dut, dither_en=0)
    for _ in range(20):
        await FallingEdge(dut.clk_ref)
        await ReadOnly()
        assert int(dut.tdc_dither.value.to_unsigned()) == 0
    await Timer(1, unit="ns")
    dut.dither_en.value = 1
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
    await reset(dut, preset_fine=17, dither_en=1)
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
    assert not unknown, unknown[:5]
