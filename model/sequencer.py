# ----------------------------------------------------------------------------
# sequencer.py -- bit-true twin of the whole controller
# ----------------------------------------------------------------------------
import copy
from dataclasses import dataclass

import numpy as np

from model import controller as core

# ---------------------------------------------------------------- sequencer states
OFF       = 0
BIAS      = 1
AMP_MID   = 2
SEARCH    = 3
AMP_FINAL = 4
RELEASE   = 5
ARM       = 6
RUN       = 7
STANDBY   = 8
WAKE      = 9

STATE_NAMES = {OFF: "OFF", BIAS: "BIAS", AMP_MID: "AMP_MID", SEARCH: "SEARCH",
               AMP_FINAL: "AMP_FINAL", RELEASE: "RELEASE", ARM: "ARM", RUN: "RUN",
               STANDBY: "STANDBY", WAKE: "WAKE"}

# ---------------------------------------------------------------- register map
CONTROL    = 0x00
STATUS     = 0x04
FLAGS      = 0x08
PRESET     = 0x0c
FRACTION   = 0x10
LOCK_CNT   = 0x14
GAINS      = 0x18
RATIO      = 0x1c
CODES      = 0x20
INTEGRATOR = 0x24
LOOP_GAIN  = 0x28
STEP       = 0x2c
BAND_COUNT = 0x30

WRITABLE_BITS = {
    CONTROL:  0x0000_003f,
    FLAGS:    0x0000_007f,
    PRESET:   0x001f_3f1f,
    FRACTION: 0x0000_0fff,
    LOCK_CNT: 0x0000_00ff,
    GAINS:    0x0000_0f7f,
    RATIO:    0x00ff_03ff,
}

BAND_FAIL   = 1 << 0
CAL_FAIL    = 1 << 1
GAIN_FAIL   = 1 << 2
LOCK_LOST   = 1 << 3
DRIFT_LIMIT = 1 << 4
STEP_REJECT = 1 << 5
BAD_WRITE   = 1 << 6

# ---------------------------------------------------------------- block phases
GAP, OPEN, DRAIN, DECIDE = range(4)    # band search
IDLE, MEASURE, SCALE, ROUND = range(4)   # gain measurement
TRACK, SWAP, SETTLE, RELOCK = range(4)  # drift tracking

MID_FINE     = 32 << core.FRACTION
COUNT_TOP    = 0xfff
STEP_MIN     = 128
STEP_MAX     = 767
MEASURE_SEED = 0x2d71                  # 15-bit perturbation LFSR
MEASURE_LAG  = 5                       # cycles from a sign to its later product in the sum

OUTPUTS = ("coarse_th", "fine_seg", "tail", "tail_fast", "tdc_dither", "bias_en", "dco_en",
           "div_rst", "tdc_arm", "out_en", "lock", "band_fail", "cal_fail", "prdata", "pready")


@dataclass(frozen=True)
class Parameters:
    """Parameters of foscholder_ctrl, RTL defaults."""
    # Kp and Ki until a gain is measured. The Ki rule scales from
    # gain_nominal, which is separate from this Kp.
    kp_num:             int = 21
    ki_shift:           int = 9
    high_kp_cold:       int = 3
    high_ki_shift_cold: int = 3
    high_kp:            int = 4
    high_ki_shift:      int = 4
    low_kp:             int = 2
    low_ki_shift:       int = 2
    sat_kp:             int = 4
    sat_ki_shift:       int = 4
    gear_stage_count:   int = 16
    sat_step:           int = 1024
    drift_limit:        int = 4096
    loss_count:         int = 16
    div_reset_cycles:   int = 4
    enable:             int = 1
    preset_mode:        int = 0
    dither_en:          int = 1
    gain_measure:       int = 1
    drift_track:        int = 1
    preset_band:        int = 16
    preset_fine:        int = 32
    preset_fraction:    int = 0
    preset_tail:        int = 14
    lock_count:         int = 64
    coarse_ratio:       int = 375
    fine_per_count:     int = 123
    bias_cycles:        int = 100
    wake_cycles:        int = 20
    tail_start:         int = 4
    amp_settle:         int = 20
    coarse_window:      int = 128
    fine_window:        int = 512
    count_settle:       int = 6
    miss_count:         int = 4
    measure_cycles:     int = 32768     # loaded Kp within 5 % rms over seeds at ff
    kp_target:          int = 2620
    gain_nominal:       int = 155
    fine_low:           int = 12
    fine_high:          int = 52

    def __post_init__(self):
        cycles = self.measure_cycles
        if cycles & (cycles - 1) or not 512 <= cycles <= 65536:
            raise ValueError(f"measure_cycles {cycles} is not a power of two from 512 to 65536")
        if not 0 < self.kp_target < (1 << 14) - 2048:
            raise ValueError(f"kp_target {self.kp_target} does not fit the 14-bit remainder")
        if not 0 < self.gain_nominal < 1 << 12:
            raise ValueError(f"gain_nominal {self.gain_nominal} is not a 12-bit gain")

    def gains(self):
        return core.Gains(self.kp_num, self.ki_shift, self.high_kp_cold, self.high_ki_shift_cold,
                          self.high_kp, self.high_ki_shift, self.low_kp, self.low_ki_shift,
                          self.sat_kp, self.sat_ki_shift, self.sat_step, self.gear_stage_count,
                          self.lock_count, self.drift_limit, self.loss_count).array()


@dataclass
class Inputs:
    """Pins driven during one reference cycle.

    The falling edge of the cycle samples tdc_q, fb_edges counts the rising
    clk_fb edges inside the cycle, and the rising edge that ends it samples
    amp_ok, standby and the APB signals. rst_n acts at once.
    """
    tdc_q:    int = 0
    fb_edges: int = 0
    amp_ok:   int = 1
    standby:  int = 0
    rst_n:    int = 1
    psel:     int = 0
    penable:  int = 0
    pwrite:   int = 0
    paddr:    int = 0
    pwdata:   int = 0


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


# ---------------------------------------------------------------- blocks

class Registers:
    """foscholder_apb."""

    def __init__(self, parameters):
        self.enable          = int(parameters.enable != 0)
        self.preset_mode     = int(parameters.preset_mode != 0)
        self.standby         = 0
        self.dither_en       = int(parameters.dither_en != 0)
        self.measure_en      = int(parameters.gain_measure != 0)
        self.track_en        = int(parameters.drift_track != 0)
        self.preset_band     = parameters.preset_band & 0x1f
        self.preset_fine     = parameters.preset_fine & 0x3f
        self.preset_tail     = parameters.preset_tail & 0x1f
        self.preset_fraction = parameters.preset_fraction & 0xfff
        self.lock_count      = parameters.lock_count & 0xff
        self.kp_num          = parameters.kp_num & 0x7f
        self.ki_shift        = parameters.ki_shift & 0xf
        self.ratio           = parameters.coarse_ratio & 0x3ff
        self.fine_per_count  = parameters.fine_per_count & 0xff
        self.flags           = 0

    def control_word(self):
        return (self.enable | self.preset_mode << 1 | self.standby << 2 | self.dither_en << 3
                | self.measure_en << 4 | self.track_en << 5)


def legal_write(address, data):
    """The APB block's check of one write."""
    if address not in WRITABLE_BITS or data & ~WRITABLE_BITS[address] & 0xffff_ffff:
        return False
    if address == LOCK_CNT:
        return data & 0xff != 0
    if address == GAINS:
        return data & 0x7f != 0 and 4 <= (data >> 8) & 0xf <= 11
    if address == RATIO:
        return 128 <= data & 0x3ff <= 767 and (data >> 16) & 0xff != 0
    return True


class Sequence:
    """foscholder_sequencer."""

    def __init__(self):
        self.state        = OFF
        self.count        = 0
        self.amp_start    = 0
        self.search_start = 0
        self.bias_en      = 0
        self.dco_en       = 0
        self.div_rst      = 1
        self.tdc_arm      = 0
        self.out_en       = 0
        self.run          = 0
        self.keep         = 0


class AmplitudeCal:
    """foscholder_amp_cal."""

    def __init__(self, parameters):
        self.tail_code = parameters.tail_start
        self.busy      = 0
        self.done      = 0
        self.fail      = 0
        self.count     = 0


class FeedbackCounter:
    """foscholder_fb_counter, in the clk_fb domain."""

    def __init__(self):
        self.stage       = 0
        self.window_sync = 0
        self.window_last = 0
        self.count       = 0

    def edge(self, window):
        if self.window_sync and not self.window_last:
            self.count = 1
        elif self.window_sync and self.count != COUNT_TOP:
            self.count += 1
        self.window_last = self.window_sync
        self.window_sync = self.stage
        self.stage = window


class BandSearch:
    """foscholder_band_search."""

    def __init__(self):
        self.phase          = GAP
        self.timer          = 0
        self.trial          = 0
        self.band           = 16
        self.window         = 0
        self.busy           = 0
        self.done           = 0
        self.fail           = 0
        self.last_count     = 0
        self.chosen_count   = 0
        self.previous_band  = 0
        self.previous_count = 0
        self.fine_preset    = MID_FINE


class GainMeasure:
    """foscholder_gain_measure."""

    def __init__(self, parameters):
        self.state       = IDLE
        self.tried       = 0
        self.count       = 0
        self.lfsr        = MEASURE_SEED
        self.bit_last    = 0
        self.signs       = (0, 0, 0, 0, 0)
        self.error_last  = 0
        self.dither_last = 0
        self.sum         = 0
        self.divisor     = 0
        self.remainder   = 0
        self.quotient    = 0
        self.gain        = 0
        self.gain_valid  = 0
        self.gain_fail   = 0
        self.load        = 0
        self.kp_num      = parameters.kp_num
        self.ki_shift    = parameters.ki_shift


class Drift:
    """foscholder_drift."""

    def __init__(self):
        self.state       = TRACK
        self.swap_up     = 0
        self.start_point = 0
        self.step        = 0
        self.step_valid  = 0
        self.limit       = 0
        self.reject      = 0
        self.adjust      = 0     # 2^-12 LSB, held through the swap cycle


def lfsr15_next(lfsr):
    """x^15 + x^14 + 1."""
    return ((lfsr << 1) & 0x7fff) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)


def measure_sum_bits(cycles):
    """Width of the correlation sum, sized for 21 quarter steps on both signs every cycle."""
    return (42 * cycles).bit_length() + 1


def measure_shift(cycles):
    """Right shift that takes the sum, K N, to K in 2^-9."""
    return cycles.bit_length() - 10


def gain_floor(parameters):
    """Smallest gain whose Kp, KP_TARGET / gain rounded, fits 7 bits."""
    return (2 * parameters.kp_target + 254) // 255


def gain_thresholds(parameters):
    """Gain thresholds of the Ki shift, around the gain at which Ki keeps its default."""
    nominal = parameters.gain_nominal
    return (nominal * 181 // 128, nominal * 181 // 64, nominal * 128 // 181, nominal * 64 // 181)


# ---------------------------------------------------------------- controller

class Controller:
    """foscholder_ctrl, one reference cycle a step.

    The loop core (boundary registers, table, gear, update, code lines,
    sample and dither on the falling edge, lock detection and the core's
    copies on the rising edge) runs through model.controller on its own
    register array.
    """

    def __init__(self, parameters=None):
        self.parameters = Parameters() if parameters is None else parameters
        self.gains = self.parameters.gains()
        self.thresholds = gain_thresholds(self.parameters)
        self.rst_n = 1
        self.reset()

    # ------------------------------------------------------------ reset

    def reset(self):
        """Every register held in reset, synchroniser included."""
        parameters = self.parameters
        self.reset_stage   = 0
        self.reset_n       = 0
        self.amp_stage     = 0
        self.amp_ok_sync   = 0
        self.standby_stage = 0
        self.standby_sync  = 0
        self.registers     = Registers(parameters)
        self.sequence      = Sequence()
        self.amplitude     = AmplitudeCal(parameters)
        self.counter       = FeedbackCounter()
        self.search        = BandSearch()
        self.measure       = GainMeasure(parameters)
        self.drift         = Drift()
        self.core          = core.reset_state(0, parameters.kp_num, parameters.ki_shift)
        self.lock_last     = 0
        self.band          = 0
        self.tail          = 0
        self.pending       = Inputs()

    # ------------------------------------------------------------ combinational

    def measure_window(self):
        """Inside the N cycles of the phase offset."""
        measure = self.measure
        return measure.state == MEASURE and measure.count < self.parameters.measure_cycles

    def measure_bit(self):
        """b[n] of the phase offset, 0 outside the N cycles."""
        if not self.measure_window():
            return 0
        second_half = int(self.measure.count >= self.parameters.measure_cycles // 2)
        return ((self.measure.lfsr >> 14) & 1) ^ second_half

    def measure_sign(self):
        """2 b[n] - 1 inside the N cycles, 0 outside them."""
        if not self.measure_window():
            return 0
        return 2 * self.measure_bit() - 1

    def measure_perturb(self):
        """b[n] - b[n-1] in half fine LSB, so the phase only toggles by half an LSB."""
        if self.measure.state != MEASURE:
            return 0
        return self.measure_bit() - self.measure.bit_last

    def measure_active(self):
        return int(self.measure.state != IDLE)

    def start_fine(self):
        registers = self.registers
        if registers.preset_mode:
            return registers.preset_fine << core.FRACTION | registers.preset_fraction
        return self.search.fine_preset

    def prdata(self, psel, paddr):
        """Read data for the address on the bus, from the registers as they stand."""
        return int(self.read_word(paddr)) if psel else 0

    def read_word(self, paddr):
        registers, state = self.registers, self.core
        if paddr == CONTROL:
            return registers.control_word()
        if paddr == STATUS:
            return (self.sequence.state << 8 | self.measure_active() << 6
                    | state[core.HIGH_GEAR_R] << 5 | state[core.LOW_GEAR_R] << 4
                    | self.drift.step_valid << 3 | self.measure.gain_valid << 2
                    | self.sequence.run << 1 | state[core.LOCK])
        if paddr == FLAGS:
            return registers.flags
        if paddr == PRESET:
            return registers.preset_tail << 16 | registers.preset_fine << 8 | registers.preset_band
        if paddr == FRACTION:
            return registers.preset_fraction
        if paddr == LOCK_CNT:
            return registers.lock_count
        if paddr == GAINS:
            return registers.ki_shift << 8 | registers.kp_num
        if paddr == RATIO:
            return registers.fine_per_count << 16 | registers.ratio
        if paddr == CODES:
            return self.amplitude.tail_code << 16 | state[core.CODE_R] << 8 | self.band
        if paddr == INTEGRATOR:
            return int(state[core.INTEGRATOR_R])
        if paddr == LOOP_GAIN:
            return self.measure.gain
        if paddr == STEP:
            return self.drift.step
        if paddr == BAND_COUNT:
            return self.search.chosen_count << 16 | self.search.last_count
        return 0

    # ------------------------------------------------------------ rising edge

    def rising_edge(self, pins):
        registers, sequence, amplitude = self.registers, self.sequence, self.amplitude
        search, drift = self.search, self.drift
        state = self.core

        off = sequence.state == OFF
        error_half, _, in_window, saturated = core.tdc_decode(state[core.SAMPLE])
        normal_gear = not state[core.HIGH_GEAR_R] and not state[core.LOW_GEAR_R]
        lock = int(state[core.LOCK])
        run = sequence.run

        # band
        if off:
            band_next = registers.preset_band if registers.preset_mode else 16
        elif sequence.state == SEARCH:
            band_next = search.band
        elif drift.state == SWAP:
            band_next = (self.band + (1 if drift.swap_up else -1)) & 0x1f
        else:
            band_next = self.band

        # other blocks, from the registers before the edge
        following = {
            "sequence":  self.next_sequence(),
            "amplitude": self.next_amplitude(off),
            "search":    self.next_search(off),
            "measure":   self.next_measure(off, run, lock, normal_gear, error_half),
            "drift":     self.next_drift(off, run, lock, normal_gear),
            "registers": self.next_registers(pins, lock, run),
        }

        # lock detection and the core's copies
        self.gains[core.LOCK_COUNT] = registers.lock_count
        core.rising_edge(state, self.gains, bool(run))

        self.tail = amplitude.tail_code
        self.band = band_next
        self.lock_last = lock
        for name, block in following.items():
            setattr(self, name, block)

        self.amp_stage, self.amp_ok_sync = int(pins.amp_ok), self.amp_stage
        self.standby_stage, self.standby_sync = int(pins.standby), self.standby_stage

    def next_sequence(self):
        parameters, registers = self.parameters, self.registers
        old = self.sequence
        standby = self.standby_sync or registers.standby
        state = old.state
        if not registers.enable:
            state = OFF
        elif old.state == OFF:
            state = RELEASE if registers.preset_mode else BIAS
        elif old.state == BIAS:
            if old.count == (parameters.bias_cycles - 1) & 0xff:
                state = AMP_MID
        elif old.state == AMP_MID:
            if self.amplitude.done:
                state = SEARCH
        elif old.state == SEARCH:
            if self.search.done:
                state = AMP_FINAL
        elif old.state == AMP_FINAL:
            if self.amplitude.done:
                state = RELEASE
        elif old.state == RELEASE:
            if old.count == (parameters.div_reset_cycles - 1) & 0xff:
                state = ARM
        elif old.state == ARM:
            state = RUN
        elif old.state == RUN:
            if standby:
                state = STANDBY
        elif old.state == STANDBY:
            if not standby:
                state = WAKE
        elif old.state == WAKE:
            if old.count == (parameters.wake_cycles - 1) & 0xff:
                state = RELEASE
        else:
            state = OFF

        new = copy.copy(old)
        changed = state != old.state
        new.state        = state
        new.count        = 0 if changed else (old.count + 1) & 0xff
        new.amp_start    = int(changed and state in (AMP_MID, AMP_FINAL))
        new.search_start = int(changed and state == SEARCH)
        new.bias_en      = int(state != OFF)
        new.dco_en       = int(state not in (OFF, BIAS, STANDBY))
        new.div_rst      = int(state not in (SEARCH, ARM, RUN))
        new.tdc_arm      = int(state in (RELEASE, ARM, RUN))
        new.out_en       = int(state in (RELEASE, ARM, RUN))
        new.run          = int(state == RUN)
        if state in (STANDBY, WAKE):
            new.keep = 1
        elif state not in (RELEASE, ARM):
            new.keep = 0
        return new

    def next_amplitude(self, off):
        parameters = self.parameters
        old = self.amplitude
        new = copy.copy(old)
        new.done = 0
        new.fail = 0
        if off:
            new.tail_code = self.registers.preset_tail if self.registers.preset_mode \
                else parameters.tail_start
            new.busy = 0
            new.count = 0
        elif self.sequence.amp_start:
            new.tail_code = parameters.tail_start
            new.busy = 1
            new.count = 0
        elif old.busy:
            if old.count != (parameters.amp_settle - 1) & 0xff:
                new.count = (old.count + 1) & 0xff
            elif self.amp_ok_sync:
                new.busy = 0
                new.done = 1
            elif old.tail_code == 31:
                new.busy = 0
                new.done = 1
                new.fail = 1
            else:
                new.tail_code = old.tail_code + 1
                new.count = 0
        return new

    def next_search(self, off):
        parameters = self.parameters
        old = self.search
        new = copy.copy(old)
        new.done = 0
        if off:
            new.busy = 0
            new.window = 0
            return new
        if self.sequence.search_start:
            new.phase = GAP
            new.timer = 0
            new.trial = 0
            new.band = 16
            new.window = 0
            new.busy = 1
            new.fail = 0
            new.fine_preset = MID_FINE
            return new
        if not old.busy:
            return new

        settle_last = (parameters.count_settle - 1) & 0x3ff
        if old.phase == GAP:
            new.timer = (old.timer + 1) & 0x3ff
            if old.timer == settle_last:
                new.phase, new.timer, new.window = OPEN, 0, 1
        elif old.phase == OPEN:
            new.timer = (old.timer + 1) & 0x3ff
            coarse = old.trial < 3
            window_last = ((parameters.coarse_window if coarse else parameters.fine_window) - 1) & 0x3ff
            if old.timer == window_last:
                new.phase, new.timer, new.window = DRAIN, 0, 0
        elif old.phase == DRAIN:
            new.timer = (old.timer + 1) & 0x3ff
            if old.timer == settle_last:
                new.phase, new.timer = DECIDE, 0
        else:
            self.decide(old, new)
        return new

    def decide(self, old, new):
        parameters = self.parameters
        count = self.counter.count
        target = (parameters.coarse_window if old.trial < 3 else parameters.fine_window) & 0xfff
        fast = count >= target
        bit_mask = (0b10000 >> old.trial) & 0x1f
        decided = old.band if fast else old.band & ~bit_mask & 0x1f

        miss_now = abs(count - parameters.fine_window)
        miss_previous = abs(old.previous_count - parameters.fine_window)
        take_now = miss_now < miss_previous or (miss_now == miss_previous
                                                and old.band < old.previous_band)
        if old.trial >= 5 and not take_now:
            chosen_band, chosen = old.previous_band, old.previous_count
        else:
            chosen_band, chosen = old.band, count
        outward_up = old.band > old.previous_band if take_now else old.previous_band > old.band
        outward_open = chosen_band != (31 if outward_up else 0)

        new.last_count = count
        new.previous_band = chosen_band
        new.previous_count = chosen
        new.phase = GAP
        if old.trial < 4:
            new.band = decided | bit_mask >> 1
            new.trial = old.trial + 1
        elif old.trial == 4 and not (fast and old.band == 31):
            new.band = (old.band + 1) & 0x1f if fast else decided
            new.trial = 5
        elif old.trial == 5 and outward_open:
            new.band = chosen_band + 1 if outward_up else chosen_band - 1
            new.trial = 6
        else:
            chosen_error = chosen - parameters.fine_window
            preset = MID_FINE + ((chosen_error * self.registers.fine_per_count) << 8)
            new.band = chosen_band
            new.chosen_count = chosen
            new.busy = 0
            new.done = 1
            new.fail = int(abs(chosen_error) > parameters.miss_count)
            new.fine_preset = min(max(preset, 0), core.FULL)

    def next_measure(self, off, run, lock, normal_gear, error_half):
        parameters = self.parameters
        cycles = parameters.measure_cycles
        shift = measure_shift(cycles)
        old = self.measure
        new = copy.copy(old)
        new.error_last, new.dither_last = error_half, self.dither_sample
        new.gain_fail = 0
        new.load = 0
        if off:
            new.state, new.tried, new.gain_valid = IDLE, 0, 0
            return new
        if not run or not lock:
            new.gain_fail = int(bool(run) and old.state != IDLE)
            new.state, new.tried = IDLE, 0
            return new

        if old.state == IDLE:
            if self.registers.measure_en and normal_gear and not old.gain_valid and not old.tried:
                new.state, new.tried = MEASURE, 1
                new.count, new.lfsr, new.signs, new.sum = 0, MEASURE_SEED, (0, 0, 0, 0, 0), 0
                new.bit_last = 0
        elif old.state == MEASURE:
            # b[n] enters the core as an offset on the falling edge of cycle
            # n, its table on the next one and the code on the one after, so
            # the DCO moves half an LSB for one cycle from the middle of cycle
            # n + 2. Half of that phase step reaches the feedback edge n + 3
            # and the rest edge n + 4. The word of edge k is sampled on its
            # falling edge, decoded for edge k + 1, registered there and
            # summed on k + 2 with the signs of b[k - 3] and b[k - 4]. In the
            # linear test loop (K of 0.15 to 0.4, 65,536 cycles) the
            # correlation of e with each sign reads 0.23 to 0.29 K at those
            # lags, at most 0.03 K at lags 0 to 2, and -0.02 to -0.08 K from
            # lag 5 on, where the loop's own correction arrives.
            # The dither lowers the code by about d quarter steps, so the
            # product takes 2e + d, the error in quarter steps with the
            # dither's known share added back, and the sum reads K N.
            # The second half repeats the first bits inverted, and the sum
            # closes only when the last sign has met both its words, so a
            # constant e adds exactly nothing. The dither still adds a share
            # under a stuck TDC, which stays below the gain floor (21 at the
            # default target) at every dither alignment from 16,384 cycles
            # on (15 at most, 10 over 32,768), but reaches 33 over 8192.
            quarters = 2 * old.error_last + old.dither_last
            signs = old.signs[3] + old.signs[4]
            total = signed(old.sum + signs * quarters, measure_sum_bits(cycles))
            new.sum = total
            new.signs = (self.measure_sign(),) + old.signs[:4]
            new.bit_last = self.measure_bit()
            new.count = (old.count + 1) & ((cycles << 1) - 1)
            new.lfsr = MEASURE_SEED if old.count == cycles // 2 - 1 else lfsr15_next(old.lfsr)
            if old.count == cycles + MEASURE_LAG - 1:
                new.state = ROUND
        elif old.state == ROUND:
            gain = (old.sum + (1 << shift >> 1)) >> shift
            if gain >= gain_floor(parameters):
                new.state = SCALE
                new.divisor = gain & 0xfff
                new.remainder = (parameters.kp_target + (gain >> 1)) & 0x3fff
                new.quotient = 0
            else:
                new.state = IDLE
                new.gain_fail = 1
        elif old.state == SCALE:
            if old.remainder >= old.divisor and old.quotient != 127:
                new.remainder = (old.remainder - old.divisor) & 0x3fff
                new.quotient = old.quotient + 1
            else:
                new.state = IDLE
                new.gain = old.divisor
                new.gain_valid = 1
                new.load = 1
                new.kp_num = old.quotient if old.quotient else 1
                new.ki_shift = self.ki_shift(old.divisor)
        return new

    def ki_shift(self, gain):
        up_one, up_two, down_one, down_two = self.thresholds
        shift = self.parameters.ki_shift
        shift += (gain >= up_one) + (gain >= up_two) - (gain < down_one) - (gain < down_two)
        return min(max(shift, 4), 11)

    def next_drift(self, off, run, lock, normal_gear):
        parameters = self.parameters
        old = self.drift
        new = copy.copy(old)
        new.limit = 0
        new.reject = 0
        new.adjust = 0
        if off:
            new.state, new.step_valid = TRACK, 0
            return new
        if not run:
            new.state = TRACK
            return new

        integrator = int(self.core[core.INTEGRATOR_R])
        fine = integrator >> core.FRACTION
        ready = self.registers.track_en and self.measure.gain_valid and lock and normal_gear
        if old.state == TRACK:
            if ready and fine > parameters.fine_high:
                if self.band == 31:
                    new.limit = 1
                else:
                    new.state, new.swap_up = SWAP, 1
            elif ready and fine < parameters.fine_low:
                if self.band == 0:
                    new.limit = 1
                else:
                    new.state, new.swap_up = SWAP, 0
        elif old.state == SWAP:
            new.state = SETTLE
            new.start_point = integrator
        elif old.state == SETTLE:
            # The gear's restart reaches its copy two edges after the swap, so
            # the copy still shows the normal gear here.
            new.state = RELOCK
        elif old.state == RELOCK:
            if normal_gear:
                new.state = TRACK
                moved = old.start_point - integrator if old.swap_up else integrator - old.start_point
                rounded = (moved + 128) >> 8
                if STEP_MIN <= rounded <= STEP_MAX:
                    new.step = rounded & 0x3ff
                    new.step_valid = 1
                else:
                    new.reject = 1

        # adjust of the swap cycle, the designed or learned step toward the new band's code
        if new.state == SWAP:
            used = old.step if old.step_valid else self.registers.ratio
            new.adjust = -(used << 8) if new.swap_up else used << 8
        return new

    def next_registers(self, pins, lock, run):
        old = self.registers
        new = copy.copy(old)
        write = pins.psel and pins.penable and pins.pwrite
        address, data = pins.paddr & 0x3f, pins.pwdata & 0xffff_ffff
        legal = legal_write(address, data)

        flags_set = ((self.search.done and self.search.fail) * BAND_FAIL
                     | self.amplitude.fail * CAL_FAIL
                     | self.measure.gain_fail * GAIN_FAIL
                     | (self.lock_last and not lock and run) * LOCK_LOST
                     | self.drift.limit * DRIFT_LIMIT
                     | self.drift.reject * STEP_REJECT
                     | (write and not legal) * BAD_WRITE)
        flags_clear = data & 0x7f if write and legal and address == FLAGS else 0
        new.flags = (old.flags & ~flags_clear | flags_set) & 0x7f

        if self.measure.load:
            new.kp_num, new.ki_shift = self.measure.kp_num, self.measure.ki_shift

        if write and legal:
            if address == CONTROL:
                (new.enable, new.preset_mode, new.standby, new.dither_en, new.measure_en,
                 new.track_en) = ((data >> bit) & 1 for bit in range(6))
            elif address == PRESET:
                new.preset_band = data & 0x1f
                new.preset_fine = (data >> 8) & 0x3f
                new.preset_tail = (data >> 16) & 0x1f
            elif address == FRACTION:
                new.preset_fraction = data & 0xfff
            elif address == LOCK_CNT:
                new.lock_count = data & 0xff
            elif address == GAINS:
                new.kp_num = data & 0x7f
                new.ki_shift = (data >> 8) & 0xf
            elif address == RATIO:
                new.ratio = data & 0x3ff
                new.fine_per_count = (data >> 16) & 0xff
        return new

    # ------------------------------------------------------------ one cycle

    def step(self, inputs=None):
        """One reference cycle: its rising edge, its falling edge and its clk_fb edges.

        Returns the outputs as they stand after the falling edge, with prdata
        for this cycle's bus.
        """
        self.edge()
        self.drive(Inputs() if inputs is None else inputs)
        return self.fall()

    def edge(self):
        """Rising edge that opens a cycle, on the pins driven in the cycle before."""
        if self.rst_n and self.reset_n:
            self.rising_edge(self.pending)
        elif self.rst_n:
            self.reset_stage, self.reset_n = 1, self.reset_stage
        return self.outputs(self.pending)

    def drive(self, pins):
        """Pins of the present cycle. rst_n acts at once; the rest wait for the next edge."""
        check(pins)
        self.rst_n = int(pins.rst_n)
        if not self.rst_n:
            self.reset()
        self.pending = copy.copy(pins)

    def fall(self):
        """Falling edge, which runs the loop core and samples tdc_q, then the cycle's clk_fb edges."""
        pins = self.pending
        if self.reset_n:
            self.falling_edge(pins.tdc_q)
            self.feedback(pins.fb_edges)
        return self.outputs(pins)

    def falling_edge(self, word):
        """The loop core's falling edge, its boundary registers taking the rising domain as it stands."""
        registers, sequence, measure, drift = self.registers, self.sequence, self.measure, self.drift
        self.gains[core.KP_NUM] = registers.kp_num
        self.gains[core.KI_SHIFT] = registers.ki_shift
        restart = drift.state == SWAP or self.lock_lost()
        core.falling_edge(self.core, self.gains, word, bool(registers.dither_en or self.measure_active()),
                          bool(sequence.run), bool(sequence.keep), restart, bool(measure.gain_valid),
                          drift.adjust, self.measure_perturb(), self.start_fine(), self.band)

    def feedback(self, edges):
        """clk_fb edges of the present cycle, counted in the feedback domain."""
        if self.reset_n:
            for _ in range(edges):
                self.counter.edge(self.search.window)

    def lock_lost(self):
        return bool(self.lock_last and not self.core[core.LOCK] and self.sequence.run)

    def outputs(self, pins):
        sequence = self.sequence
        state = self.core
        coarse, segments = core.code_map(state[core.LINE_BAND], state[core.CODE])
        return {
            "coarse_th":  int(coarse),
            "fine_seg":   int(segments),
            "tail":       self.tail,
            "tail_fast":  1 - int(state[core.LOCK]),
            "tdc_dither": int(state[core.DITHER]),
            "bias_en":    sequence.bias_en,
            "dco_en":     sequence.dco_en,
            "div_rst":    sequence.div_rst,
            "tdc_arm":    sequence.tdc_arm,
            "out_en":     sequence.out_en,
            "lock":       int(state[core.LOCK]),
            "band_fail":  self.registers.flags & 1,
            "cal_fail":   (self.registers.flags >> 1) & 1,
            "prdata":     self.prdata(pins.psel, pins.paddr & 0x3f),
            "pready":     1,
        }

    # ------------------------------------------------------------ views

    @property
    def state(self):
        return self.sequence.state

    @property
    def fine_code(self):
        return int(self.core[core.CODE])

    @property
    def integrator(self):
        return int(self.core[core.INTEGRATOR])

    @property
    def dither_sample(self):
        return int(self.core[core.DITHER_SAMPLE])

    @property
    def coarse_th(self):
        return (1 << int(self.core[core.LINE_BAND])) - 1

    @property
    def fine_seg(self):
        return int(core.code_map(0, self.core[core.CODE])[1])


def measure_offsets(parameters=None):
    """perturb of every cycle of one gain measurement, from its first count to ROUND.

    The measurement block is stepped as in a locked loop in normal gear, so
    the sequence is the one the core's offset input takes.
    """
    twin = Controller(parameters)
    twin.registers.measure_en = 1
    twin.measure = twin.next_measure(False, 1, 1, True, 0)
    offsets = []
    while twin.measure.state == MEASURE:
        offsets.append(twin.measure_perturb())
        twin.measure = twin.next_measure(False, 1, 1, True, 0)
    return np.array(offsets, dtype=np.int64)


def check(pins):
    limits = {"tdc_q": 0xff, "amp_ok": 1, "standby": 1, "rst_n": 1, "psel": 1, "penable": 1,
              "pwrite": 1, "paddr": 0x3f, "pwdata": 0xffff_ffff}
    for name, top in limits.items():
        value = getattr(pins, name)
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ValueError(f"input {name} = {value!r} is not a {top.bit_length()}-bit value")
    if not isinstance(pins.fb_edges, (int, np.integer)) or not 0 <= pins.fb_edges <= 64:
        raise ValueError(f"fb_edges = {pins.fb_edges!r} is not a count of 0 to 64 edges")
