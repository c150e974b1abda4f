# ----------------------------------------------------------------------------
# sigma_delta_cases.py -- cocotb cases of foscholder_sigma_delta
# ----------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer

FRACTION = 4096


async def mean_code(dut, value, row=0, cycles=4096, terms=(0, 0, 0)):
    await Timer(1, unit="ns")
    dut.reset_n.value = 0
    dut.value.value = value
    # row on the base input, and the terms that the sample picks beside it
    integral, proportional, carry = terms
    dut.row_base.value = row & ((1 << 21) - 1)
    dut.row_integral.value = integral & ((1 << 21) - 1)
    dut.row_proportional.value = proportional & ((1 << 21) - 1)
    dut.row_carry.value = carry
    await Timer(25, unit="ns")
    dut.reset_n.value = 1
    total = 0
    for _ in range(cycles):
        await FallingEdge(dut.clk_ref)
        await ReadOnly()
        total += int(dut.code.value.to_unsigned())
    return total / cycles


@cocotb.test()
async def mean_follows_fraction(dut):
    Clock(dut.clk_ref, 10, unit="ns").start()
    for integer, fraction in ((37, 1234), (12, 3071), (5, 1)):
        mean = await mean_code(dut, integer * FRACTION + fraction)
        assert abs(mean - (integer + fraction / FRACTION)) <= 1 / 1024, (integer, mean)

    # A row held on the sum moves the mean by its own value, either sign
    for row, expected in ((-6 * FRACTION - 2048, 30.5 + 1234 / FRACTION),
                          (3 * FRACTION + 1024, 40.25 + 1234 / FRACTION)):
        mean = await mean_code(dut, 37 * FRACTION + 1234, row)
        assert abs(mean - expected) <= 1 / 1024, (row, mean)

    # The same -6.5 LSB spread over every input: -1 on the base, -2 on the
    # integral term, and -3.5 as the complement of 3.5 LSB with its carry
    terms = (-2 * FRACTION, ~(3 * FRACTION + 2048), 1)
    mean = await mean_code(dut, 37 * FRACTION + 1234, -FRACTION, terms=terms)
    assert abs(mean - (30.5 + 1234 / FRACTION)) <= 1 / 1024, mean


@cocotb.test()
async def top_code_clamps(dut):
    Clock(dut.clk_ref, 10, unit="ns").start()
    mean = await mean_code(dut, 64 * FRACTION - 1, cycles=512)
    assert mean == 63
    mean = await mean_code(dut, 60 * FRACTION, 5 * FRACTION, cycles=512)
    assert mean == 63
    mean = await mean_code(dut, FRACTION // 2, -FRACTION, cycles=512)
    assert mean == 0
