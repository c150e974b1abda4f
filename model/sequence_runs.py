# ----------------------------------------------------------------------------
# sequence_runs.py -- cold start, resume and ramp runs of the model
# ----------------------------------------------------------------------------
import copy
import dataclasses
import math

import numpy as np

from model import drift
from model import sequencer as seq
from model.blocks import Divider
from model.logic_plant import Plant, Setting, TwinLoop
from model.loop import REFERENCE_PERIOD, dco_frequency

# ---------------------------------------------------------------- run settings
MID_BAND         = 16
RESET_CYCLES     = 3
STANDBY_CYCLES   = 50
TEMPERATURE_LOW  = -40.0
TEMPERATURE_HIGH = 125.0


class SequenceError(ValueError):
    pass


# ---------------------------------------------------------------- plant with phase noise

class NoisyPlant(Plant):
    """The logic bench's plant with the model's seeded DCO phase noise and a swing by band.

    Each cycle's noise moves the DCO phase at the start of the cycle (its
    rising edge), which
    shifts every later feedback edge by that many DCO cycles. trip(band,
    temperature) is the lowest tail code at which amp_ok rises, and it is
    asked for only while calibrating() holds, so that the band search's
    passing bands need no code of their own.
    """

    def __init__(self, setting, noise, trip, calibrating):
        super().__init__(setting)
        self.noise = np.asarray(noise, dtype=float)
        self.cycle = 0
        self.trip = trip
        self.calibrating = calibrating
        self.band = MID_BAND
        self.temperature = setting.temperature
        self.noise_due = False

    def kick(self):
        if self.cycle >= len(self.noise):
            raise SequenceError(f"the phase noise record ends at cycle {len(self.noise)}")
        self.noise_due = True

    def advance(self, start, stop, band, fine, dco_en, div_rst, temperature):
        if self.noise_due and dco_en:
            self.phase += self.noise[self.cycle]
        if self.noise_due:
            self.cycle += 1
            self.noise_due = False
        self.band, self.temperature = band, temperature
        return super().advance(start, stop, band, fine, dco_en, div_rst, temperature)

    def amp_ok(self, dco_en, tail):
        if not (dco_en and self.calibrating()):
            return 0
        return int(tail >= self.trip(self.band, self.temperature))


def model_setting(blocks, trip, temperature=None, release_offset=0.0):
    """A logic_plant setting from the model's fitted blocks, with the divider's release moved."""
    release = blocks.divider.release_delay + release_offset
    if not blocks.divider.latency < release:
        raise SequenceError(f"release delay {release:.4g} s falls below the divider latency")
    temperature = blocks.temperature if temperature is None else temperature
    runs = {part: "model bench blocks at this corner" for part in ("dco", "tdc", "divider")}
    runs["swing"] = "amp_ok from the tail calibration at each band and temperature"
    return Setting("model", blocks.dco, Divider(release, blocks.divider.latency), blocks.tdc,
                   int(trip(MID_BAND, temperature)), float(temperature), runs)


# ---------------------------------------------------------------- controller round the plant

class Run:
    """The controller twin closed round the plant, with a trace of lock and phase error.

    The phase error of a cycle is its nearest feedback edge less its reference
    edge, and inf when no feedback edge lies within half a period.
    """

    def __init__(self, setting, noise, trip, parameters=None):
        self.controller = seq.Controller(parameters)
        self.twin = TwinLoop(setting, self.controller, REFERENCE_PERIOD)
        self.twin.plant = NoisyPlant(setting, noise, trip, self.calibrating)
        self.lock = []
        self.errors = []

    @property
    def cycle(self):
        return self.twin.cycle

    def calibrating(self):
        return bool(self.controller.amplitude.busy)

    def step(self, pins=None):
        now = self.twin.cycle * REFERENCE_PERIOD
        outputs = self.twin.step(seq.Inputs() if pins is None else pins)
        near = [edge - now for edge in self.twin.plant.edges if abs(edge - now) < REFERENCE_PERIOD / 2]
        self.lock.append(outputs["lock"])
        self.errors.append(min(near, key=abs) if near else math.inf)
        return outputs

    def reset(self):
        """Hold rst_n low, then release it. Returns the cycle of the first edge after reset."""
        for _ in range(RESET_CYCLES):
            self.step(seq.Inputs(rst_n=0))
        return self.cycle + 1

    def until(self, done, limit):
        """Step until done(self) holds, at most limit cycles. Returns whether it held."""
        for _ in range(limit):
            self.step()
            if done(self):
                return True
        return False

    def copy(self):
        return copy.deepcopy(self)


def measure_limit(parameters=None):
    """Cycles after lock within which the gain is measured and loaded.

    This allows the measurement's own cycles, its pipeline and rounding
    cycle, 127 division steps and 400 cycles for the gear to reach its normal
    stage.
    """
    parameters = seq.Parameters() if parameters is None else parameters
    return parameters.measure_cycles + seq.MEASURE_LAG + 1 + 128 + 400


def reseeded(run, noise):
    """A copy of run whose DCO phase noise comes from noise from its present cycle on."""
    copied = run.copy()
    plant = copied.twin.plant
    plant.noise = np.concatenate([plant.noise[:plant.cycle], np.asarray(noise, dtype=float)])
    return copied


def locked_and_measured(run):
    controller = run.controller
    return bool(controller.core[drift.ctrl.LOCK]) and controller.measure.gain_valid \
        and controller.measure.state == seq.IDLE and not controller.measure.load


# ---------------------------------------------------------------- cold start

def cold_start(blocks, trip, noise, release_offset, limit, temperature=None):
    """Cold start from reset with the first feedback edge moved by release_offset.

    trip(band, temperature) gives the tail code at which amp_ok rises.
    Returns the run and the cycle of the first reference edge after reset.
    """
    run = Run(model_setting(blocks, trip, temperature, release_offset), noise, trip)
    first = run.reset()
    run.until(lambda done: done.lock[-1] == 1, limit)
    return run, first


def preset_start(blocks, trip, noise, band, fine, tail, limit, temperature=None):
    """Start in preset mode from band, a real fine code and a tail code, stepped until lock.

    Returns the run and the cycle of the first reference edge after reset.
    """
    whole = int(math.floor(fine))
    parameters = seq.Parameters(preset_mode=1, preset_band=band, preset_fine=whole,
                                preset_fraction=int((fine - whole) * 4096), preset_tail=tail)
    run = Run(model_setting(blocks, trip, temperature), noise, trip, parameters)
    first = run.reset()
    run.until(lambda done: done.lock[-1] == 1, limit)
    return run, first


# ---------------------------------------------------------------- resume

def pushed(coefficients, band, fine, temperature, push):
    """DCO coefficients with every frequency near band and fine moved by push (Hz)."""
    frequency = float(dco_frequency(coefficients, band, fine, temperature))
    moved = coefficients.copy()
    moved[0, 0] += 1 / (frequency + push) ** 2 - 1 / frequency ** 2
    return moved


def resume(base, shift, push, release_offset, cycles):
    """Standby on a locked run, a temperature shift and a tail push, then resume.

    Returns the run and the cycle of the first reference edge after the
    standby request falls.
    """
    run = base.copy()
    twin = run.twin
    plant = twin.plant
    band, fine = run.controller.band, run.controller.fine_code
    start = twin.temperature
    for _ in range(STANDBY_CYCLES):
        run.step(seq.Inputs(standby=1))
    if run.controller.state != seq.STANDBY:
        raise SequenceError(f"the controller is in {seq.STATE_NAMES[run.controller.state]}, not STANDBY")
    twin.temperature = start + shift
    plant.coefficients = pushed(plant.coefficients, band, fine, start + shift, push)
    setting = plant.setting
    plant.setting = dataclasses.replace(setting, divider=Divider(
        setting.divider.release_delay + release_offset, setting.divider.latency))
    first = run.cycle + 1
    for _ in range(cycles):
        run.step()
    return run, first


# ---------------------------------------------------------------- temperature ramp

def ramp_temperatures(cycles, start=TEMPERATURE_LOW):
    """From start to the other end of TEMPERATURE_LOW and TEMPERATURE_HIGH in cycles, and back in as many."""
    if start not in (TEMPERATURE_LOW, TEMPERATURE_HIGH):
        raise SequenceError(f"a ramp starts at {TEMPERATURE_LOW:g} or {TEMPERATURE_HIGH:g} C, not {start:g} C")
    other = TEMPERATURE_HIGH if start == TEMPERATURE_LOW else TEMPERATURE_LOW
    there = np.linspace(start, other, cycles)
    return np.concatenate([there, there[::-1]])


def ramp(run, ratio, noise, temperatures):
    """The locked run handed to the numba twin, ratio loaded, stepped through temperatures.

    Returns the lock flag, band and fine code of each cycle and the tracking registers.
    """
    locked = drift.Locked(run.controller, ratio)
    if not locked.core[drift.ctrl.LOCK]:
        raise SequenceError("the loop is not locked when the ramp starts")
    plant = run.twin.plant
    dco = drift.plant_dco(plant, run.cycle, REFERENCE_PERIOD)
    cycles = len(temperatures)
    ref_times = (run.cycle + np.arange(cycles + 1)) * REFERENCE_PERIOD
    lock = np.zeros(cycles, dtype=np.int64)
    bands = np.zeros(cycles, dtype=np.int64)
    fine = np.zeros(cycles, dtype=np.int64)
    setting = plant.setting
    drift.ramp_cycles(locked.core, locked.track, locked.gains, locked.parameters.fine_low,
                      locked.parameters.fine_high, dco, np.ascontiguousarray(plant.coefficients),
                      plant.thresholds, float(setting.tdc.dither_step), float(setting.divider.latency),
                      ref_times, np.ascontiguousarray(temperatures, dtype=float),
                      np.ascontiguousarray(noise, dtype=float), lock, bands, fine)
    return lock, bands, fine, locked.track
