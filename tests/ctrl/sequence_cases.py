# ----------------------------------------------------------------------------
# sequence_cases.py -- cold start, amplitude calibration and band search
# ----------------------------------------------------------------------------
import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from tests.ctrl.ctrl_cases import (BAND_COUNT, CODES, CONTROL, DRIFT_TRACK, ENABLE, FLAGS,
                                   GAIN_MEASURE, apb_read, apb_write, hard_reset, thermometer)
from tests.ctrl.phase_model import fine_code

F_TARGET      = 3.2e9
DIVIDE        = 32
COARSE_STEP   = 19.3e6     # Hz a coarse unit, tt schematic
FINE_LSB      = 0.81e6     # Hz a fine LSB, tt schematic
BIAS_CYCLES   = 100
TAIL_START    = 4
AMP_SETTLE    = 20
DIV_RESET     = 4
SEARCH_CYCLES = 3 * (6 + 128 + 6 + 1) + 4 * (6 + 512 + 6 + 1)


# ---------------------------------------------------------------- DCO model

class Oscillator:
    """DCO and divider seen at clk_fb; shift moves every band by the same amount."""

    def __init__(self, shift, swing_code=9, final_swing_code=None, coarse_step=COARSE_STEP):
        self.shift = shift
        self.coarse_step = coarse_step
        self.swing_code = swing_code
        self.final_swing_code = swing_code if final_swing_code is None else final_swing_code

    def frequency(self, band, fine):
        return F_TARGET + self.shift + (16 - band) * self.coarse_step + (32 - fine) * FINE_LSB

    def best_band(self):
        return min(range(32), key=lambda band: abs(self.frequency(band, 32) - F_TARGET))


def band_of(dut):
    coarse = int(dut.coarse_th.value.to_unsigned())
    band = bin(coarse).count("1")
    if coarse != thermometer_wide(band):
        raise ValueError(f"coarse_th {coarse:#x} is not a thermometer code")
    return band


def thermometer_wide(ones):
    return (1 << ones) - 1


async def drive_feedback(dut, oscillator):
    """clk_fb from the present codes, while the DCO runs and the divider is released."""
    edge = None
    level = 0
    while True:
        if int(dut.dco_en.value) and not int(dut.div_rst.value):
            now = get_sim_time("ps")
            band = band_of(dut)
            fine = fine_code(int(dut.fine_seg.value.to_unsigned()))
            half = 0.5e12 * DIVIDE / oscillator.frequency(band, fine)
            edge = (now if edge is None else edge) + half
            await Timer(max(1, round(edge) - now), unit="ps")
            level ^= 1
            dut.clk_fb.value = level
        else:
            edge = None
            level = 0
            dut.clk_fb.value = 0
            await Timer(1, unit="ns")


async def drive_swing(dut, oscillator):
    """amp_ok rises once the tail code reaches the swing code of the present phase."""
    searched = False
    while True:
        await RisingEdge(dut.clk_ref)
        if int(dut.sequencer.state.value) == 4:
            searched = True
        needed = oscillator.final_swing_code if searched else oscillator.swing_code
        dut.amp_ok.value = int(bool(int(dut.dco_en.value)) and int(dut.tail.value) >= needed)


async def cold_start(dut, oscillator):
    await hard_reset(dut, amp_ok=0)
    cocotb.start_soon(drive_feedback(dut, oscillator))
    cocotb.start_soon(drive_swing(dut, oscillator))


async def wait_state(dut, state, cycles):
    for cycle in range(cycles):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if int(dut.sequencer.state.value) == state:
            return cycle
    raise AssertionError(f"state {state} not reached in {cycles} cycles")


# ---------------------------------------------------------------- sequence

@cocotb.test()
async def cold_start_order(dut):
    oscillator = Oscillator(105.5e6, swing_code=9, final_swing_code=7)
    await hard_reset(dut, amp_ok=0)
    await apb_write(dut, CONTROL, 0)
    cocotb.start_soon(drive_feedback(dut, oscillator))
    cocotb.start_soon(drive_swing(dut, oscillator))
    await apb_write(dut, CONTROL, ENABLE | GAIN_MEASURE | DRIFT_TRACK)

    names = ["bias_en", "dco_en", "div_rst", "tdc_arm", "out_en", "lock", "tail_fast"]
    trace = []
    for cycle in range(BIAS_CYCLES + 2 * 400 + SEARCH_CYCLES + 200):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        levels = {name: int(getattr(dut, name).value) for name in names}
        levels["tail"] = int(dut.tail.value)
        levels["band"] = band_of(dut)
        levels["state"] = int(dut.sequencer.state.value)
        trace.append(levels)
        if levels["state"] == 7:
            break
        await Timer(1, unit="ns")
        dut.tdc_q.value = thermometer(3 + cycle % 2)

    def first(name, value, after=0):
        return next(index for index in range(after, len(trace)) if trace[index][name] == value)

    bias = first("bias_en", 1)
    dco = first("dco_en", 1)
    search = first("div_rst", 0)
    final = first("div_rst", 1, search)
    release = first("tdc_arm", 1)
    run = first("state", 7)

    # bias alone for exactly BIAS_CYCLES, then the DCO at mid band
    assert bias == 0 and dco - bias == BIAS_CYCLES
    assert not trace[bias]["dco_en"] and trace[dco]["band"] == 16

    # tail steps of AMP_SETTLE cycles from TAIL_START to the swing code, then
    # amp_ok through the model's edge, its two flops and the done pulse
    mid_tails = [trace[index]["tail"] for index in range(dco + 2, search)]
    assert mid_tails[0] == TAIL_START and mid_tails[-1] == 9
    assert sorted(mid_tails) == mid_tails
    assert mid_tails.count(5) == AMP_SETTLE
    assert search - dco == (9 - TAIL_START + 1) * AMP_SETTLE + 2

    # the divider runs through the search, then resets for the final
    # calibration. The band register takes the result on the edge that
    # raises div_rst, and the coarse lines follow through band_f on the next
    # two falling edges.
    assert final - search == SEARCH_CYCLES + 2
    assert all(trace[index]["dco_en"] for index in range(dco, run + 1))
    final_tails = [trace[index]["tail"] for index in range(final + 2, release)]
    assert final_tails[0] == TAIL_START and final_tails[-1] == 7
    assert trace[final + 1]["band"] != 21
    assert trace[final + 2]["band"] == oscillator.best_band() == 21

    # release as in preset mode, with the TDC and output armed
    assert all(trace[index]["div_rst"] for index in range(release, release + DIV_RESET))
    assert not trace[release + DIV_RESET]["div_rst"]
    assert run == release + DIV_RESET + 1
    assert trace[release]["out_en"] and not trace[release - 1]["out_en"]
    assert not int(dut.band_fail.value) and not int(dut.cal_fail.value)

    # tail filter bypassed from reset through calibration, search and release
    assert all(levels["tail_fast"] for levels in trace)

    # lock on a settled code
    for index in range(80):
        await Timer(1, unit="ns")
        dut.tdc_q.value = thermometer(3 + index % 2)
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if int(dut.lock.value):
            break
    assert int(dut.lock.value) and not int(dut.tail_fast.value)
    assert get_sim_time("us") < 40


@cocotb.test()
async def amplitude_calibration_fails_at_top_code(dut):
    oscillator = Oscillator(0.0, swing_code=40)
    await cold_start(dut, oscillator)
    await wait_state(dut, 3, BIAS_CYCLES + 40 * AMP_SETTLE)
    assert int(dut.tail.value) == 31
    assert int(dut.cal_fail.value) == 1
    flags = await apb_read(dut, FLAGS)
    assert flags & 0b10
    await apb_write(dut, FLAGS, 0b10)
    assert not int(dut.cal_fail.value)


# ---------------------------------------------------------------- band search

async def search(dut, oscillator):
    """Band, fine preset and band_fail after the search."""
    await cold_start(dut, oscillator)
    await wait_state(dut, 4, BIAS_CYCLES + 400 + SEARCH_CYCLES)
    await RisingEdge(dut.clk_ref)
    await ReadOnly()
    band = int(dut.band.value)
    fine = int(dut.band_search.fine_preset.value) / 4096
    counts = await apb_read(dut, BAND_COUNT)
    codes = await apb_read(dut, CODES)
    assert codes & 0x1f == band
    return band, fine, int(dut.band_fail.value), counts >> 16


@cocotb.test()
async def band_search_above_mid_band(dut):
    # With 40 MHz bands, band 21 lies 9 MHz fast of the reference and band 22
    # 31 MHz slow, so the choice stands clear of the count's quantisation.
    oscillator = Oscillator(209e6, coarse_step=40e6)
    band, fine, fail, count = await search(dut, oscillator)
    assert band == 21 and not fail
    assert count in (513, 514)
    assert fine == 32 + (count - 512) * 123 / 16


@cocotb.test()
async def band_search_below_mid_band(dut):
    oscillator = Oscillator(-209e6, coarse_step=40e6)
    band, fine, fail, count = await search(dut, oscillator)
    assert band == 11 and not fail
    assert count in (510, 511)
    assert fine == 32 + (count - 512) * 123 / 16


@cocotb.test()
async def band_search_recovers_a_wrong_coarse_trial(dut):
    # Band 19 lies 2 MHz fast of the reference and band 20 17 MHz slow. The
    # 128-cycle count of band 20 reads 128, so bit 2 is kept, and the pair
    # after bit 0 is bands 20 and 21. The count past band 20 finds band 19.
    oscillator = Oscillator(60e6)
    counts = {}

    async def watch():
        while True:
            await RisingEdge(dut.clk_ref)
            await ReadOnly()
            if int(dut.band_search.busy.value) and int(dut.band_search.phase.value) == 3:
                trial = int(dut.band_search.trial.value)
                counts[trial] = (int(dut.band_search.band.value), int(dut.count_fb.value))

    watcher = cocotb.start_soon(watch())
    band, fine, fail, count = await search(dut, oscillator)
    watcher.cancel()
    assert counts[2] == (20, 128) and counts[5][0] == 20 and counts[6][0] == 19
    assert band == oscillator.best_band() == 19 and not fail
    assert count in (512, 513)


@cocotb.test()
async def band_search_fails_above_range(dut):
    # the reference sits 3 % above band 0 at mid fine code
    oscillator = Oscillator(F_TARGET / 1.03 - F_TARGET - 16 * COARSE_STEP)
    band, fine, fail, count = await search(dut, oscillator)
    assert band == 0 and fail
    assert count < 512 - 4 and fine == 0


@cocotb.test()
async def band_search_fails_below_range(dut):
    # the reference sits 3 % below band 31 at mid fine code
    oscillator = Oscillator(F_TARGET * 1.03 - F_TARGET + 15 * COARSE_STEP)
    band, fine, fail, count = await search(dut, oscillator)
    assert band == 31 and fail
    assert count > 512 + 4 and fine == 63 + 4095 / 4096
