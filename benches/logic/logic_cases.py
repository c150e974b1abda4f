# ----------------------------------------------------------------------------
# logic_cases.py -- controller RTL against its twin, round the plant
# ----------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import sequencer as seq
from model.logic_plant import Plant, load_setting, lock_codes
from model.sequence_runs import measure_limit

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

PERIOD_PS         = 10000
LOGGED_MISMATCHES = 8

# ---------------------------------------------------------------- cycle limits
SEARCH_CYCLES     = 3 * (6 + 128 + 6 + 1) + 4 * (6 + 512 + 6 + 1)
AMP_CYCLES        = (31 - 4 + 1) * 20 + 3          # every tail code, and the sync
COLD_LOCK_LIMIT   = 100 + 2 * AMP_CYCLES + SEARCH_CYCLES + 4 + 1 + 400
MEASURE_LIMIT     = measure_limit()
GAIN_LIMIT        = COLD_LOCK_LIMIT + MEASURE_LIMIT
RUN_LIMIT         = 100 + 2 * AMP_CYCLES + SEARCH_CYCLES + 4 + 1 + 2
PRESET_LOCK_LIMIT = 400
COLD_START_SPEC   = 4000                           # 40 us of reference
LOSS_LIMIT        = 16 + 3
RELOCK_LIMIT      = 600
OUT_OF_RANGE      = 0.03

ENABLE       = 1 << 0
PRESET_MODE  = 1 << 1
STANDBY      = 1 << 2
MEASURE      = 1 << 4
TRACK        = 1 << 5

IDLE_BUS = (0, 0, 0, 0, 0)


# ---------------------------------------------------------------- port words

def band_of(coarse):
    """Band from coarse_th, or None when the lines are not a thermometer."""
    band = bin(coarse).count("1")
    return band if coarse == (1 << band) - 1 else None


def fine_of(segments):
    """Fine code from fine_seg, or None when the upper lines are not a thermometer."""
    eighths = segments >> 3
    if eighths & (eighths + 1):
        return None
    return 8 * bin(eighths).count("1") + (segments & 7)


def unknown_bits(value):
    return sum(1 for bit in str(value) if bit not in "01")


def record(entry):
    with open(os.environ["LOGIC_RESULTS"], "a") as handle:
        handle.write(json.dumps(entry) + "\n")


# ---------------------------------------------------------------- harness

class Harness:
    """Drives the RTL from the plant, and steps the twin beside it."""

    def __init__(self, dut, name, setting, period_ps=PERIOD_PS):
        if period_ps % 2:
            raise ValueError("the reference period must be an even number of ps")
        self.dut = dut
        self.name = name
        self.setting = setting
        self.period_ps = period_ps
        self.plant = Plant(setting)
        self.twin = seq.Controller()
        self.temperature = setting.temperature
        self.standby = 0
        self.rst_n = 0
        self.bus = IDLE_BUS
        self.cycle = 0
        self.rises = []
        self.armed_before = 0
        self.dither_before = 0
        self.outputs = {}
        self.mismatches = 0
        self.unknown = 0
        self.problems = []
        self.facts = {}
        self.clock = None
        self.released = 0
        self.tdc_fault = None   # word forced in place of the plant's, or None

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_fb.value = 0
        dut.tdc_q.value = 0
        dut.standby.value = 0
        dut.amp_ok.value = 0
        for name, value in zip(("psel", "penable", "pwrite", "paddr", "pwdata"), IDLE_BUS):
            getattr(dut, name).value = value
        await Timer(1, unit="ns")
        self.clock = Clock(dut.clk_ref, self.period_ps, unit="ps")
        self.clock.start()
        await self.run(4)
        self.rst_n = 1
        self.released = self.cycle
        await self.run(3)

    def stop(self):
        if self.clock is not None:
            self.clock.stop()

    def problem(self, text):
        if len(self.problems) < 40:
            self.problems.append(f"cycle {self.cycle}: {text}")

    # ------------------------------------------------------------ one cycle

    async def tick(self):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        now = get_sim_time("ps")
        half = self.period_ps // 2

        # enables of this edge, code lines of the falling edge before
        tail = self.read(dut.tail)
        dco_en = self.read(dut.dco_en)
        div_rst = self.read(dut.div_rst)
        band, fine = self.line_codes()
        if None in (tail, dco_en, div_rst):
            self.problem(f"enables unreadable: tail {tail}, dco_en {dco_en}, div_rst {div_rst}")
            tail, dco_en, div_rst = 0, 0, 1

        temperature = self.temperature(self.cycle) if callable(self.temperature) else self.temperature
        self.plant.kick()
        self.schedule(now, self.plant.advance(now * 1e-12, (now + half) * 1e-12, band, fine,
                                              dco_en, div_rst, temperature))
        word = self.plant.word(now * 1e-12, self.armed_before, self.dither_before,
                               self.period_ps * 1e-12)
        forced = self.tdc_fault(self) if self.tdc_fault is not None else None
        if forced is not None:
            word = forced
        amp_ok = self.plant.amp_ok(dco_en, tail)

        await Timer(1, unit="ns")
        psel, penable, pwrite, paddr, pwdata = self.bus
        dut.tdc_q.value = word
        dut.amp_ok.value = amp_ok
        dut.standby.value = self.standby
        dut.rst_n.value = self.rst_n
        dut.psel.value = psel
        dut.penable.value = penable
        dut.pwrite.value = pwrite
        dut.paddr.value = paddr
        dut.pwdata.value = pwdata

        # the code lines move on the falling edge
        await FallingEdge(dut.clk_ref)
        await ReadOnly()
        band, fine = self.line_codes()
        self.schedule(now, self.plant.advance((now + half) * 1e-12, (now + self.period_ps) * 1e-12,
                                              band, fine, dco_en, div_rst, temperature))
        end = now + self.period_ps
        inside = sum(1 for rise in self.rises if now < rise < end)
        self.rises = [rise for rise in self.rises if rise >= end]
        expected = self.twin.step(seq.Inputs(tdc_q=word, fb_edges=inside, amp_ok=amp_ok,
                                             standby=self.standby, rst_n=self.rst_n, psel=psel,
                                             penable=penable, pwrite=pwrite, paddr=paddr,
                                             pwdata=pwdata))
        self.compare(expected)
        self.armed_before = self.outputs.get("tdc_arm") or 0
        self.dither_before = self.outputs.get("tdc_dither") or 0
        self.cycle += 1
        return self.outputs

    def line_codes(self):
        """Band and fine code on the code lines, mid band and mid code where they can't be read."""
        coarse = self.read(self.dut.coarse_th)
        segments = self.read(self.dut.fine_seg)
        band = band_of(coarse) if coarse is not None else None
        fine = fine_of(segments) if segments is not None else None
        if band is None or fine is None:
            self.problem(f"code lines unreadable: coarse_th {coarse}, fine_seg {segments}")
            return 16, 32
        return band, fine

    def schedule(self, now, rises):
        """A clk_fb pulse for each feedback edge, kept off the clock edges."""
        for rise in rises:
            rise_ps = round(rise * 1e12)
            if (rise_ps - now) % (self.period_ps // 2) == 0:
                rise_ps += 1
            fall_ps = max(rise_ps + 1, round(self.plant.fall(rise) * 1e12))
            self.rises.append(rise_ps)
            cocotb.start_soon(self.pulse(rise_ps, fall_ps))

    async def pulse(self, rise_ps, fall_ps):
        await Timer(rise_ps - get_sim_time("ps"), unit="ps")
        self.dut.clk_fb.value = 1
        await Timer(fall_ps - rise_ps, unit="ps")
        self.dut.clk_fb.value = 0

    def read(self, handle):
        value = handle.value
        if not value.is_resolvable:
            return None
        return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)

    def probe(self, path):
        handle = self.dut
        for part in path.split("."):
            handle = getattr(handle, part)
        return self.read(handle)

    def compare(self, expected):
        outputs = {}
        for name in seq.OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.unknown += unknown_bits(value)
                outputs[name] = None
            else:
                outputs[name] = value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)
        self.outputs = outputs

        differ = [name for name in seq.OUTPUTS if outputs[name] != expected[name]]
        if differ:
            self.mismatches += 1
            if self.mismatches <= LOGGED_MISMATCHES:
                state = seq.STATE_NAMES.get(self.twin.state, self.twin.state)
                self.problem("twin differs in " + ", ".join(
                    f"{name} rtl {outputs[name]} twin {expected[name]}" for name in differ)
                    + f" (twin state {state})")

        coarse, segments = outputs["coarse_th"], outputs["fine_seg"]
        if coarse is not None and band_of(coarse) is None:
            self.problem(f"coarse_th {coarse:#x} is not a thermometer")
        if segments is not None and fine_of(segments) is None:
            self.problem(f"fine_seg {segments:#x} is not a valid segment word")

    # ------------------------------------------------------------ stepping

    async def run(self, cycles, until=None):
        """Step cycles, or until until(outputs) holds. Returns the cycles stepped."""
        for count in range(cycles):
            outputs = await self.tick()
            if until is not None and until(outputs):
                return count + 1
        return None if until is not None else cycles

    async def write(self, address, data):
        self.bus = (1, 0, 1, address, data)
        await self.tick()
        self.bus = (1, 1, 1, address, data)
        await self.tick()
        self.bus = IDLE_BUS

    async def read_register(self, address):
        self.bus = (1, 0, 0, address, 0)
        await self.tick()
        self.bus = (1, 1, 0, address, 0)
        outputs = await self.tick()
        self.bus = IDLE_BUS
        return outputs["prdata"]

    async def read_all(self):
        return {address: await self.read_register(address)
                for address in (seq.CONTROL, seq.STATUS, seq.FLAGS, seq.PRESET, seq.FRACTION,
                                seq.LOCK_CNT, seq.GAINS, seq.RATIO, seq.CODES, seq.INTEGRATOR,
                                seq.LOOP_GAIN, seq.STEP, seq.BAND_COUNT)}

    def state(self):
        return self.probe("sequencer.state")

    def gain_valid(self):
        return self.probe("gain_measure.gain_valid") == 1

    def expect(self, condition, text):
        if not condition:
            self.problem(text)

    def finish(self, **facts):
        entry = {"name": self.name, "cycles": self.cycle, "mismatch_cycles": self.mismatches,
                 "unknown_bits": self.unknown, "problems": self.problems,
                 "passed": not self.problems and not self.mismatches and not self.unknown,
                 **self.facts, **facts}
        record(entry)
        self.stop()
        for line in self.problems:
            self.dut._log.info(f"{self.name}: {line}")
        self.dut._log.info(f"{self.name}: {'passed' if entry['passed'] else 'FAILED'} in "
                           f"{self.cycle} cycles, {self.mismatches} cycles off the twin")
        assert entry["passed"], f"{self.name} failed"


def setting(corner):
    return load_setting(CASES / f"logic_corner_{corner}.toml")


async def guarded(harness, body):
    """Run a case body, so that an exception is recorded as a failure of the case."""
    try:
        await body(harness)
    except Exception as error:
        harness.problem(f"stopped by {type(error).__name__}: {error}")
    harness.finish()


async def preset_start(harness, band, fine, control):
    """Park the sequencer, load preset codes and start in preset mode."""
    whole = int(fine)
    fraction = int(round((fine - whole) * 4096)) % 4096
    await harness.write(seq.CONTROL, 0)
    await harness.write(seq.PRESET, band | whole << 8 | harness.setting.trip_tail << 16)
    await harness.write(seq.FRACTION, fraction)
    await harness.write(seq.CONTROL, ENABLE | PRESET_MODE | control)


def centre_band(codes):
    return min(codes, key=lambda band: abs(codes[band] - 31.5))


# ---------------------------------------------------------------- cold start

async def cold_start(harness):
    await harness.start()
    locked = await harness.run(COLD_LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1)
    harness.expect(locked is not None, f"no lock within {COLD_LOCK_LIMIT} cycles of reset")
    harness.facts["lock_cycles_after_reset"] = harness.cycle - harness.released if locked else None
    harness.expect(harness.cycle - harness.released <= COLD_START_SPEC,
                   f"lock later than {COLD_START_SPEC} cycles after reset")
    outputs = harness.outputs
    harness.expect(outputs["band_fail"] == 0, "band_fail raised in range")
    harness.expect(outputs["cal_fail"] == 0, "cal_fail raised")

    measured = await harness.run(GAIN_LIMIT - harness.cycle,
                                 until=lambda outputs: harness.gain_valid())
    harness.expect(measured is not None, f"no gain measured within {GAIN_LIMIT} cycles")
    await harness.run(50)
    words = await harness.read_all()
    harness.expect(words[seq.STATUS] & 1, "lock not held after the gain measurement")
    band = words[seq.CODES] & 0x1f
    centre = centre_band(lock_codes(harness.setting))
    harness.expect(band == centre, f"search chose band {band}, not the centre band {centre}")
    harness.facts.update(band=band, fine=(words[seq.CODES] >> 8) & 0x3f,
                         tail=(words[seq.CODES] >> 16) & 0x1f, gain=words[seq.LOOP_GAIN],
                         kp_num=words[seq.GAINS] & 0x7f, ki_shift=(words[seq.GAINS] >> 8) & 0xf,
                         chosen_count=words[seq.BAND_COUNT] >> 16)


@cocotb.test()
async def cold_start_tt(dut):
    await guarded(Harness(dut, "cold_start_tt", setting("tt")), cold_start)


@cocotb.test()
async def cold_start_ss(dut):
    await guarded(Harness(dut, "cold_start_ss", setting("ss")), cold_start)


@cocotb.test()
async def cold_start_ff(dut):
    await guarded(Harness(dut, "cold_start_ff", setting("ff")), cold_start)


# ---------------------------------------------------------------- out of range

def out_of_range_period(corner_setting, above):
    """Reference period (ps, even) 3 % above the DCO's top or below its bottom, over 32."""
    lowest, highest = corner_setting.span()
    reference = (highest * (1 + OUT_OF_RANGE) if above else lowest * (1 - OUT_OF_RANGE)) / 32
    return 2 * round(0.5e12 / reference)


async def out_of_range(harness, rail):
    await harness.start()
    reached = await harness.run(RUN_LIMIT, until=lambda outputs: harness.state() == seq.RUN)
    harness.expect(reached is not None, f"RUN not reached within {RUN_LIMIT} cycles")
    harness.expect(harness.outputs["band_fail"] == 1, "band_fail not raised")
    harness.facts["band_fail"] = harness.outputs["band_fail"]
    await harness.run(300)
    band = band_of(harness.outputs["coarse_th"] or 0)
    harness.expect(band == rail, f"search ended at band {band}, not {rail}")
    harness.expect(harness.outputs["lock"] == 0, "lock declared out of range")
    harness.facts.update(band=band, period_ps=harness.period_ps)


@cocotb.test()
async def reference_above_range(dut):
    corner = setting("tt")
    harness = Harness(dut, "reference_above_range", corner, out_of_range_period(corner, True))
    await guarded(harness, lambda harness: out_of_range(harness, 0))


@cocotb.test()
async def reference_below_range(dut):
    corner = setting("tt")
    harness = Harness(dut, "reference_below_range", corner, out_of_range_period(corner, False))
    await guarded(harness, lambda harness: out_of_range(harness, 31))


# ---------------------------------------------------------------- standby

async def standby_resume(harness):
    await harness.start()
    codes = lock_codes(harness.setting)
    band = centre_band(codes)
    await preset_start(harness, band, codes[band], 0)
    locked = await harness.run(PRESET_LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1)
    harness.expect(locked is not None, "no lock from the preset codes")

    for pin in (1, 0):
        kept = {name: harness.outputs[name] for name in ("coarse_th", "tail")}
        if pin:
            harness.standby = 1
        else:
            await harness.write(seq.CONTROL, ENABLE | PRESET_MODE | STANDBY)
        entered = await harness.run(10, until=lambda outputs: harness.state() == seq.STANDBY)
        harness.expect(entered is not None, "STANDBY not entered")
        held = await harness.read_register(seq.INTEGRATOR)
        await harness.run(100)
        harness.expect(await harness.read_register(seq.INTEGRATOR) == held,
                       "integrator not kept in standby")
        harness.expect(harness.outputs["dco_en"] == 0, "DCO still enabled in standby")
        harness.expect(harness.outputs["bias_en"] == 1, "bias off in standby")
        for name, value in kept.items():
            harness.expect(harness.outputs[name] == value, f"{name} not kept in standby")
        if pin:
            harness.standby = 0
        else:
            await harness.write(seq.CONTROL, ENABLE | PRESET_MODE)
        relocked = await harness.run(PRESET_LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1)
        harness.expect(relocked is not None, f"no relock within {PRESET_LOCK_LIMIT} cycles of resume")
        harness.facts[f"relock_{'pin' if pin else 'bit'}_cycles"] = relocked


@cocotb.test()
async def standby_and_resume(dut):
    await guarded(Harness(dut, "standby_and_resume", setting("tt")), standby_resume)


# ---------------------------------------------------------------- temperature ramp

RAMP_CYCLES      = 6000
RAMP_COOLING     = 98.0      # C over the ramp, 125 to 27 C at ss
RAMP_COOLING_TOP = 67.0      # 27 to -40 C at tt


async def temperature_ramp(harness):
    await harness.start()
    start = harness.setting.temperature
    codes = lock_codes(harness.setting)
    band = max((band for band in codes if codes[band] < 50), key=lambda band: codes[band])
    await preset_start(harness, band, codes[band], MEASURE | TRACK)
    locked = await harness.run(PRESET_LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1)
    harness.expect(locked is not None, "no lock from the preset codes")
    measured = await harness.run(MEASURE_LIMIT, until=lambda outputs: harness.gain_valid())
    harness.expect(measured is not None, "no gain measured before the ramp")

    first = harness.cycle
    harness.temperature = lambda cycle: start - RAMP_COOLING * min(1.0, (cycle - first) / RAMP_CYCLES)
    swapped = await harness.run(RAMP_CYCLES + 500,
                                until=lambda outputs: band_of(outputs["coarse_th"] or 0) != band)
    harness.expect(swapped is not None, "no coarse swap during the ramp")
    swap_cycle = harness.cycle - first
    new_band = band_of(harness.outputs["coarse_th"] or 0)
    harness.expect(new_band == band + 1, f"swap to band {new_band}, not {band + 1}")
    relocked = await harness.run(PRESET_LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1)
    harness.expect(relocked is not None, f"no lock within {PRESET_LOCK_LIMIT} cycles of the swap")
    await harness.run(max(0, first + RAMP_CYCLES - harness.cycle) + 100)
    words = await harness.read_all()
    harness.expect(words[seq.STATUS] & 1, "lock not held at the end of the ramp")
    harness.expect(words[seq.STATUS] & 8, "no step learned from the swap")
    harness.expect(not words[seq.FLAGS] & seq.STEP_REJECT, "the swap's step was rejected")
    harness.facts.update(band_before=band, band_after=new_band, swap_cycles_into_ramp=swap_cycle,
                         step=words[seq.STEP], step_valid=(words[seq.STATUS] >> 3) & 1,
                         flags=words[seq.FLAGS])


@cocotb.test()
async def cooling_ramp(dut):
    await guarded(Harness(dut, "cooling_ramp", setting("ss")), temperature_ramp)


# ---------------------------------------------------------------- drift at the top band
# The reference is set so that the loop locks in band 31 at fine code 50.
# Cooling then pushes the fine code past 52, where no band is left to swap to.

TOP_FINE = 50


async def drift_at_top_band(harness):
    await harness.start()
    start = harness.setting.temperature
    await preset_start(harness, 31, TOP_FINE, MEASURE | TRACK)
    locked = await harness.run(PRESET_LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1)
    harness.expect(locked is not None, "no lock from the preset codes")
    measured = await harness.run(MEASURE_LIMIT, until=lambda outputs: harness.gain_valid())
    harness.expect(measured is not None, "no gain measured before the ramp")

    first = harness.cycle
    harness.temperature = lambda cycle: start - RAMP_COOLING_TOP * min(1.0, (cycle - first) / RAMP_CYCLES)
    limited = await harness.run(RAMP_CYCLES + 500, until=lambda outputs: harness.probe("drift.limit"))
    harness.expect(limited is not None, "no drift limit pulse during the ramp")
    await harness.run(max(0, first + RAMP_CYCLES - harness.cycle) + 100)
    words = await harness.read_all()
    harness.expect(words[seq.FLAGS] & seq.DRIFT_LIMIT, "drift limit flag not raised")
    harness.expect(words[seq.CODES] & 0x1f == 31, "band moved off 31")
    harness.expect(words[seq.STATUS] & 1, "lock not held at the end of the ramp")
    harness.facts.update(limit_cycles_into_ramp=limited, fine=(words[seq.CODES] >> 8) & 0x3f,
                         flags=words[seq.FLAGS], period_ps=harness.period_ps)


@cocotb.test()
async def drift_at_band_31(dut):
    corner = setting("tt")
    reference = corner.frequency(31, TOP_FINE) / 32
    harness = Harness(dut, "drift_at_band_31", corner, 2 * round(0.5e12 / reference))
    await guarded(harness, drift_at_top_band)


# ---------------------------------------------------------------- stopped feedback
# The divider output is held low in lock while the DCO and the reference run
# on. Lock must fall within LOSS_LIMIT cycles, the lock lost flag must rise,
# and the codes must stay on legal lines. The loss must put the gear back in
# high gear on the next edge, and the loop must lock again within
# RELOCK_LIMIT cycles of clk_fb returning, starting from wherever the
# integrator ran while the feedback was missing.

async def stopped_feedback(harness):
    await harness.start()
    codes = lock_codes(harness.setting)
    band = centre_band(codes)
    await preset_start(harness, band, codes[band], 0)
    locked = await harness.run(PRESET_LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1)
    harness.expect(locked is not None, "no lock from the preset codes")

    harness.plant.stopped = True
    lost = await harness.run(LOSS_LIMIT, until=lambda outputs: outputs["lock"] == 0)
    harness.expect(lost is not None, f"lock held {LOSS_LIMIT} cycles after clk_fb stopped")
    await harness.run(1)
    restarted = harness.probe("gear_control.high_gear")
    harness.expect(restarted == 1, "gear not back in high gear after the loss")
    await harness.run(199)
    flags = await harness.read_register(seq.FLAGS)
    harness.expect(flags & seq.LOCK_LOST, "lock lost flag not raised")
    harness.plant.stopped = False
    relocked = await harness.run(2000, until=lambda outputs: outputs["lock"] == 1)
    harness.expect(relocked is not None and relocked <= RELOCK_LIMIT,
                   f"no relock within {RELOCK_LIMIT} cycles of clk_fb returning")
    harness.facts.update(loss_cycles=lost, high_gear_after_loss=restarted,
                         relock_cycles_after_return=relocked, flags=flags)


@cocotb.test()
async def feedback_stops(dut):
    await guarded(Harness(dut, "feedback_stops", setting("tt")), stopped_feedback)


# ---------------------------------------------------------------- faults in the loop
# A TDC stuck at four ones from lock reads a constant error, which the
# measurement's balanced signs cancel. Only the dither's few units remain,
# below the gain floor, so it must end with gain_fail and no gain. A coarse
# bank stuck in its band undoes every swap, so the learned step comes out
# near zero and must be rejected.

STUCK_WORD = 0x0f


async def stuck_tdc(harness):
    await harness.start()
    codes = lock_codes(harness.setting)
    band = centre_band(codes)
    await preset_start(harness, band, codes[band], MEASURE)
    locked = await harness.run(PRESET_LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1)
    harness.expect(locked is not None, "no lock from the preset codes")
    harness.plant.stuck_word = STUCK_WORD
    failed = await harness.run(MEASURE_LIMIT,
                               until=lambda outputs: harness.probe("gain_measure.gain_fail"))
    harness.expect(failed is not None, "no gain_fail with the TDC stuck")
    await harness.run(300)
    words = await harness.read_all()
    harness.expect(words[seq.FLAGS] & seq.GAIN_FAIL, "gain fail flag not raised")
    harness.expect(not words[seq.STATUS] & 4, "gain valid with the TDC stuck")
    harness.facts.update(fail_cycles_after_lock=failed, flags=words[seq.FLAGS])


@cocotb.test()
async def tdc_stuck_in_lock(dut):
    await guarded(Harness(dut, "tdc_stuck_in_lock", setting("tt")), stuck_tdc)


async def stuck_coarse_bank(harness):
    await harness.start()
    start = harness.setting.temperature
    codes = lock_codes(harness.setting)
    band = max((band for band in codes if codes[band] < 50), key=lambda band: codes[band])
    await preset_start(harness, band, codes[band], MEASURE | TRACK)
    locked = await harness.run(PRESET_LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1)
    harness.expect(locked is not None, "no lock from the preset codes")
    measured = await harness.run(MEASURE_LIMIT, until=lambda outputs: harness.gain_valid())
    harness.expect(measured is not None, "no gain measured before the ramp")

    harness.plant.frozen_band = band
    first = harness.cycle
    harness.temperature = lambda cycle: start - RAMP_COOLING * min(1.0, (cycle - first) / RAMP_CYCLES)
    rejected = await harness.run(RAMP_CYCLES + 500, until=lambda outputs: harness.probe("drift.reject"))
    harness.expect(rejected is not None, "no step rejected with the coarse bank stuck")
    await harness.run(50)
    words = await harness.read_all()
    harness.expect(words[seq.FLAGS] & seq.STEP_REJECT, "step reject flag not raised")
    harness.expect(not words[seq.STATUS] & 8, "a step learned with the coarse bank stuck")
    harness.facts.update(reject_cycles_into_ramp=rejected, band=words[seq.CODES] & 0x1f,
                         flags=words[seq.FLAGS])


@cocotb.test()
async def coarse_bank_stuck(dut):
    await guarded(Harness(dut, "coarse_bank_stuck", setting("ss")), stuck_coarse_bank)


# ---------------------------------------------------------------- lost lock in the measurement
# The TDC reads full scale from halfway through the measurement until lock
# falls. The measurement must fail on the loss, and start again from its
# first sign after the relock, then load a gain.

def half_measured(harness):
    return harness.probe("gain_measure.count") == harness.twin.parameters.measure_cycles // 2


async def lost_lock(harness):
    await harness.start()
    codes = lock_codes(harness.setting)
    band = centre_band(codes)
    await preset_start(harness, band, codes[band], MEASURE)
    locked = await harness.run(PRESET_LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1)
    harness.expect(locked is not None, "no lock from the preset codes")
    halfway = await harness.run(MEASURE_LIMIT, until=lambda outputs: half_measured(harness))
    harness.expect(halfway is not None, "the measurement never reached its second half")

    harness.tdc_fault = lambda harness: 0xff
    failed = await harness.run(LOSS_LIMIT + 2,
                               until=lambda outputs: harness.probe("gain_measure.gain_fail"))
    harness.expect(failed is not None, "no gain_fail when lock fell")
    harness.expect(harness.outputs["lock"] == 0, "lock held with the TDC at full scale")
    harness.tdc_fault = None

    relocked = await harness.run(RELOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1)
    harness.expect(relocked is not None, f"no relock within {RELOCK_LIMIT} cycles")
    measured = await harness.run(MEASURE_LIMIT, until=lambda outputs: harness.gain_valid())
    harness.expect(measured is not None, "no gain measured after the relock")
    await harness.run(20)
    words = await harness.read_all()
    harness.expect(words[seq.FLAGS] & seq.GAIN_FAIL, "gain fail flag not raised")
    harness.expect(words[seq.FLAGS] & seq.LOCK_LOST, "lock lost flag not raised")
    harness.expect(words[seq.STATUS] & 5 == 5, "no lock or no valid gain after the relock")
    harness.facts.update(fail_cycles_after_fault=failed, relock_cycles=relocked,
                         measured_cycles_after_relock=measured, gain=words[seq.LOOP_GAIN],
                         kp_num=words[seq.GAINS] & 0x7f, flags=words[seq.FLAGS])


@cocotb.test()
async def gain_restarts_after_lost_lock(dut):
    await guarded(Harness(dut, "gain_restarts_after_lost_lock", setting("tt")), lost_lock)


# ---------------------------------------------------------------- no swing
# amp_ok never rises, so the calibration must run every tail code to 31,
# raise cal_fail and let the sequence go on to the band search.

async def no_swing(harness):
    harness.plant.trip_tail = 32
    await harness.start()
    searching = await harness.run(RUN_LIMIT, until=lambda outputs: harness.state() == seq.SEARCH)
    harness.expect(searching is not None, "band search not reached without swing")
    await harness.run(10)
    harness.expect(harness.outputs["cal_fail"] == 1, "cal_fail not raised")
    harness.expect(harness.outputs["tail"] == 31, "tail code not left at 31")
    harness.facts.update(search_cycles_after_reset=harness.cycle - harness.released - 10 if searching
                         else None)


@cocotb.test()
async def amplitude_never_reached(dut):
    await guarded(Harness(dut, "amplitude_never_reached", setting("tt")), no_swing)


# ---------------------------------------------------------------- register writes

ILLEGAL_WRITES = [
    ("ratio above range", seq.RATIO, 800 | 123 << 16, seq.RATIO),
    ("ratio below range", seq.RATIO, 100 | 123 << 16, seq.RATIO),
    ("fine per count zero", seq.RATIO, 384, seq.RATIO),
    ("ki shift 12", seq.GAINS, 21 | 12 << 8, seq.GAINS),
    ("ki shift 3", seq.GAINS, 21 | 3 << 8, seq.GAINS),
    ("kp zero", seq.GAINS, 9 << 8, seq.GAINS),
    ("lock count zero", seq.LOCK_CNT, 0, seq.LOCK_CNT),
    ("reserved preset bit", seq.PRESET, 16 | 32 << 8 | 1 << 7, seq.PRESET),
    ("reserved control bit", seq.CONTROL, 1 << 6, seq.CONTROL),
    ("read-only status", seq.STATUS, 0xffff, seq.STATUS),
    ("unmapped address", 0x34, 1, seq.CONTROL),
    ("misaligned address", 0x1d, 0x7f, seq.RATIO),
]


async def register_writes(harness):
    await harness.start()
    await harness.write(seq.CONTROL, 0)
    await harness.run(4)
    before = await harness.read_all()
    harness.facts["ratio_flagged"] = 0
    for label, address, data, watched in ILLEGAL_WRITES:
        await harness.write(seq.FLAGS, seq.BAD_WRITE)
        await harness.write(address, data)
        flags = await harness.read_register(seq.FLAGS)
        harness.expect(flags & seq.BAD_WRITE, f"{label}: bad write flag not raised")
        if watched != seq.STATUS:
            harness.expect(await harness.read_register(watched) == before[watched],
                           f"{label}: register changed")
        if label == "ratio above range" and flags & seq.BAD_WRITE:
            harness.facts["ratio_flagged"] = 1

    await harness.write(seq.FLAGS, seq.BAD_WRITE)
    harness.expect(await harness.read_register(seq.FLAGS) & seq.BAD_WRITE == 0,
                   "bad write flag not cleared")
    await harness.write(seq.RATIO, 767 | 255 << 16)
    harness.expect(await harness.read_register(seq.RATIO) == 767 | 255 << 16, "legal ratio refused")
    await harness.write(seq.GAINS, 127 | 11 << 8)
    harness.expect(await harness.read_register(seq.GAINS) == 127 | 11 << 8, "legal gains refused")
    harness.expect(await harness.read_register(seq.FLAGS) & seq.BAD_WRITE == 0,
                   "legal writes raised the bad write flag")


@cocotb.test()
async def out_of_range_writes(dut):
    await guarded(Harness(dut, "out_of_range_writes", setting("tt")), register_writes)


# ---------------------------------------------------------------- reset in every state
# rst_n is pulled low for three cycles the first time the sequencer sits in
# each state, and every output is checked for x and z through the reset and
# for twenty cycles after it.

RESET_PATHS = [
    (seq.OFF,       "park"),
    (seq.BIAS,      "cold"),
    (seq.AMP_MID,   "cold"),
    (seq.SEARCH,    "cold"),
    (seq.AMP_FINAL, "cold"),
    (seq.RELEASE,   "preset"),
    (seq.ARM,       "preset"),
    (seq.RUN,       "preset"),
    (seq.STANDBY,   "standby"),
    (seq.WAKE,      "standby"),
]


async def reset_everywhere(harness):
    await harness.start()
    codes = lock_codes(harness.setting)
    band = centre_band(codes)
    reached = []
    for target, path in RESET_PATHS:
        if path == "park":
            await harness.write(seq.CONTROL, 0)
        elif path in ("preset", "standby"):
            await preset_start(harness, band, codes[band], 0)
        if path == "standby":
            await harness.run(PRESET_LOCK_LIMIT, until=lambda outputs: harness.state() == seq.RUN)
            harness.standby = 1
            if target == seq.WAKE:
                await harness.run(20, until=lambda outputs: harness.state() == seq.STANDBY)
                await harness.run(5)
                harness.standby = 0
        found = await harness.run(RUN_LIMIT, until=lambda outputs: harness.state() == target)
        harness.expect(found is not None, f"state {seq.STATE_NAMES[target]} not reached")
        if found is None:
            continue
        reached.append(seq.STATE_NAMES[target])
        harness.rst_n = 0
        harness.standby = 0
        await harness.run(3)
        harness.rst_n = 1
        await harness.run(20)
    harness.facts["states_reset"] = reached


@cocotb.test()
async def reset_in_every_state(dut):
    await guarded(Harness(dut, "reset_in_every_state", setting("tt")), reset_everywhere)
