# ----------------------------------------------------------------------------
# isf.py -- kick phase shifts, bias points and .noise tables
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasurementError, crossings

MIN_SEGMENT_EDGES = 4


# ---------------------------------------------------------------- zero crossings

def counted_edges(time, value, start=0.0):
    """Zero crossings after start of a differential clock, in half cycles from the first rise.

    Every crossing must alternate with the one before it, so a missing or
    extra edge fails rather than shifting the count.
    """
    rises = crossings(time, value, 0.0, "rise")
    falls = crossings(time, value, 0.0, "fall")
    rises, falls = rises[rises > start], falls[falls > start]
    if len(rises) < 2 or len(falls) < 2:
        raise MeasurementError("fewer than two rising and two falling zero crossings")
    falls = falls[falls > rises[0]]
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(edges)
    edges, rising = edges[order], rising[order]
    if np.any(rising[1:] == rising[:-1]):
        raise MeasurementError("zero crossings do not alternate between rise and fall")
    return edges, np.arange(len(edges)) / 2.0, rising


RELAXATION = np.geomspace(0.3e-9, 10e-9, 16)


@dataclass(frozen=True)
class KickFit:
    period: float           # s, mean over the reference run
    shifts: np.ndarray      # s, lasting advance of the edges after each kick
    phases: np.ndarray      # rad, phase of the oscillator at each kick
    relaxation: float       # s, time constant of the amplitude's return
    residual: float         # s rms, kept edges against the fit

    @property
    def phase_shifts(self):
        return 2 * math.pi * self.shifts / self.period


def kick_shifts(time, value, reference_time, reference_value, kick_times, recovery, start=0.0,
                relaxation=RELAXATION):
    """Lasting phase shift of every kick against the unkicked reference run.

    Edges of both runs are counted from start, and the kicked run's edges
    less the reference's give the delay. After each kick the delay settles
    to its lasting value along one exponential, as the amplitude returns and
    drags the phase with it. The fit takes every kick's step and tail at
    once, with the time constant that fits best, so the tails of close kicks
    may overlap. The reference takes out the slow settling of the bias and
    the integration's own phase error, which would otherwise pass for a
    shift of every kick.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= 0) or kick_times[0] <= start:
        raise MeasurementError("kick times must rise and follow the start of the count")
    edges, count, _ = counted_edges(time, value, start)
    reference, _, _ = counted_edges(reference_time, reference_value, start)
    length = min(len(edges), len(reference))
    edges, count, reference = edges[:length], count[:length], reference[:length]
    period = 2 * (reference[-1] - reference[0]) / (length - 1)
    delay = edges - reference
    if np.any(np.abs(delay) > period / 4):
        raise MeasurementError("the kicked run's edges leave the reference's by over a quarter cycle")
    if kick_times[-1] >= edges[-1]:
        raise MeasurementError("a kick comes after the last counted edge")

    # Edges kept clear of each kick's own disturbance
    keep = np.ones(length, bool)
    for kick in kick_times:
        keep &= ~((edges > kick - recovery / 20) & (edges < kick + recovery))
    segment = np.searchsorted(kick_times, edges)
    for index in range(len(kick_times) + 1):
        kept = np.count_nonzero(keep & (segment == index))
        if kept < MIN_SEGMENT_EDGES:
            low = start if index == 0 else kick_times[index - 1]
            raise MeasurementError(f"only {kept} settled edges in the segment after {low:.4e} s")

    # Steps and tails, best time constant
    best = None
    for constant in relaxation:
        columns = [np.ones(length)]
        for kick in kick_times:
            after = edges > kick
            columns += [-after.astype(float), after * np.exp(-np.clip(edges - kick, 0, None) / constant)]
        matrix = np.stack(columns, axis=1)[keep]
        solution, *_ = np.linalg.lstsq(matrix, delay[keep], rcond=None)
        residual = float(np.sqrt(np.mean((matrix @ solution - delay[keep]) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, constant, solution[1::2])
    residual, constant, shifts = best

    # Phase at each kick from the kicked run's own count, rises at whole cycles
    phases = 2 * math.pi * np.mod(np.interp(kick_times, edges, count), 1.0)
    return KickFit(period, shifts, phases, constant, residual)


# ---------------------------------------------------------------- bias points

def sample_cycle(table, columns, phases, start, stop):
    """Node voltages at the given phases of the last whole cycle in (start, stop).

    Phase zero is a rising zero crossing of v(p1) - v(p2).
    """
    for name in ["time", "v(p1)", "v(p2)"] + list(columns):
        if name not in table:
            raise MeasurementError(f"no column {name}")
    time = table["time"]
    rises = crossings(time, table["v(p1)"] - table["v(p2)"], 0.0, "rise")
    rises = rises[(rises > start) & (rises < stop)]
    if len(rises) < 3:
        raise MeasurementError(f"fewer than three cycles between {start:.4e} and {stop:.4e} s")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    times = rises[-2] + np.asarray(phases) / (2 * math.pi) * period
    points = [{name: float(np.interp(at, time, table[name])) for name in columns} for at in times]
    return period, rises[-2], points


# ---------------------------------------------------------------- .noise tables

class NoiseTable(dict):
    """Noise vectors by name, with the devices whose channel noise ngspice gave as non-finite."""

    def __init__(self, vectors, left_out=()):
        super().__init__(vectors)
        self.left_out = tuple(left_out)


def read_noise_raw(path):
    """Vectors of an ngspice ASCII raw file, by name.

    ngspice 45 gives NaN for the channel noise (.id) of a switch held at
    Vds = 0, as the bank switches that are on at ff, and leaves it out of the
    device's and the output's totals. Such a device is named in left_out,
    and any other non-finite value fails.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    fields = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: no variable or point count") from error
    if fields.get("Flags", "real") != "real" or count < 2 or points < 1:
        raise MeasurementError(f"{path}: not a real table with data")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise MeasurementError(f"{path}: garbled variable line {line!r}")
        names.append(words[1])
    if len(names) != count or index + 1 + count >= len(lines) \
            or not lines[index + 1 + count].startswith("Values:"):
        raise MeasurementError(f"{path}: variable list cut short")
    words = " ".join(lines[index + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(words)} values for {points} points of {count}")
    try:
        data = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed value ({error})") from error
    if np.any(data[:, 0] != np.arange(points)):
        raise MeasurementError(f"{path}: point index out of order")
    finite = np.all(np.isfinite(data[:, 1:]), axis=0)
    left_out = []
    for column in np.nonzero(~finite)[0]:
        name = names[column]
        if not (name.startswith("onoise.m.") and name.endswith(".id")):
            raise MeasurementError(f"{path}: {name} is not finite")
        left_out.append(name[len("onoise.m."):-len(".id")])
    return NoiseTable({name: data[:, column + 1] for column, name in enumerate(names) if finite[column]},
                      left_out)


def device_density(vectors, device):
    """Output noise power density of one device (A^2/Hz), whole and 1/f part."""
    if any(name.startswith(f"{device}.") for name in getattr(vectors, "left_out", ())):
        raise MeasurementError(f"ngspice gave no finite channel noise for {device}")
    name = next((key for key in vectors if key.startswith(f"onoise.m.{device}.")
                 and key.count(".") == device.count(".") + 3), None)
    if name is None:
        raise MeasurementError(f"no noise contribution of {device}")
    flicker = vectors.get(f"{name}.1overf")
    if flicker is None:
        raise MeasurementError(f"no 1/f contribution of {device}")
    return vectors[name] ** 2, flicker ** 2


def flicker_sum(vectors, exclude=()):
    """Power density of every 1/f generator, less the excluded devices."""
    total = None
    for name, value in vectors.items():
        if not (name.endswith(".1overf") or name.endswith("_1overf")):
            continue
        if any(name.startswith(f"onoise.m.{device}.") for device in exclude):
            continue
        total = value ** 2 if total is None else total + value ** 2
    if total is None:
        raise MeasurementError("no 1/f generator in the noise table")
    return total
