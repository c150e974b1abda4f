# ----------------------------------------------------------------------------
# lock_cycle_cases.py -- lock cycle of foscholder_ctrl on a phase model
# ----------------------------------------------------------------------------
import json
import os
import pathlib
import random

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from tests.ctrl.ctrl_cases import reset, wait_for_run
from tests.ctrl.phase_model import (CORNERS, PhaseModel, fine_code, preset, start_phases,
                                    thermometer)

STARTS     = 100
CYCLES     = 150
LOCK_COUNT = 64
SEED       = 7
LOCK_CODES = (12.0, 52.0)


def starts():
    """Start error, lock code and integrator offset of every start, the same at each corner."""
    generator = random.Random(SEED)
    return [{"start_error": error,
             "lock_code":   generator.uniform(*LOCK_CODES),
             "offset":      generator.uniform(-1.0, 1.0)}
            for error in start_phases(STARTS)]


# ---------------------------------------------------------------- one start

async def release(dut, preset_fine, preset_fraction, dither):
    await reset(dut, preset_fine=preset_fine, preset_fraction=preset_fraction,
                lock_count=LOCK_COUNT, dither_en=dither)
    await wait_for_run(dut)


async def lock_cycle(dut, corner, start, dither):
    """Cycle in which lock rose and cycle in which it fell, None for either that did not happen.

    Cycle m ends on the reference edge m edges after the one on which run
    rose, so it follows m - 1 filter updates, the first on the second
    falling edge. The code lines change on the falling edge, so each cycle
    runs the code read at its start for half a period and the code read at
    its end for the other half.
    """
    model = PhaseModel(corner, start["start_error"], start["lock_code"])
    await release(dut, *preset(start["lock_code"], start["offset"]), dither)
    rose = fell = None
    previous = None
    for cycle in range(1, CYCLES + 1):
        code = fine_code(int(dut.fine_seg.value.to_unsigned()))
        if previous is not None:
            model.advance(previous, code)
        previous = code
        ones = model.tdc_ones(int(dut.tdc_dither.value.to_unsigned()))
        await Timer(1, unit="ns")
        dut.tdc_q.value = thermometer(ones)
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        locked = int(dut.lock.value)
        if locked and rose is None:
            rose = cycle
        if not locked and rose is not None and fell is None:
            fell = cycle
    return rose, fell


# ---------------------------------------------------------------- corners

async def sweep(dut, name, dither=1):
    results = pathlib.Path(os.environ["LOCK_CYCLE_RESULTS"])
    corner = CORNERS[name]
    records = []
    for index, start in enumerate(starts()):
        rose, fell = await lock_cycle(dut, corner, start, dither)
        records.append({"start": index,
                        "start_error_ps": start["start_error"] * 1e12,
                        "offset_lsb": start["offset"],
                        "lock_code": start["lock_code"],
                        "lock_cycle": rose,
                        "lost_cycle": fell})
    results.write_text(json.dumps({"corner": name, "dither": dither, "cycles": CYCLES,
                                   "records": records}, indent=1))


@cocotb.test()
async def lock_cycles_tt(dut):
    await sweep(dut, "tt")


@cocotb.test()
async def lock_cycles_ss(dut):
    await sweep(dut, "ss")


@cocotb.test()
async def lock_cycles_ff(dut):
    await sweep(dut, "ff")


# The transistor loop bench runs without dither
@cocotb.test()
async def lock_cycles_tt_undithered(dut):
    await sweep(dut, "tt", dither=0)
