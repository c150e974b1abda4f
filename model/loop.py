# ----------------------------------------------------------------------------
# loop.py -- edge-by-edge model of the locked loop
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from numba import njit

from model import controller as ctrl
from model.blocks import DIVIDE, TDC_LINES

REFERENCE_PERIOD = 10e-9
F_TARGET         = 3.2e9
# The fine code reaches the bank a flop's clock-to-output (100 ps in the
# co-simulated loop) and a 2 kOhm line (about 50 ps, estimated) after the edge.
CODE_DELAY       = 150e-12

# ---------------------------------------------------------------- DCO state slots
REMAINING = 0           # DCO cycles to the next counted edge, at the cursor
CURSOR    = 1           # s, time up to which the DCO has run
FB_LAST   = 2           # s, the three latest feedback edges
FB_MIDDLE = 3
FB_FIRST  = 4
DCO_SIZE  = 5


# ---------------------------------------------------------------- one cycle

@njit(cache=False)
def dco_term(coefficients, row, temperature):
    return coefficients[row, 0] + temperature * (coefficients[row, 1] + temperature * coefficients[row, 2])


@njit(cache=False)
def dco_frequency(coefficients, band, fine, temperature):
    """blocks.DcoTable at an integer fine code: rows a, b, then c0 to c3 of the fine lines."""
    bank = (dco_term(coefficients, 2, temperature) * (fine & 1)
            + dco_term(coefficients, 3, temperature) * ((fine >> 1) & 1)
            + dco_term(coefficients, 4, temperature) * ((fine >> 2) & 1)
            + dco_term(coefficients, 5, temperature) * (fine >> 3))
    return 1.0 / np.sqrt(dco_term(coefficients, 0, temperature) + dco_term(coefficients, 1, temperature) * band
                         + bank)


@njit(cache=False)
def run_dco(dco, stop, frequency, extra_cycles, latency):
    """Run the DCO from its cursor to stop, recording every feedback edge.

    extra_cycles is the phase noise of the interval, spread evenly over it.
    """
    span = stop - dco[CURSOR]
    rate = frequency + extra_cycles / span
    available = rate * span
    while dco[REMAINING] <= available:
        edge = dco[CURSOR] + dco[REMAINING] / rate
        dco[FB_FIRST] = dco[FB_MIDDLE]
        dco[FB_MIDDLE] = dco[FB_LAST]
        dco[FB_LAST] = edge + latency
        available -= dco[REMAINING]
        dco[CURSOR] = edge
        dco[REMAINING] = DIVIDE
    dco[REMAINING] -= available
    dco[CURSOR] = stop


@njit(cache=False)
def nearest_edge(dco, reference):
    best = dco[FB_LAST]
    for slot in (FB_MIDDLE, FB_FIRST):
        if abs(dco[slot] - reference) < abs(best - reference):
            best = dco[slot]
    return best - reference


@njit(cache=False)
def tdc_word(error, thresholds, dither_step, dither):
    word = 0
    for line in range(TDC_LINES):
        if error > thresholds[line] + dither * dither_step:
            word |= 1 << line
    return word


@njit(cache=False)
def step_cycles(controller, dco, gains, coefficients, thresholds, dither_step, latency,
                ref_times, temperatures, noise, offsets, run, dither_enable, measured,
                errors, ones, fine, lock):
    """Step len(temperatures) reference cycles. ref_times holds one edge more.

    The code of each falling edge reaches the DCO CODE_DELAY after it, so the
    DCO runs up to the next falling edge on the code it has. offsets holds the
    gain measurement's perturb of each cycle, which its falling edge captures.
    """
    for cycle in range(len(temperatures)):
        ctrl.rising_edge(controller, gains, run)
        falling = 0.5 * (ref_times[cycle] + ref_times[cycle + 1])
        frequency = dco_frequency(coefficients, controller[ctrl.LINE_BAND], controller[ctrl.CODE],
                                  temperatures[cycle])
        run_dco(dco, falling + CODE_DELAY, frequency, noise[cycle], latency)

        error = nearest_edge(dco, ref_times[cycle])
        word = tdc_word(error, thresholds, dither_step, controller[ctrl.DITHER])
        code = ctrl.falling_edge(controller, gains, word, dither_enable, run, False, False, measured,
                                 0, offsets[cycle])

        errors[cycle] = error
        count = 0
        for line in range(TDC_LINES):
            count += (word >> line) & 1
        ones[cycle] = count
        fine[cycle] = code
        lock[cycle] = controller[ctrl.LOCK]


# ---------------------------------------------------------------- state

@dataclass
class LoopState:
    controller: np.ndarray
    dco:        np.ndarray
    cycle:      int          # reference edges stepped so far

    def copy(self):
        return LoopState(self.controller.copy(), self.dco.copy(), self.cycle)


@dataclass(frozen=True)
class Trace:
    """One entry a reference cycle."""
    errors: np.ndarray       # s, fb - ref at the TDC pins
    ones:   np.ndarray       # TDC code
    fine:   np.ndarray       # fine code applied from this cycle's falling edge
    lock:   np.ndarray
    ref:    np.ndarray       # s, reference edges


class LoopModel:
    """The loop round one controller core. measured is gain_valid, which sets the high gear's gains."""

    def __init__(self, blocks, gains, measured=False):
        self.blocks = blocks
        self.gains = gains.array()
        self.measured = bool(measured)
        self.coefficients = blocks.dco.packed()
        self.thresholds = np.ascontiguousarray(blocks.tdc.thresholds, dtype=np.float64)

    def frequency(self, band, fine, temperature):
        return float(dco_frequency(self.coefficients, band, fine, temperature))

    def start(self, band, fine, fraction, start_error, temperature=None, gear="high", sample=None,
              run=True):
        """State at a reference edge (time zero) with the loop about to run from preset codes.

        The feedback edge of that reference edge lies start_error after it,
        and the DCO has run at the preset code before it. The core's run is
        already high, so its first falling edge answers sample, the word of
        the edge before (by default the word of start_error). With run False
        the core holds the preset instead.
        """
        temperature = self.blocks.temperature if temperature is None else temperature
        controller = ctrl.preset_state(band, fine, fraction, gains=self.gains)
        if gear == "normal":
            controller[ctrl.HIGH_GEAR] = 0
        elif gear != "high":
            raise ValueError(f"unknown gear {gear!r}")
        ctrl.prime(controller, self.gains, run, self.measured)
        controller[ctrl.SAMPLE] = tdc_word(start_error, self.thresholds, self.blocks.tdc.dither_step, 0) \
            if sample is None else sample
        frequency = self.frequency(band, fine, temperature)
        latency = self.blocks.divider.latency
        dco = np.zeros(DCO_SIZE)
        dco[CURSOR] = CODE_DELAY
        counted = start_error - latency
        for slot, back in ((FB_LAST, 0), (FB_MIDDLE, 1), (FB_FIRST, 2)):
            dco[slot] = start_error - back * DIVIDE / frequency
        if counted > CODE_DELAY:
            # The edge is still ahead of the cursor, so the last recorded edge is the one before.
            dco[REMAINING] = (counted - CODE_DELAY) * frequency
            for slot in (FB_LAST, FB_MIDDLE, FB_FIRST):
                dco[slot] -= DIVIDE / frequency
        else:
            dco[REMAINING] = DIVIDE - (CODE_DELAY - counted) * frequency
        return LoopState(controller, dco, 0)

    def step(self, state, cycles, temperatures=None, noise=None, ref_times=None,
             run=True, dither=True, offsets=None):
        """Step cycles reference edges from state, which is updated in place.

        temperatures (C), noise (DCO cycles of phase) and offsets (the gain
        measurement's perturb, -1, 0 or +1 half LSB) are given a cycle;
        ref_times holds cycles + 1 edges and defaults to the ideal reference.
        """
        if temperatures is None:
            temperatures = np.full(cycles, float(self.blocks.temperature))
        if noise is None:
            noise = np.zeros(cycles)
        if offsets is None:
            offsets = np.zeros(cycles, dtype=np.int64)
        offsets = np.asarray(offsets)
        if offsets.shape != (cycles,) or not np.all(np.isin(offsets, (-1, 0, 1))):
            raise ValueError("offsets need one perturb of -1, 0 or +1 a cycle")
        offsets = np.ascontiguousarray(offsets, dtype=np.int64)
        if ref_times is None:
            ref_times = (state.cycle + np.arange(cycles + 1)) * REFERENCE_PERIOD
        temperatures = np.ascontiguousarray(temperatures, dtype=np.float64)
        noise = np.ascontiguousarray(noise, dtype=np.float64)
        ref_times = np.ascontiguousarray(ref_times, dtype=np.float64)
        if len(temperatures) != cycles or len(noise) != cycles or len(ref_times) != cycles + 1:
            raise ValueError("temperatures and noise need one value a cycle, ref_times one more")
        if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(noise))
                and np.all(np.isfinite(ref_times))):
            raise ValueError("a per-cycle input is not finite")

        errors = np.zeros(cycles)
        ones = np.zeros(cycles, dtype=np.int64)
        fine = np.zeros(cycles, dtype=np.int64)
        lock = np.zeros(cycles, dtype=np.int64)
        step_cycles(state.controller, state.dco, self.gains, self.coefficients, self.thresholds,
                    float(self.blocks.tdc.dither_step), float(self.blocks.divider.latency),
                    ref_times, temperatures, noise, offsets, bool(run), bool(dither), self.measured,
                    errors, ones, fine, lock)
        state.cycle += cycles
        return Trace(errors, ones, fine, lock, ref_times[:-1])


# ---------------------------------------------------------------- uses

def run_from_codes(model, band, fine, fraction, start_error, cycles, gear="normal", dither=True,
                   temperature=None):
    """Phase error (s) and fine code of each cycle from preset codes and a start phase error."""
    state = model.start(band, fine, fraction, start_error, temperature, gear)
    trace = model.step(state, cycles, dither=dither)
    return trace.errors, trace.fine


def phase_noise_cycles(noise, cycles, seed, period=REFERENCE_PERIOD):
    """Seeded DCO phase, in carrier cycles gained in each reference cycle.

    White FM is a random walk with 2 pi^2 white T of variance a cycle, which
    gives white / f^2 one-sided. Flicker FM is shaped in frequency over the
    record, with its lowest bin at 1 / (cycles T).
    """
    generator = np.random.default_rng(seed)
    steps = generator.standard_normal(cycles) * np.sqrt(2 * np.pi ** 2 * noise.white * period)
    if noise.flicker > 0:
        bins = np.fft.rfftfreq(cycles, period)
        density = np.zeros_like(bins)
        density[1:] = noise.flicker / bins[1:] ** 3
        scale = np.sqrt(cycles * density / period / 2 / 2)
        spectrum = scale * (generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins)))
        flicker = np.fft.irfft(spectrum, cycles)
        steps += np.diff(flicker, prepend=flicker[0])
    return steps / (2 * np.pi)


def reference_tone(cycles, amplitude, frequency, first=0, period=REFERENCE_PERIOD):
    """Reference edges with a sinusoidal phase tone, one edge more than cycles."""
    index = first + np.arange(cycles + 1)
    return index * period + amplitude * np.sin(2 * np.pi * frequency * index * period)
