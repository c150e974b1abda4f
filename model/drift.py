# ----------------------------------------------------------------------------
# drift.py -- locked controller with drift tracking, in numba
# ----------------------------------------------------------------------------
import numpy as np
from numba import njit

from model import controller as ctrl
from model import sequencer as seq
from model.loop import (CODE_DELAY, CURSOR, DCO_SIZE, FB_FIRST, FB_LAST, FB_MIDDLE, REMAINING,
                        dco_frequency, nearest_edge, run_dco, tdc_word)

# ---------------------------------------------------------------- tracking slots
# Registers of foscholder_drift and the few others that a running loop reads.
PHASE       = 0     # TRACK, SWAP, SETTLE or RELOCK
SWAP_UP     = 1
START_POINT = 2
STEP        = 3     # learned step, 1/16 LSB
STEP_VALID  = 4
LIMIT       = 5     # drift_limit pulse
REJECT      = 6     # step_reject pulse
LOCK_LAST   = 7
FLAGS       = 8     # sticky flags of the register block
RATIO       = 9     # designed step, 1/16 LSB
TRACK_EN    = 10
DITHER_EN   = 11
SWAPS       = 12    # swaps started, a count
ADJUST      = 13    # 2^-12 LSB, held through the swap cycle
TRACK_SIZE  = 14

TRACK, SWAP, SETTLE, RELOCK = seq.TRACK, seq.SWAP, seq.SETTLE, seq.RELOCK

# ---------------------------------------------------------------- replay columns
COLUMNS = ("coarse_th", "fine_seg", "tdc_dither", "lock", "integrator", "band", "phase",
           "step", "step_valid", "flags", "high_gear", "low_gear")


class HandoverError(ValueError):
    pass


# ---------------------------------------------------------------- one cycle

@njit(cache=False)
def rise(core, track, gains, fine_low, fine_high):
    """Rising edge in RUN with the gain known and no measurement running."""
    normal_gear = core[ctrl.HIGH_GEAR_R] == 0 and core[ctrl.LOW_GEAR_R] == 0
    lock = core[ctrl.LOCK]
    band = core[ctrl.BAND]
    integrator = core[ctrl.INTEGRATOR_R]
    lock_lost = track[LOCK_LAST] == 1 and lock == 0

    # band
    band_next = band
    if track[PHASE] == SWAP:
        band_next = (band + 1) & 0x1f if track[SWAP_UP] else (band - 1) & 0x1f

    # flags set from the pulses registered at the edge before
    flags = track[FLAGS]
    if track[LIMIT]:
        flags |= seq.DRIFT_LIMIT
    if track[REJECT]:
        flags |= seq.STEP_REJECT
    if lock_lost:
        flags |= seq.LOCK_LOST
    track[FLAGS] = flags

    # drift tracking
    track[LIMIT] = 0
    track[REJECT] = 0
    fine = integrator >> ctrl.FRACTION
    ready = track[TRACK_EN] == 1 and lock == 1 and normal_gear
    step = track[STEP]
    step_valid = track[STEP_VALID]
    if track[PHASE] == TRACK:
        if ready and fine > fine_high:
            if band == 31:
                track[LIMIT] = 1
            else:
                track[PHASE] = SWAP
                track[SWAP_UP] = 1
                track[SWAPS] += 1
        elif ready and fine < fine_low:
            if band == 0:
                track[LIMIT] = 1
            else:
                track[PHASE] = SWAP
                track[SWAP_UP] = 0
                track[SWAPS] += 1
    elif track[PHASE] == SWAP:
        track[PHASE] = SETTLE
        track[START_POINT] = integrator
    elif track[PHASE] == SETTLE:
        track[PHASE] = RELOCK
    elif track[PHASE] == RELOCK:
        if normal_gear:
            track[PHASE] = TRACK
            if track[SWAP_UP]:
                moved = track[START_POINT] - integrator
            else:
                moved = integrator - track[START_POINT]
            rounded = (moved + 128) >> 8
            if seq.STEP_MIN <= rounded <= seq.STEP_MAX:
                track[STEP] = rounded & 0x3ff
                track[STEP_VALID] = 1
            else:
                track[REJECT] = 1

    track[ADJUST] = 0
    if track[PHASE] == SWAP:
        used = step if step_valid else track[RATIO]
        track[ADJUST] = -(used << 8) if track[SWAP_UP] else used << 8

    ctrl.rising_edge(core, gains, True)
    core[ctrl.BAND] = band_next
    track[LOCK_LAST] = lock


@njit(cache=False)
def fall(core, track, gains, word):
    """Falling edge of the loop core. Returns the new fine code."""
    restart = track[PHASE] == SWAP or (track[LOCK_LAST] == 1 and core[ctrl.LOCK] == 0)
    return ctrl.falling_edge(core, gains, word, track[DITHER_EN] == 1, True, False, restart, True,
                             track[ADJUST], 0, -1, -1)


@njit(cache=False)
def record(core, track, row):
    coarse, segments = ctrl.code_map(core[ctrl.LINE_BAND], core[ctrl.CODE])
    row[0] = coarse
    row[1] = segments
    row[2] = core[ctrl.DITHER]
    row[3] = core[ctrl.LOCK]
    row[4] = core[ctrl.INTEGRATOR]
    row[5] = core[ctrl.BAND]
    row[6] = track[PHASE]
    row[7] = track[STEP]
    row[8] = track[STEP_VALID]
    row[9] = track[FLAGS]
    row[10] = core[ctrl.HIGH_GEAR]
    row[11] = core[ctrl.LOW_GEAR]


# ---------------------------------------------------------------- runs

@njit(cache=False)
def replay(core, track, gains, fine_low, fine_high, words, rows):
    """Step one cycle a TDC word, recording the COLUMNS after each falling edge."""
    for cycle in range(len(words)):
        rise(core, track, gains, fine_low, fine_high)
        fall(core, track, gains, words[cycle])
        record(core, track, rows[cycle])


@njit(cache=False)
def ramp_cycles(core, track, gains, fine_low, fine_high, dco, coefficients, thresholds,
                dither_step, latency, ref_times, temperatures, noise, lock, band, fine):
    """The locked loop round the edge-by-edge DCO, divider and TDC of model.loop."""
    for cycle in range(len(temperatures)):
        rise(core, track, gains, fine_low, fine_high)
        falling = 0.5 * (ref_times[cycle] + ref_times[cycle + 1])
        frequency = dco_frequency(coefficients, core[ctrl.LINE_BAND], core[ctrl.CODE],
                                  temperatures[cycle])
        run_dco(dco, falling + CODE_DELAY, frequency, noise[cycle], latency)
        error = nearest_edge(dco, ref_times[cycle])
        word = tdc_word(error, thresholds, dither_step, core[ctrl.DITHER])
        lock[cycle] = core[ctrl.LOCK]
        fine[cycle] = fall(core, track, gains, word)
        band[cycle] = core[ctrl.LINE_BAND]


# ---------------------------------------------------------------- handover

class Locked:
    """The registers of a running controller, taken from its Python twin."""

    def __init__(self, controller, ratio=None):
        sequence, measure, drift = controller.sequence, controller.measure, controller.drift
        registers = controller.registers
        if sequence.state != seq.RUN or not sequence.run:
            raise HandoverError(f"the controller is in {seq.STATE_NAMES[sequence.state]}, not RUN")
        if not measure.gain_valid or measure.state != seq.IDLE or measure.load:
            raise HandoverError("the loop gain is not yet measured and loaded")
        if registers.standby or controller.standby_sync or controller.standby_stage:
            raise HandoverError("a standby request is pending")
        if not registers.enable:
            raise HandoverError("the controller is not enabled")

        self.parameters = controller.parameters
        self.core = controller.core.copy()
        self.core[ctrl.BAND] = controller.band
        self.gains = controller.gains.copy()
        self.gains[ctrl.KP_NUM] = registers.kp_num
        self.gains[ctrl.KI_SHIFT] = registers.ki_shift
        self.gains[ctrl.LOCK_COUNT] = registers.lock_count
        self.track = np.zeros(TRACK_SIZE, dtype=np.int64)
        self.track[PHASE] = drift.state
        self.track[SWAP_UP] = drift.swap_up
        self.track[START_POINT] = drift.start_point
        self.track[STEP] = drift.step
        self.track[STEP_VALID] = drift.step_valid
        self.track[LIMIT] = drift.limit
        self.track[REJECT] = drift.reject
        self.track[LOCK_LAST] = controller.lock_last
        self.track[FLAGS] = registers.flags
        self.track[RATIO] = registers.ratio if ratio is None else ratio
        self.track[TRACK_EN] = registers.track_en
        self.track[DITHER_EN] = registers.dither_en
        self.track[ADJUST] = drift.adjust
        if not seq.STEP_MIN <= self.track[RATIO] <= seq.STEP_MAX:
            raise HandoverError(f"ratio {self.track[RATIO]} lies outside {seq.STEP_MIN} to {seq.STEP_MAX}")

    def replay(self, words):
        words = np.ascontiguousarray(words, dtype=np.int64)
        if words.ndim != 1 or np.any(words < 0) or np.any(words > 0xff):
            raise ValueError("TDC words must be a series of 8-bit values")
        rows = np.zeros((len(words), len(COLUMNS)), dtype=np.int64)
        replay(self.core, self.track, self.gains, self.parameters.fine_low,
               self.parameters.fine_high, words, rows)
        return rows


def plant_dco(plant, cycle, period):
    """DCO state of model.loop from a logic_plant.Plant stepped through cycle reference cycles."""
    if len(plant.edges) < 3 or not plant.released:
        raise HandoverError("the divider has given fewer than three feedback edges")
    dco = np.zeros(DCO_SIZE)
    dco[CURSOR] = cycle * period + CODE_DELAY
    dco[REMAINING] = plant.next_count - plant.phase
    dco[FB_LAST], dco[FB_MIDDLE], dco[FB_FIRST] = plant.edges[-1], plant.edges[-2], plant.edges[-3]
    return dco


def twin_row(controller):
    """The COLUMNS of the Python twin as they stand."""
    core = controller.core
    return [controller.coarse_th, controller.fine_seg, int(core[ctrl.DITHER]), int(core[ctrl.LOCK]), controller.integrator,
            controller.band, controller.drift.state, controller.drift.step,
            controller.drift.step_valid, controller.registers.flags,
            int(core[ctrl.HIGH_GEAR]), int(core[ctrl.LOW_GEAR])]
