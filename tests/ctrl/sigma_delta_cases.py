# ----------------------------------------------------------------------------
# sigma_delta_cases.py -- cocotb cases of foscholder_sigma_delta
# ----------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

FRACTION = 4096


async def mean_code(dut, value, cycles=4096):
    await Timer(1, unit="ns")
    dut.reset_n.value = 0
    dut.value.value = value
    await Timer(25, unit="ns")
    dut.reset_n.value = 1
    total = 0
    for _ in range(cycles):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        total += int(dut.code.value.to_unsigned())
    return total / cycles


@cocotb.test()
async def mean_follows_fraction(dut):
    Clock(dut.clk_ref, 10, unit="ns").start()
    for integer, fraction in ((37, 1234), (12, 3071), (5, 1)):
        mean = await mean_code(dut, integer * FRACTION + fraction)
        assert abs(mean - (integer + fraction / FRACTION)) <= 1 / 1024, (integer, mean)


@cocotb.test()
async def top_code_clamps(dut):
    Clock(dut.clk_ref, 10, unit="ns").start()
    mean = await mean_code(dut, 64 * FRACTION - 1, cycles=512)
    assert mean == 63
