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
TABLE_ROWS   = TDC_LINES + 1
KP_SHIFT     = FRACTION - 7
HALF_LSB     = 1 << (FRACTION - 1)
LFSR_SEED    = 0x4B
LFSR_MASK    = 0x7F

# ---------------------------------------------------------------- state slots
# Registers of foscholder_ctrl below the sequencer, one int64 each.
# loop core, falling edge
INTEGRATOR      = 0
ACCUMULATOR     = 1
CODE            = 2     # sigma-delta code, the fine code on fine_seg
HIGH_GEAR       = 3
LOW_GEAR        = 4
GEAR_COUNT      = 5
LFSR            = 6
DITHER          = 7
SAMPLE          = 8     # TDC word taken on the falling edge
DITHER_SAMPLE   = 9     # dither the sampled word was made with
LINE_BAND       = 10    # band on coarse_th

# boundary registers, falling edge
RUN_F           = 11
HOLD_F          = 12
KP_NUM_F        = 13
KI_SHIFT_F      = 14
MEASURED_F      = 15
RESTART_F       = 16
ADJUST_F        = 17
OFFSET_F        = 18
PRESET_F        = 19
BAND_F          = 20

# products, falling edge
KP_P            = 21
KI_P            = 22
MEASURED_P      = 23

# lock detection, rising edge
LOCK            = 24
WINDOW_COUNT    = 25
ANCHOR          = 26
SATURATED_COUNT = 27
RAIL_COUNT      = 28

# copies of the core, rising edge
INTEGRATOR_R    = 29
CODE_R          = 30
HIGH_GEAR_R     = 31
LOW_GEAR_R      = 32

BAND            = 33    # band register, rising edge

# table rows by TDC code, falling edge
IROW            = 34
CROW            = IROW + TABLE_ROWS
STATE_SIZE      = CROW + TABLE_ROWS

# ---------------------------------------------------------------- gain slots
KP_NUM             = 0
KI_SHIFT           = 1
HIGH_KP_COLD       = 2
HIGH_KI_SHIFT_COLD = 3
HIGH_KP            = 4
HIGH_KI_SHIFT      = 5
LOW_KP             = 6
LOW_KI_SHIFT       = 7
SAT_KP             = 8
SAT_KI_SHIFT       = 9
SAT_STEP           = 10
STAGE_COUNT        = 11
LOCK_COUNT         = 12
DRIFT_LIMIT        = 13
LOSS_COUNT         = 14
GAINS_SIZE         = 15

ROW_LIMIT = 1 << 20      # table rows are 21-bit signed


@dataclass(frozen=True)
class Gains:
    kp_num:             int = 21     # Kp = kp_num / 64
    ki_shift:           int = 9      # Ki = 2^-ki_shift
    high_kp_cold:       int = 3      # high gear on the preset Kp
    high_ki_shift_cold: int = 3
    high_kp:            int = 4      # high gear on a measured Kp
    high_ki_shift:      int = 4
    low_kp:             int = 2
    low_ki_shift:       int = 2
    sat_kp:             int = 4      # saturated codes, every gear
    sat_ki_shift:       int = 4
    sat_step:           int = 1024   # 1/4 LSB
    stage_count:        int = 16
    lock_count:         int = 64
    drift_limit:        int = 4096   # 1 LSB
    loss_count:         int = 16

    def array(self):
        if not 0 <= self.kp_num < 128:
            raise ValueError(f"kp_num {self.kp_num} does not fit 7 bits")
        if not 4 <= self.ki_shift <= 11:
            raise ValueError(f"ki_shift {self.ki_shift} lies outside 4 to 11")
        factors = (self.high_kp_cold, self.high_kp, self.low_kp, self.sat_kp)
        shifts = (self.high_ki_shift_cold, self.high_ki_shift, self.low_ki_shift, self.sat_ki_shift)
        if not all(factor in (1, 2, 3, 4, 6, 8) for factor in factors):
            raise ValueError(f"Kp factors {factors} are not each 1, 2, 3, 4, 6 or 8")
        if not all(0 <= shift <= 4 for shift in shifts):
            raise ValueError(f"Ki shifts {shifts} lie outside 0 to 4")
        if not 0 <= self.sat_step < 1 << 14:
            raise ValueError(f"sat_step {self.sat_step} does not fit 14 bits")
        if not 1 <= self.stage_count <= 256 or not 1 <= self.lock_count < 256:
            raise ValueError("stage and lock counts must fit 8 bits")
        if not 1 <= self.loss_count <= 32:
            raise ValueError(f"loss_count {self.loss_count} does not fit 5 bits")
        return np.array([self.kp_num, self.ki_shift, self.high_kp_cold, self.high_ki_shift_cold,
                         self.high_kp, self.high_ki_shift, self.low_kp, self.low_ki_shift,
                         self.sat_kp, self.sat_ki_shift, self.sat_step, self.stage_count,
                         self.lock_count, self.drift_limit, self.loss_count], dtype=np.int64)


def reset_state(band=0, kp_num=21, ki_shift=9):
    """Registers as the asynchronous reset leaves them, with the band preset."""
    state = np.zeros(STATE_SIZE, dtype=np.int64)
    state[HIGH_GEAR] = 1
    state[HIGH_GEAR_R] = 1
    state[LFSR] = LFSR_SEED
    state[KP_NUM_F] = state[KP_P] = kp_num
    state[KI_SHIFT_F] = state[KI_P] = ki_shift
    state[BAND] = band
    return state


def prime(state, gains, run, measured=False):
    """Boundary, product and table registers as a steady run leaves them.

    The core then stands as if run, the gains and the band had been held for
    several cycles, with no adjust or offset pending, and its copies agree.
    """
    state[RUN_F] = int(bool(run))
    state[HOLD_F] = 0
    state[KP_NUM_F] = state[KP_P] = gains[KP_NUM]
    state[KI_SHIFT_F] = state[KI_P] = gains[KI_SHIFT]
    state[MEASURED_F] = state[MEASURED_P] = int(bool(measured))
    state[RESTART_F] = state[ADJUST_F] = state[OFFSET_F] = 0
    state[PRESET_F] = state[INTEGRATOR]
    state[BAND_F] = state[LINE_BAND] = state[BAND]
    state[INTEGRATOR_R] = state[INTEGRATOR]
    state[CODE_R] = state[CODE]
    state[HIGH_GEAR_R] = state[HIGH_GEAR]
    state[LOW_GEAR_R] = state[LOW_GEAR]
    build_table(state, gains, state[HIGH_GEAR], state[LOW_GEAR])
    return state


def preset_state(band, fine, fraction, code=None, gains=None, run=False, measured=False):
    """Registers of a loop at preset codes, primed with run as given (low by default)."""
    if not 0 <= band <= 31 or not 0 <= fine <= FINE_TOP or not 0 <= fraction < 1 << FRACTION:
        raise ValueError(f"preset band {band}, fine {fine}, fraction {fraction} out of range")
    gains = Gains().array() if gains is None else gains
    state = reset_state(band, gains[KP_NUM], gains[KI_SHIFT])
    state[INTEGRATOR] = (fine << FRACTION) | fraction
    state[CODE] = fine if code is None else code
    return prime(state, gains, run, measured)


# ---------------------------------------------------------------- blocks

@njit(cache=False)
def clamp(total):
    if total < 0:
        return 0
    if total > FULL:
        return FULL
    return total


@njit(cache=False)
def ones_of(word):
    ones = 0
    for index in range(TDC_LINES):
        ones += (word >> index) & 1
    return ones


@njit(cache=False)
def tdc_decode(word):
    """foscholder_tdc_decode: (error_half, near_zero, in_window, saturated)."""
    ones = ones_of(word)
    error_half = 2 * ones - 7
    near_zero = ones == 3 or ones == 4
    in_window = 2 <= ones <= 5
    saturated = ones == 0 or ones == TDC_LINES
    return error_half, near_zero, in_window, saturated


@njit(cache=False)
def factors(row, high_gear, low_gear, measured, gains):
    """(Kp factor, Ki shift) of a table row in the gear given."""
    if row == 0 or row == TDC_LINES:
        return gains[SAT_KP], gains[SAT_KI_SHIFT]
    if high_gear:
        if measured:
            return gains[HIGH_KP], gains[HIGH_KI_SHIFT]
        return gains[HIGH_KP_COLD], gains[HIGH_KI_SHIFT_COLD]
    if low_gear:
        return gains[LOW_KP], gains[LOW_KI_SHIFT]
    return 1, 0


@njit(cache=False)
def table_rows(row, kp, ki, measured, high_gear, low_gear, adjust, offset, gains):
    """(integrator row, code row) of one TDC code, in 2^-12 LSB."""
    error_half = 2 * row - 7
    kp_factor, ki_shift = factors(row, high_gear, low_gear, measured, gains)
    kp_term = (error_half * kp * kp_factor) << KP_SHIFT
    ki_term = error_half << (FRACTION - 1 - ki + ki_shift)
    step = 0
    if row == 0:
        step = -gains[SAT_STEP]
    elif row == TDC_LINES:
        step = gains[SAT_STEP]
    integrator_row = -ki_term - step + adjust
    return integrator_row, integrator_row - kp_term + offset * HALF_LSB


@njit(cache=False)
def build_table(state, gains, high_gear, low_gear):
    """Every row from the product and boundary registers as they stand."""
    for row in range(TABLE_ROWS):
        integrator_row, code_row = table_rows(row, state[KP_P], state[KI_P], state[MEASURED_P],
                                              high_gear, low_gear, state[ADJUST_F],
                                              state[OFFSET_F], gains)
        state[IROW + row] = integrator_row
        state[CROW + row] = code_row


@njit(cache=False)
def update(state, row):
    """foscholder_loop_core's update: (integrator, accumulator, code) after the edge."""
    integrator = state[INTEGRATOR]
    # hold wins over run, so that standby, where run is low, keeps the integrator
    if state[HOLD_F]:
        following = integrator
        total = integrator + state[ACCUMULATOR]
    elif not state[RUN_F]:
        following = state[PRESET_F]
        total = integrator + state[ACCUMULATOR]
    else:
        following = clamp(integrator + state[IROW + row])
        total = integrator + state[CROW + row] + state[ACCUMULATOR]
    if total < 0:
        code = 0
    elif total >> FRACTION > FINE_TOP:
        code = FINE_TOP
    else:
        code = total >> FRACTION
    return following, total & ((1 << FRACTION) - 1), code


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
    """foscholder_lock_detect on the rising-edge copies, updating its registers in state."""
    code = state[CODE_R]
    integrator = state[INTEGRATOR_R]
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
def rising_edge(state, gains, run):
    """Lock detection and the copies of the core on the rising edge of clk_ref.

    run is the sequencer's, as it stands before the edge.
    """
    _, _, in_window, saturated = tdc_decode(state[SAMPLE])
    lock_detect(state, run, in_window, saturated, gains)
    state[INTEGRATOR_R] = state[INTEGRATOR]
    state[CODE_R] = state[CODE]
    state[HIGH_GEAR_R] = state[HIGH_GEAR]
    state[LOW_GEAR_R] = state[LOW_GEAR]


@njit(cache=False)
def falling_edge(state, gains, word, dither_enable, run, hold=False, restart=False,
                 measured=False, adjust=0, offset=0, preset=-1, band=-1):
    """Every loop-core register on the falling edge of clk_ref. Returns the new fine code.

    run, hold, restart, measured (gain_valid), adjust, offset (half LSB),
    preset and band are the rising-domain values that the boundary registers
    capture, and gains[KP_NUM] and gains[KI_SHIFT] the register values. A
    negative preset keeps the boundary's preset, and a negative band the
    band register.
    """
    row = ones_of(state[SAMPLE])
    near_zero = row == 3 or row == 4

    # gear, from the boundary registers before the edge
    high_gear, low_gear, count = gear(state[HIGH_GEAR], state[LOW_GEAR], state[GEAR_COUNT],
                                      state[RUN_F], state[RESTART_F], near_zero,
                                      gains[STAGE_COUNT])

    # update from the table before the edge, then the table for the next one
    integrator, accumulator, code = update(state, row)
    build_table(state, gains, high_gear, low_gear)

    # products
    state[KP_P] = state[KP_NUM_F]
    state[KI_P] = state[KI_SHIFT_F]
    state[MEASURED_P] = state[MEASURED_F]

    # code lines
    state[LINE_BAND] = state[BAND_F]

    # boundary
    state[RUN_F] = 1 if run else 0
    state[HOLD_F] = 1 if hold else 0
    state[KP_NUM_F] = gains[KP_NUM]
    state[KI_SHIFT_F] = gains[KI_SHIFT]
    state[MEASURED_F] = 1 if measured else 0
    state[RESTART_F] = 1 if restart else 0
    state[ADJUST_F] = adjust
    state[OFFSET_F] = offset
    if preset >= 0:
        state[PRESET_F] = preset
    state[BAND_F] = state[BAND] if band < 0 else band

    state[INTEGRATOR] = integrator
    state[ACCUMULATOR] = accumulator
    state[CODE] = code
    state[HIGH_GEAR] = high_gear
    state[LOW_GEAR] = low_gear
    state[GEAR_COUNT] = count

    # TDC sample and dither
    state[DITHER_SAMPLE] = state[DITHER]
    state[SAMPLE] = word
    following = lfsr_next(state[LFSR])
    state[LFSR] = following
    state[DITHER] = (following & 3) if dither_enable else 0
    return code
