# ----------------------------------------------------------------------------
# register_cases.py -- APB register block of foscholder_ctrl
# ----------------------------------------------------------------------------
import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

from tests.ctrl.ctrl_cases import (BAND_COUNT, CODES, CONTROL, DITHER, DRIFT_TRACK, ENABLE, FLAGS,
                                   GAIN_MEASURE, GAINS, INTEGRATOR, LOCK_COUNT, LOOP_GAIN, PRESET,
                                   PRESET_FRACTION, PRESET_MODE, RATIO, STATUS, STEP, apb_read,
                                   apb_write, hard_reset, reset)

BAD_WRITE = 1 << 6
WRITABLE  = [CONTROL, PRESET, PRESET_FRACTION, LOCK_COUNT, GAINS, RATIO]

RESET_VALUES = {
    CONTROL:           ENABLE | DITHER | GAIN_MEASURE | DRIFT_TRACK,
    FLAGS:             0,
    PRESET:            16 | 32 << 8 | 14 << 16,
    PRESET_FRACTION:   0,
    LOCK_COUNT:        64,
    GAINS:             21 | 9 << 8,
    RATIO:             375 | 123 << 16,
    LOOP_GAIN:         0,
    STEP:              0,
}


async def snapshot(dut):
    return {address: await apb_read(dut, address) for address in WRITABLE}


@cocotb.test()
async def registers_reset_values(dut):
    await hard_reset(dut)
    for address, value in RESET_VALUES.items():
        assert await apb_read(dut, address) == value, hex(address)
    for address in range(0x34, 0x40, 4):
        assert await apb_read(dut, address) == 0, hex(address)
    status = await apb_read(dut, STATUS)
    assert status >> 8 & 0xf == 1 and status & 0b11 == 0    # cold start in its bias phase


@cocotb.test()
async def registers_write_and_read(dut):
    await hard_reset(dut)
    values = {
        CONTROL:           PRESET_MODE,
        PRESET:            7 | 45 << 8 | 21 << 16,
        PRESET_FRACTION:   0xa5c,
        LOCK_COUNT:        1,
        GAINS:             127 | 4 << 8,
        RATIO:             128 | 255 << 16,
    }
    for address, value in values.items():
        await apb_write(dut, address, value)
    for address, value in values.items():
        assert await apb_read(dut, address) == value, hex(address)
    for address, value in ((LOCK_COUNT, 255), (GAINS, 1 | 11 << 8), (RATIO, 767 | 1 << 16)):
        await apb_write(dut, address, value)
        assert await apb_read(dut, address) == value, hex(address)
    assert await apb_read(dut, FLAGS) == 0

    # preset mode takes the written codes on the next start
    await apb_write(dut, CONTROL, ENABLE | PRESET_MODE)
    for _ in range(3):
        await RisingEdge(dut.clk_ref)
    await ReadOnly()
    assert int(dut.coarse_th.value.to_unsigned()) == (1 << 7) - 1
    assert int(dut.tail.value) == 21
    codes = await apb_read(dut, CODES)
    assert codes & 0x1f == 7 and codes >> 16 & 0x1f == 21
    assert await apb_read(dut, INTEGRATOR) == 45 << 12 | 0xa5c


@cocotb.test()
async def registers_refuse_illegal_writes(dut):
    await hard_reset(dut)
    illegal = [
        (0x34, 1), (0x3c, 0), (0x01, ENABLE), (0x0e, 0),
        (STATUS, 0), (CODES, 0), (INTEGRATOR, 0), (LOOP_GAIN, 0), (STEP, 0), (BAND_COUNT, 0),
        (CONTROL, 1 << 6), (PRESET, 1 << 5), (PRESET, 1 << 14), (PRESET_FRACTION, 1 << 12),
        (LOCK_COUNT, 0), (LOCK_COUNT, 1 << 8),
        (GAINS, 0 | 9 << 8), (GAINS, 21 | 3 << 8), (GAINS, 21 | 12 << 8),
        (RATIO, 127 | 123 << 16), (RATIO, 768 | 123 << 16), (RATIO, 384), (RATIO, 384 | 1 << 24),
        (FLAGS, 1 << 7),
    ]
    for address, value in illegal:
        before = await snapshot(dut)
        await apb_write(dut, address, value)
        assert await snapshot(dut) == before, (hex(address), hex(value))
        flags = await apb_read(dut, FLAGS)
        assert flags == BAD_WRITE, (hex(address), hex(value), flags)

        # write one to clear; a zero leaves the flag
        await apb_write(dut, FLAGS, 0)
        assert await apb_read(dut, FLAGS) == BAD_WRITE
        await apb_write(dut, FLAGS, BAD_WRITE)
        assert await apb_read(dut, FLAGS) == 0


@cocotb.test()
async def registers_report_lock_and_loss(dut):
    await reset(dut, lock_count=8)
    for index in range(20):
        await RisingEdge(dut.clk_ref)
        dut.tdc_q.value = (1 << (3 + index % 2)) - 1
    status = await apb_read(dut, STATUS)
    assert status & 0b11 == 0b11 and status >> 8 & 0xf == 7
    for _ in range(20):
        await RisingEdge(dut.clk_ref)
        dut.tdc_q.value = 0xff
    await RisingEdge(dut.clk_ref)
    assert await apb_read(dut, STATUS) & 1 == 0
    assert await apb_read(dut, FLAGS) == 1 << 3
    assert int(dut.pready.value) == 1
