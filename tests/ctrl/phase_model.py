# ----------------------------------------------------------------------------
# phase_model.py -- cycle model of DCO, divider and TDC
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

F0               = 3.2e9
REFERENCE_PERIOD = 10e-9
DIVIDE           = 32
TDC_ONES         = 8
FINE_CODES       = 64


@dataclass(frozen=True)
class Corner:
    name:     str
    tdc_step: float     # s
    fine_lsb: float     # Hz


# Schematic figures of the TDC and DCO benches
CORNERS = {
    "tt": Corner("tt", 9.49e-12, 0.81e6),
    "ss": Corner("ss", 11.54e-12, 0.89e6),
    "ff": Corner("ff", 8.60e-12, 0.71e6),
}


# ---------------------------------------------------------------- port codes

def thermometer(ones):
    if not 0 <= ones <= TDC_ONES:
        raise ValueError(f"{ones} ones do not fit the TDC")
    return (1 << ones) - 1


def fine_code(lines):
    """Fine code from the ten fine_seg lines: three binary, seven of eight."""
    if not 0 <= lines < 1 << 10:
        raise ValueError(f"fine_seg {lines:#x} is not a 10-bit word")
    eighths = lines >> 3
    if eighths & (eighths + 1):
        raise ValueError(f"fine_seg {lines:#x} is not a thermometer above bit 3")
    return 8 * bin(eighths).count("1") + (lines & 7)


# ---------------------------------------------------------------- loop

class PhaseModel:
    """Feedback edge minus reference edge, one value a reference cycle.

    The DCO runs at F0 for the non-integer fine code lock_code and each fine
    code above it lowers the frequency by one fine LSB.
    """

    def __init__(self, corner, start_error, lock_code):
        if not 0 <= lock_code <= FINE_CODES - 1:
            raise ValueError(f"lock code {lock_code} lies off the fine range")
        if not math.isfinite(start_error):
            raise ValueError("start error is not finite")
        self.corner = corner
        self.error = float(start_error)
        self.lock_code = float(lock_code)

    def tdc_ones(self, dither):
        """Number of ones for the present error.

        Threshold j sits at (j - 3) steps, so zero error lies on the 3/4
        threshold. The dither delays the reference by a quarter step a unit,
        which raises every threshold by as much.
        """
        if dither not in (0, 1, 2, 3):
            raise ValueError(f"dither {dither} is not a 2-bit value")
        position = self.error / self.corner.tdc_step - dither / 4
        return sum(1 for index in range(TDC_ONES) if position >= index - 3)

    def frequency(self, code, lock_code):
        if not 0 <= code <= FINE_CODES - 1:
            raise ValueError(f"fine code {code} lies off the fine range")
        return F0 - self.corner.fine_lsb * (code - lock_code)

    def advance(self, code, later=None, later_lock_code=None):
        """Move to the next reference edge.

        The DCO runs at code up to the falling reference edge and at later
        (code if None) after it, where the controller's code lines change.
        later_lock_code moves the lock code for the second half, as a coarse
        step does.
        """
        later = code if later is None else later
        later_lock_code = self.lock_code if later_lock_code is None else later_lock_code
        first = self.frequency(code, self.lock_code)
        second = self.frequency(later, later_lock_code)
        half = REFERENCE_PERIOD / 2
        cycles_done = first * (half - self.error)
        self.error = (DIVIDE - cycles_done) / second - half
        return self.error


# ---------------------------------------------------------------- starts

def start_phases(count, span=60e-12):
    """count start errors spread evenly over -span ... +span."""
    if count < 2:
        raise ValueError("at least two starts are needed to span the range")
    return [-span + 2 * span * index / (count - 1) for index in range(count)]


def preset(lock_code, offset):
    """preset_fine and preset_fraction for an integrator offset LSB from lock_code."""
    value = round((lock_code + offset) * 4096)
    if not 0 <= value < FINE_CODES * 4096:
        raise ValueError(f"preset {value / 4096:.3f} lies off the fine range")
    return value >> 12, value & 0xfff


# ---------------------------------------------------------------- statistics

def percentile(values, fraction):
    """Nearest-rank percentile: the smallest value with fraction of all at or below it."""
    if not values:
        raise ValueError("no values")
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction {fraction} lies outside (0, 1]")
    ordered = sorted(values)
    return ordered[math.ceil(fraction * len(ordered)) - 1]


def distribution(values):
    if not values:
        raise ValueError("no values")
    return {
        "min":    min(values),
        "median": percentile(values, 0.5),
        "p90":    percentile(values, 0.9),
        "max":    max(values),
    }


def lock_summary(records):
    """Lock cycles of the starts that locked and held, and every other start as a miss."""
    if not records:
        raise ValueError("no starts")
    held, misses = [], []
    for record in records:
        rose, fell = record["lock_cycle"], record["lost_cycle"]
        if rose is not None and fell is None:
            held.append(rose)
        else:
            misses.append(record)
    return held, misses


def miss_text(record, cycles):
    where = (f"start {record['start']:3d} at {record['start_error_ps']:+6.1f} ps, "
             f"{record['offset_lsb']:+.2f} LSB")
    if record["lock_cycle"] is None:
        return f"{where}: no lock in {cycles} cycles"
    return f"{where}: locked in cycle {record['lock_cycle']}, lost in cycle {record['lost_cycle']}"
