# ----------------------------------------------------------------------------
# controller.py -- bit-true twin of the controller's loop core
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from numba import njit

# ---------------------------------------------------------------- fixed point
FRACTION     = 12
FULL         = (1 << 18) - 1
FINE_TOP     = 63
TDC_LINES    = 8
KP_SHIFT     = FRACTION - 7
LFSR_SEED    = 0x4B
LFSR_MASK    = 0x7F

# ---------------------------------------------------------------- state slots
# Registers of foscholder_ctrl below the sequencer, one int64 each.
INTEGRATOR      = 0
ACCUMULATOR     = 1
CODE            = 2     # sigma-delta code, the fine code that the DCO sees
HIGH_GEAR       = 3
LOW_GEAR        = 4
GEAR_COUNT      = 5
LOCK            = 6
WINDOW_COUNT    = 7
ANCHOR          = 8
SATURATED_COUNT = 9
RAIL_COUNT      = 10
LFSR            = 11
DITHER          = 12
SAMPLE          = 13    # TDC word taken on the falling edge
BAND            = 14
STATE_SIZE      = 15

# ---------------------------------------------------------------- gain slots
KP_NUM             = 0
KI_SHIFT           = 1
HIGH_GEAR_KP_SHIFT = 2
HIGH_GEAR_KI_SHIFT = 3
LOW_GEAR_KP_SHIFT  = 4
LOW_GEAR_KI_SHIFT  = 5
SAT_STEP           = 6
STAGE_COUNT        = 7
LOCK_COUNT         = 8
DRIFT_LIMIT        = 9
LOSS_COUNT         = 10
GAINS_SIZE         = 11


@dataclass(frozen=True)
class Gains:
    kp_num:             int = 21     # Kp = kp_num / 64
    ki_shift:           int = 9      # Ki = 2^-ki_shift
    high_gear_kp_shift: int = 2
    high_gear_ki_shift: int = 4
    low_gear_kp_shift:  int = 1
    low_gear_ki_shift:  int = 2
    sat_step:           int = 512    # 1/8 LSB
    stage_count:        int = 16
    lock_count:         int = 64
    drift_limit:        int = 4096   # 1 LSB
    loss_count:         int = 16

    def array(self):
        if not 0 <= self.kp_num < 128:
            raise ValueError(f"kp_num {self.kp_num} does not fit 7 bits")
        if not 4 <= self.ki_shift <= 11:
            raise ValueError(f"ki_shift {self.ki_shift} lies outside 4 to 11")
        for shift in (self.high_gear_ki_shift, self.low_gear_ki_shift):
            if FRACTION - 1 - self.ki_shift + shift > 15:
                raise ValueError("integral shift overflows its 4-bit sum")
        if not 1 <= self.stage_count <= 256 or not 1 <= self.lock_count < 256:
            raise ValueError("stage and lock counts must fit 8 bits")
        if not 1 <= self.loss_count <= 32:
            raise ValueError(f"loss_count {self.loss_count} does not fit 5 bits")
        return np.array([self.kp_num, self.ki_shift, self.high_gear_kp_shift,
                         self.high_gear_ki_shift, self.low_gear_kp_shift, self.low_gear_ki_shift,
                         self.sat_step, self.stage_count, self.lock_count, self.drift_limit,
                         self.loss_count], dtype=np.int64)


def reset_state(band=0):
    """Registers as the asynchronous reset leaves them, with the band preset."""
    state = np.zeros(STATE_SIZE, dtype=np.int64)
    state[HIGH_GEAR] = 1
    state[LFSR] = LFSR_SEED
    state[BAND] = band
    return state


def preset_state(band, fine, fraction, code=None):
    """Registers of a loop about to run from preset codes (run still low)."""
    if not 0 <= band <= 31 or not 0 <= fine <= FINE_TOP or not 0 <= fraction < 1 << FRACTION:
        raise ValueError(f"preset band {band}, fine {fine}, fraction {fraction} out of range")
    state = reset_state(band)
    state[INTEGRATOR] = (fine << FRACTION) | fraction
    state[CODE] = fine if code is None else code
    return state


# ---------------------------------------------------------------- blocks

@njit(cache=False)
def clamp(total):
    if total < 0:
        return 0
    if total > FULL:
        return FULL
    return total


@njit(cache=False)
def tdc_decode(word):
    """foscholder_tdc_decode: (error_half, near_zero, in_window, saturated)."""
    ones = 0
    for index in range(TDC_LINES):
        ones += (word >> index) & 1
    error_half = 2 * ones - 7
    near_zero = ones == 3 or ones == 4
    in_window = 2 <= ones <= 5
    saturated = ones == 0 or ones == TDC_LINES
    return error_half, near_zero, in_window, saturated


@njit(cache=False)
def loop_filter(integrator, error_half, saturated, high_gear, low_gear, run, hold,
                preset, offset, adjust, gains, perturb=0):
    """foscholder_loop_filter: (integrator register after the edge, value before it)."""
    ki_base = FRACTION - 1 - gains[KI_SHIFT]
    kp_shift = KP_SHIFT
    if high_gear:
        kp_shift += gains[HIGH_GEAR_KP_SHIFT]
        ki_base += gains[HIGH_GEAR_KI_SHIFT]
    elif low_gear:
        kp_shift += gains[LOW_GEAR_KP_SHIFT]
        ki_base += gains[LOW_GEAR_KI_SHIFT]
    kp_term = (error_half * gains[KP_NUM]) << kp_shift
    ki_term = error_half << ki_base

    step_term = 0
    if (high_gear or low_gear) and saturated:
        step_term = gains[SAT_STEP] if error_half > 0 else -gains[SAT_STEP]

    integrator_next = clamp(integrator - ki_term - step_term + adjust)
    if hold:
        value = clamp(integrator + (offset << FRACTION))
        registered = integrator
    elif run:
        value = clamp(integrator_next - kp_term + (perturb << FRACTION))
        registered = integrator_next
    else:
        value = integrator
        registered = preset
    return registered, value


@njit(cache=False)
def sigma_delta(accumulator, value):
    """foscholder_sigma_delta: (accumulator after the edge, code_next)."""
    total = accumulator + (value & ((1 << FRACTION) - 1))
    code = (value >> FRACTION) + (total >> FRACTION)
    if code > FINE_TOP:
        code = FINE_TOP
    return total & ((1 << FRACTION) - 1), code


@njit(cache=False)
def gear(high_gear, low_gear, count, run, restart, near_zero, stage_count):
    """foscholder_gear: (high_gear, low_gear, count) after the edge."""
    if not run or restart:
        return 1, 0, 0
    if high_gear or low_gear:
        if not near_zero:
            return high_gear, low_gear, 0
        if count == stage_count - 1:
            return 0, high_gear, 0
        return high_gear, low_gear, (count + 1) & 0xFF
    return high_gear, low_gear, count


@njit(cache=False)
def lock_detect(state, run, in_window, saturated, gains):
    """foscholder_lock_detect, updating its registers in state."""
    code = state[CODE]
    integrator = state[INTEGRATOR]
    last = gains[LOSS_COUNT] - 1
    at_rail = code == 0 or code == FINE_TOP
    loss = ((saturated and state[SATURATED_COUNT] == last)
            or (at_rail and state[RAIL_COUNT] == last))
    drift = integrator - state[ANCHOR]
    drifted = drift >= gains[DRIFT_LIMIT] or drift <= -gains[DRIFT_LIMIT]
    counting = in_window and not at_rail
    restart = state[WINDOW_COUNT] == 0 or drifted
    count_now = 1 if restart else state[WINDOW_COUNT] + 1
    reached = counting and count_now >= gains[LOCK_COUNT]

    # run lengths
    if not run:
        state[SATURATED_COUNT] = 0
        state[RAIL_COUNT] = 0
    else:
        if not saturated:
            state[SATURATED_COUNT] = 0
        elif state[SATURATED_COUNT] != last:
            state[SATURATED_COUNT] += 1
        if not at_rail:
            state[RAIL_COUNT] = 0
        elif state[RAIL_COUNT] != last:
            state[RAIL_COUNT] += 1

    # lock flag
    if not run:
        state[LOCK] = 0
        state[WINDOW_COUNT] = 0
        state[ANCHOR] = 0
    elif state[LOCK]:
        state[WINDOW_COUNT] = 0
        if loss:
            state[LOCK] = 0
    elif not counting:
        state[WINDOW_COUNT] = 0
    elif reached:
        state[LOCK] = 1
        state[WINDOW_COUNT] = 0
    else:
        state[WINDOW_COUNT] = count_now & 0xFF
        if restart:
            state[ANCHOR] = integrator


@njit(cache=False)
def lfsr_next(lfsr):
    """x^7 + x^6 + 1."""
    return ((lfsr << 1) & LFSR_MASK) | (((lfsr >> 6) ^ (lfsr >> 5)) & 1)


@njit(cache=False)
def code_map(band, fine):
    """foscholder_code_map: (coarse_th, fine_seg) words."""
    coarse = (1 << band) - 1
    segments = fine & 7
    for index in range(7):
        if index < (fine >> 3):
            segments |= 1 << (3 + index)
    return coarse, segments


# ---------------------------------------------------------------- clock edges

@njit(cache=False)
def rising_edge(state, gains, run, hold=False, restart=False, offset=0, adjust=0, preset=-1,
                perturb=0):
    """Every register on the rising edge of clk_ref. Returns the new fine code.

    All right-hand sides read the registers as they stand before the edge, as
    in the RTL's nonblocking updates. While run is low the integrator loads
    preset, the start code with its fraction; a negative preset keeps it.
    perturb moves the running output by whole fine LSB.
    """
    error_half, near_zero, in_window, saturated = tdc_decode(state[SAMPLE])
    if preset < 0:
        preset = state[INTEGRATOR]
    integrator, value = loop_filter(state[INTEGRATOR], error_half, saturated,
                                    state[HIGH_GEAR], state[LOW_GEAR], run, hold,
                                    preset, offset, adjust, gains, perturb)
    accumulator, code = sigma_delta(state[ACCUMULATOR], value)
    high_gear, low_gear, count = gear(state[HIGH_GEAR], state[LOW_GEAR], state[GEAR_COUNT],
                                      run, restart, near_zero, gains[STAGE_COUNT])
    lock_detect(state, run, in_window, saturated, gains)

    state[INTEGRATOR] = integrator
    state[ACCUMULATOR] = accumulator
    state[CODE] = code
    state[HIGH_GEAR] = high_gear
    state[LOW_GEAR] = low_gear
    state[GEAR_COUNT] = count
    return code


@njit(cache=False)
def falling_edge(state, word, dither_enable):
    """TDC sample and dither step on the falling edge of clk_ref."""
    state[SAMPLE] = word
    following = lfsr_next(state[LFSR])
    state[LFSR] = following
    state[DITHER] = (following & 3) if dither_enable else 0
