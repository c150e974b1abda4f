# ----------------------------------------------------------------------------
# model.py -- loop bandwidth, jitter and sequence timing
# ----------------------------------------------------------------------------
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError

NOISE_BINS   = (2, 3, 4, 5, 6)    # bins either side that estimate the noise under a tone
LEAST_TONE   = 0.1                # drive tone amplitude over its rms that counts as a tone
SIGN_LIMIT   = 45.0               # degrees off zero of the lowest tone
FIT_SPAN     = 8.0                # loop gain searched from nominal / FIT_SPAN to nominal * FIT_SPAN
FIT_POINTS   = 61
FIT_ROUNDS   = 30                 # golden-section rounds about the best grid point
FIT_MISFIT   = 0.1                # rms misfit of a unit step response that still counts as a fit
LINEAR_GRID  = np.geomspace(1e-4, 0.49, 600)   # of the reference frequency
LIMITS       = Path(__file__).resolve().parents[1] / "signoff" / "foscholder.limits.toml"
TITLE        = "Loop bandwidth at ff over the TDC mismatch draws"
DRAW_LINE    = re.compile(r"tdc draw (\S+): step ([\d.]+) ps, INL ([\d.]+) LSB, zero ([-\d.]+) ps, "
                          r"Kp (\d+)/64, Ki 2\^-(\d+), bandwidth ([\d.]+) MHz, peaking ([\d.]+) dB")


class NotSettled(MeasurementError):
    """The record ends before the series settles, so only a lower bound is known."""

    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


def _series(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasurementError(f"{name} is not a series of samples")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a non-finite sample")
    return values


def _component(values, frequency, period):
    index = np.arange(len(values))
    return np.sum(values * np.exp(-2j * np.pi * frequency * period * index)) * 2 / len(values)


# ---------------------------------------------------------------- transfer

def tone_response(drive, response, frequency, period):
    """Complex response over drive at a tone, by correlation, and its noise.

    Both series are sampled once a period and must hold a whole number of
    tone cycles. The noise is the rms of the response a few bins either side,
    over the drive's tone amplitude.
    """
    drive = _series("drive", drive)
    response = _series("response", response)
    if len(drive) != len(response):
        raise MeasurementError(f"drive has {len(drive)} samples, response {len(response)}")
    cycles = frequency * period * len(drive)
    if not 0 < frequency < 0.5 / period:
        raise MeasurementError(f"tone at {frequency:g} Hz lies outside 0 to Nyquist")
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 2:
        raise MeasurementError(f"the record holds {cycles:.4g} tone cycles, not a whole number of 2 or more")

    drive = drive - np.mean(drive)
    response = response - np.mean(response)
    tone = _component(drive, frequency, period)
    rms = np.std(drive)
    if rms == 0 or abs(tone) < LEAST_TONE * np.sqrt(2) * rms:
        raise MeasurementError(f"the drive holds no tone at {frequency:g} Hz")

    bin_width = 1 / (period * len(drive))
    neighbours = [_component(response, frequency + side * offset * bin_width, period)
                  for offset in NOISE_BINS for side in (-1, 1)
                  if 0 < frequency + side * offset * bin_width < 0.5 / period]
    noise = float(np.sqrt(np.mean(np.abs(neighbours) ** 2)) / abs(tone)) if neighbours else np.inf
    return _component(response, frequency, period) / tone, noise


def bandwidth_and_peaking(frequencies, responses):
    """-3 dB frequency and peaking (dB) of a closed-loop transfer from its tone sweep.

    The lowest tone must read in phase with the drive. The bandwidth is the
    first fall below -3 dB, interpolated in dB against log frequency. Peaking
    is the highest rise above 0 dB, and an overdamped loop reads 0.
    """
    frequencies = _series("frequencies", frequencies)
    responses = np.asarray(responses, dtype=complex)
    if responses.shape != frequencies.shape:
        raise MeasurementError("one response is needed a tone frequency")
    if not np.all(np.isfinite(responses)) or np.any(frequencies <= 0):
        raise MeasurementError("a tone frequency or response is not finite and positive")
    order = np.argsort(frequencies)
    frequencies, responses = frequencies[order], responses[order]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("a tone frequency is repeated")

    angle = np.degrees(np.angle(responses[0]))
    if abs(angle) > SIGN_LIMIT:
        raise MeasurementError(f"the lowest tone reads {angle:.0f} degrees from the drive, a sign is swapped")
    gain_db = 20 * np.log10(np.maximum(np.abs(responses), 1e-30))
    if gain_db[0] < -3:
        raise MeasurementError(f"the lowest tone already reads {gain_db[0]:.1f} dB")

    below = np.nonzero(gain_db < -3)[0]
    if len(below) == 0:
        raise MeasurementError(f"the response stays above -3 dB up to {frequencies[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    share = (-3 - gain_db[lower]) / (gain_db[upper] - gain_db[lower])
    logs = np.log(frequencies[[lower, upper]])
    bandwidth = float(np.exp(logs[0] + share * (logs[1] - logs[0])))
    peaking = float(max(0.0, np.max(gain_db)))
    return bandwidth, peaking


# ---------------------------------------------------------------- linear loop

def linear_transfer(frequencies, gain, kp, ki, share, period):
    """Closed-loop transfer of the linearised falling-edge loop at frequencies (Hz).

    Phases are in TDC steps. The core sets code n from the TDC error of edge
    n - 1, with Kp and Ki in fine codes a TDC step. Edge n + 1 sees code n over
    (1 - share) of the cycle and code n - 1 over share, and gain is the TDC
    steps that one fine code moves the feedback edge in a cycle.
    """
    inverse = np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float) * period)
    core = inverse * (kp + ki / (1 - inverse))
    open_loop = gain * (share * inverse + 1 - share) * inverse / (1 - inverse) * core
    return open_loop / (1 + open_loop)


def linear_stable(gain, kp, ki, share):
    """Whether every pole of the closed linear loop lies inside the unit circle."""
    # z^2 (z - 1)^2 + gain ((1 - share) z + share) ((kp + ki) z - kp) = 0
    feedback = gain * np.polymul([1 - share, share], [kp + ki, -kp])
    poles = np.roots(np.polyadd([1.0, -2.0, 1.0, 0.0, 0.0], feedback))
    return bool(np.all(np.abs(poles) < 1))


def linear_bandwidth_and_peaking(gain, kp, ki, share, period):
    """Bandwidth (Hz) and peaking (dB) of the linearised loop, read as from a dense tone sweep."""
    if not linear_stable(gain, kp, ki, share):
        raise MeasurementError(f"the linear loop is unstable at a loop gain of {gain:.4g}")
    frequencies = LINEAR_GRID / period
    return bandwidth_and_peaking(frequencies, linear_transfer(frequencies, gain, kp, ki, share, period))


def step_from_square(response, amplitude, half):
    """Unit step response from a square reference phase drive, averaged over its steps up and down.

    The drive steps up by amplitude at cycle 0 and back down at half, with a
    period of 2 half over the whole record. Offsets and even-order errors
    cancel between the two steps.
    """
    response = _series("response", response)
    if half < 2 or len(response) % (2 * half) or not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError(f"{len(response)} samples do not hold whole periods of 2 x {half} cycles "
                               f"of a positive step {amplitude}")
    folded = response.reshape(-1, 2 * half).mean(axis=0)
    return ((folded[:half] - folded[half:]) / amplitude + 1) / 2


def linear_square_step(gain, kp, ki, share, half):
    """Unit step response that step_from_square reads from the stable linear loop under its square drive.

    The steps follow each other every half cycles, so the integral path's
    slow tail of one step still lies under the next. The periodic response
    is built from the drive's harmonics through the loop's transfer.
    """
    drive = np.concatenate([np.ones(half), np.zeros(half)])
    harmonics = np.fft.rfftfreq(2 * half)
    transfer = np.ones(len(harmonics), dtype=complex)
    transfer[1:] = linear_transfer(harmonics[1:], gain, kp, ki, share, 1.0)
    return step_from_square(np.fft.irfft(np.fft.rfft(drive) * transfer, 2 * half), 1.0, half)


def fit_loop_gain(step, nominal, kp, ki, share):
    """Loop gain at which the linear loop fits step, a unit step response read by step_from_square.

    A log grid about nominal is searched first by least squares, then the
    best point by golden section. A best fit at either end of the grid, or
    one that misses step by more than FIT_MISFIT rms, fails.
    """
    step = _series("step response", step)
    for name, value in (("nominal gain", nominal), ("Kp", kp), ("Ki", ki)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} {value} is not finite and positive")
    if not 0 <= share <= 1:
        raise MeasurementError(f"code share {share} lies outside 0 to 1")

    def misfit(logarithm):
        gain = math.exp(logarithm)
        if not linear_stable(gain, kp, ki, share):
            return math.inf
        return float(np.sum((linear_square_step(gain, kp, ki, share, len(step)) - step) ** 2))

    grid = np.linspace(math.log(nominal / FIT_SPAN), math.log(nominal * FIT_SPAN), FIT_POINTS)
    costs = np.array([misfit(value) for value in grid])
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]) or best in (0, len(grid) - 1):
        raise MeasurementError(f"the step response fits no loop gain within {FIT_SPAN:g} times {nominal:.4g}")

    # Golden section
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    left_cost, right_cost = misfit(left), misfit(right)
    for _ in range(FIT_ROUNDS):
        if left_cost < right_cost:
            high, right, right_cost = right, left, left_cost
            left = high - ratio * (high - low)
            left_cost = misfit(left)
        else:
            low, left, left_cost = left, right, right_cost
            right = low + ratio * (high - low)
            right_cost = misfit(right)
    gain = math.exp((low + high) / 2)
    rms = math.sqrt(misfit(math.log(gain)) / len(step))
    if rms > FIT_MISFIT:
        raise MeasurementError(f"the linear loop at its best gain {gain:.4g} misses the step response by "
                               f"{rms:.3f} rms")
    return gain


# ---------------------------------------------------------------- noise

def spectrum(samples, period, segment):
    """One-sided PSD of samples (unit^2/Hz) by Hann-windowed segments with half overlap."""
    samples = _series("samples", samples)
    if segment < 16 or segment > len(samples) // 2:
        raise MeasurementError(f"segment of {segment} does not fit two into {len(samples)} samples")
    window = np.hanning(segment)
    scale = 2 * period / np.sum(window ** 2)
    starts = range(0, len(samples) - segment + 1, segment // 2)
    total = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = samples[start:start + segment]
        total += np.abs(np.fft.rfft((piece - np.mean(piece)) * window)) ** 2
    density = total * scale / len(starts)
    density[0] /= 2
    if segment % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(segment, period), density


def integrated_rms(frequencies, density, low, high):
    """Root of the PSD summed over low to high, whose bins must resolve low."""
    frequencies = _series("frequencies", frequencies)
    density = _series("density", density)
    if len(frequencies) != len(density):
        raise MeasurementError("density does not match its frequencies")
    width = frequencies[1] - frequencies[0]
    if not 0 < low < high or width > low / 4:
        raise MeasurementError(f"bins of {width:g} Hz do not resolve {low:g} to {high:g} Hz")
    if high > frequencies[-1] * (1 + 1e-9):
        raise MeasurementError(f"the spectrum ends at {frequencies[-1]:g} Hz, below {high:g} Hz")
    inside = (frequencies >= low) & (frequencies <= high * (1 + 1e-9))
    return float(np.sqrt(np.sum(density[inside]) * width))


def integrated_jitter(samples, period, low, high, segment):
    """Rms of a time deviation sampled once a period, over low to high."""
    frequencies, density = spectrum(samples, period, segment)
    return integrated_rms(frequencies, density, low, high)


def log_interpolate(frequency, known_frequencies, known_values, low_power, high_power):
    """Power-law interpolation of a positive curve, extended past its ends by given powers."""
    known_frequencies = _series("known frequencies", known_frequencies)
    known_values = _series("known values", known_values)
    if np.any(known_values <= 0) or np.any(np.diff(known_frequencies) <= 0):
        raise MeasurementError("the curve must be positive over rising frequencies")
    frequency = np.asarray(frequency, dtype=float)
    logs = np.interp(np.log(frequency), np.log(known_frequencies), np.log(known_values))
    below = frequency < known_frequencies[0]
    above = frequency > known_frequencies[-1]
    logs[below] = np.log(known_values[0]) + low_power * np.log(frequency[below] / known_frequencies[0])
    logs[above] = np.log(known_values[-1]) + high_power * np.log(frequency[above] / known_frequencies[-1])
    return np.exp(logs)


# ---------------------------------------------------------------- sequences

def _flags(name, values):
    values = np.asarray(values)
    if values.ndim != 1 or len(values) == 0:
        raise MeasurementError(f"{name} is not a series of flags")
    if not np.all((values == 0) | (values == 1)):
        raise MeasurementError(f"{name} holds a value other than 0 and 1")
    return values.astype(np.int64)


def first_rise(flags, start):
    """Cycles from start to the first set flag at or after it."""
    flags = _flags("flags", flags)
    if not 0 <= start < len(flags):
        raise MeasurementError(f"start {start} lies outside the {len(flags)} cycles")
    found = np.nonzero(flags[start:])[0]
    if len(found) == 0:
        raise MeasurementError(f"the flag never rises in the {len(flags) - start} cycles after {start}")
    return int(found[0])


def settle_cycles(errors, centre, limit, start, hold):
    """Cycles from start to the first cycle from which every error stays within limit of centre.

    An error of inf stands for a cycle with no feedback edge. At least hold
    cycles must lie within at the end of the record.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0 or np.any(np.isnan(errors)):
        raise MeasurementError("the phase errors are not a series of numbers")
    if not (math.isfinite(centre) and math.isfinite(limit) and limit > 0):
        raise MeasurementError(f"centre {centre} and limit {limit} are not usable")
    if not 0 <= start < len(errors) or hold < 1:
        raise MeasurementError(f"start {start} or hold {hold} does not fit {len(errors)} cycles")
    outside = np.nonzero(~(np.abs(errors[start:] - centre) <= limit))[0]
    settled = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if len(errors) - start - settled < hold:
        raise NotSettled(f"the phase error does not stay within {limit:.3g} of {centre:.3g} "
                         f"for {hold} cycles before the record ends", len(errors) - start - hold + 1)
    return settled


def count_drops(flags):
    """Falls of a flag from 1 to 0."""
    flags = _flags("flags", flags)
    return int(np.count_nonzero((flags[:-1] == 1) & (flags[1:] == 0)))


def spread(values):
    """Least, median and greatest of values, and their rms deviation in percent of the mean."""
    values = _series("values", values)
    mean = float(np.mean(values))
    if mean <= 0:
        raise MeasurementError(f"values with a mean of {mean:g} have no relative spread")
    return (float(np.min(values)), float(np.median(values)), float(np.max(values)),
            float(np.std(values) / mean * 100))


def worst_case(results):
    """Case and value of the largest of results, a mapping of case to figure."""
    if not results:
        raise MeasurementError("no case to take the worst of")
    values = {case: float(value) for case, value in results.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasurementError("a case's figure is not finite")
    case = max(values, key=values.get)
    return case, values[case]


def loop_worst(cases, limits):
    """Worst bandwidth and worst peaking over cases, a mapping of case to (bandwidth MHz, peaking dB).

    The bandwidth is the one with the least margin to either limit of
    limits (low MHz, high MHz, peaking dB), and the peaking the highest.
    Returns (case, bandwidth) and (case, peaking).
    """
    if not cases:
        raise MeasurementError("no case to take the worst bandwidth and peaking of")
    low, high, _ = limits
    figures = {}
    for case, pair in cases.items():
        try:
            bandwidth, peaking = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise MeasurementError(f"{case}: {pair!r} is not a bandwidth and a peaking") from None
        if not (math.isfinite(bandwidth) and math.isfinite(peaking)):
            raise MeasurementError(f"{case}: bandwidth {bandwidth} or peaking {peaking} is not finite")
        figures[case] = (bandwidth, peaking)
    margins = {case: min(bandwidth - low, high - bandwidth) for case, (bandwidth, _) in figures.items()}
    narrow = min(margins, key=margins.get)
    peaked = max(figures, key=lambda case: figures[case][1])
    return (narrow, figures[narrow][0]), (peaked, figures[peaked][1])


# ---------------------------------------------------------------- TDC mismatch record

def draw_results(text):
    """Rows of the model bench's 'tdc draw' lines, by run name, in their order."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("tdc draw "):
            continue
        match = DRAW_LINE.fullmatch(line.strip())
        if match is None:
            raise MeasurementError(f"unparsed draw line: {line!r}")
        name = match[1]
        if name in rows:
            raise MeasurementError(f"draw {name} is given twice")
        step, inl, zero = (float(match[index]) for index in (2, 3, 4))
        rows[name] = {"step_ps": step, "inl_lsb": inl, "zero_ps": zero, "kp_num": int(match[5]),
                      "ki_shift": int(match[6]), "bandwidth_mhz": float(match[7]),
                      "peaking_db": float(match[8])}
    if not rows:
        raise MeasurementError("the log holds no tdc draw line")
    return rows


def loop_limits(path=LIMITS):
    """Bandwidth range (MHz) and peaking limit (dB) of the locked model rows."""
    try:
        specs = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return (float(specs["loop_bandwidth"]["min"]), float(specs["loop_bandwidth"]["max"]),
                float(specs["loop_peaking"]["max"]))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: no loop bandwidth and peaking limits ({error!r})") from error


def own_figures(text):
    """Bandwidth (MHz) and peaking (dB) that the model bench gives in its own rows."""
    figures = {}
    for name in ("bandwidth_mhz", "peaking_db"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"the log gives {name} {len(found)} times, not once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name} = {found[0]} is not a number") from None
    return figures["bandwidth_mhz"], figures["peaking_db"]


def draws_record(rows, expected, limits, source, own):
    """reStructuredText table of the draws, and the names of the draws that miss a limit."""
    missing = [name for name in expected if name not in rows]
    if missing or not expected:
        raise MeasurementError(f"no result for the draws {', '.join(missing) or '(none expected)'}")
    low, high, peaking_limit = limits
    missed = [name for name in expected
              if not (low <= rows[name]["bandwidth_mhz"] <= high and rows[name]["peaking_db"] <= peaking_limit)]
    bandwidths = [rows[name]["bandwidth_mhz"] for name in expected]
    lines = [
        ".. " + "-" * 76,
        ".. model_mismatch_ff.rst -- loop bandwidth over the TDC's mismatch draws",
        ".. " + "-" * 76,
        "",
        "=" * len(TITLE),
        TITLE,
        "=" * len(TITLE),
        "",
        "This file is generated by ``make model-mismatch-ff`` and must not be edited. The target runs the tdc "
        "bench at ff with its eight mismatch samples, then the model bench at ff, which repeats the cold start, "
        "the gain measurement and the tone sweep with the thresholds of each tdc bench run in place of its own. "
        "The DCO, divider, dither step and noise stay those the model bench measures at ff, so the dither "
        "step's own mismatch is not covered. "
        f"The figures come from {source}. With its own TDC deck the model bench gives {own[0]:.3f} MHz "
        f"and {own[1]:.2f} dB in its rows.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - TDC run",
        "     - Step (ps)",
        "     - INL (LSB)",
        "     - Zero (ps)",
        "     - Loaded Kp, Ki",
        "     - Bandwidth (MHz)",
        "     - Peaking (dB)",
    ]
    for name in expected:
        row = rows[name]
        lines += [f"   * - {name}",
                  f"     - {row['step_ps']:.3f}",
                  f"     - {row['inl_lsb']:.3f}",
                  f"     - {row['zero_ps']:.2f}",
                  f"     - {row['kp_num']}/64, 2^-{row['ki_shift']}",
                  f"     - {row['bandwidth_mhz']:.3f}",
                  f"     - {row['peaking_db']:.2f}"]
    verdict = ("Every draw meets them." if not missed
               else f"The draws {', '.join(missed)} miss them.")
    lines += ["",
              f"The limits are {low:g} to {high:g} MHz and at most {peaking_limit:g} dB. The bandwidth spans "
              f"{min(bandwidths):.3f} to {max(bandwidths):.3f} MHz over the {len(expected)} runs. {verdict}",
              ""]
    return "\n".join(lines), missed


def main(arguments):
    """Write the record of the TDC draws: model bench log, tdc bench run folder, output file."""
    if len(arguments) != 3:
        raise MeasurementError("usage: python3 -m measure.model MODEL_LOG TDC_RUNS OUTPUT")
    log, runs, output = (Path(argument) for argument in arguments)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {log}: {error}") from error
    rows = draw_results(text)
    present = sorted(path.parent.name for path in runs.glob("*/tdc_sweep.txt"))
    if sorted(rows) != present:
        raise MeasurementError(f"draw lines for {', '.join(rows)} against the tdc runs {', '.join(present)}")
    record, missed = draws_record(rows, list(rows), loop_limits(), f"{log} and {runs}", own_figures(text))
    output.write_text(record)
    for name in rows:
        row = rows[name]
        print(f"{name}: Kp {row['kp_num']}/64, Ki 2^-{row['ki_shift']}, bandwidth {row['bandwidth_mhz']:.3f} MHz, "
              f"peaking {row['peaking_db']:.2f} dB")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print(f"model record: {error}", file=sys.stderr)
        sys.exit(1)
