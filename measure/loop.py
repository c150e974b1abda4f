# ----------------------------------------------------------------------------
# loop.py -- lock, phase error and power of the closed loop
# ----------------------------------------------------------------------------
import numpy as np

from measure.waveform import MeasurementError, crossings


def phase_errors(ref_edges, fb_edges, window):
    """Feedback minus reference edge time, one value a reference edge.

    A reference edge with no feedback edge within +-window gets NaN.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    errors = np.full(len(ref_edges), np.nan)
    if len(fb_edges) == 0:
        return errors
    nearest = np.searchsorted(fb_edges, ref_edges)
    for index, edge in enumerate(ref_edges):
        candidates = fb_edges[max(nearest[index] - 1, 0):nearest[index] + 1]
        best = candidates[np.argmin(np.abs(candidates - edge))]
        if abs(best - edge) <= window:
            errors[index] = best - edge
    return errors


def lock_summary(time, lock, ref_edges, level):
    """Whether the lock flag rose and held to the end, and the cycle it rose in.

    The cycle is the number of reference rising edges at or before the
    flag's first rise; cycle 0 is the time before the first edge.
    """
    rises = crossings(time, lock, level, "rise")
    falls = crossings(time, lock, level, "fall")
    if len(rises) == 0:
        return 0, None
    first_rise = rises[0]
    cycle = int(np.searchsorted(np.asarray(ref_edges), first_rise, side="right"))
    held = not np.any(falls > first_rise) and lock[-1] > level
    return (1 if held else 0), cycle


def average_power_mw(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop], in mW.

    supply_current is the current into the source's positive terminal as
    ngspice reports it, so a supply that delivers power reads negative.
    """
    time = np.asarray(time, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"power window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("power window holds fewer than two points")
    power = -vdd * np.asarray(supply_current, dtype=float)[inside]
    energy = np.trapezoid(power, time[inside])
    return energy / (time[inside][-1] - time[inside][0]) * 1e3


def sampled_bits(table, names, times, level):
    """Logic level of each named line at each time, one row a time."""
    time = table["time"]
    times = np.asarray(times, dtype=float)
    if len(times) and (times[0] < time[0] or times[-1] > time[-1]):
        raise MeasurementError("a sample time lies outside the run")
    missing = [name for name in names if f"v({name})" not in table]
    if missing:
        raise MeasurementError(f"no column for {', '.join(missing)}")
    return np.array([[np.interp(sample, time, table[f"v({name})"]) > level for name in names]
                     for sample in times], dtype=bool).reshape(len(times), len(names))


FINE_WEIGHTS = [1, 2, 4] + [8] * 7


def fine_codes(table, times, level):
    """Fine code from the ten fine_seg lines at each time: three binary, seven of eight."""
    bits = sampled_bits(table, [f"fine_seg{bit}" for bit in range(10)], times, level)
    return bits @ np.array(FINE_WEIGHTS)


def rise_time(time, value, low, high, near):
    """Time from low to high of the rising edge that passes `near`."""
    below = crossings(time, value, low, "rise")
    above = crossings(time, value, high, "rise")
    below, above = below[below <= near], above[above >= near]
    if len(below) == 0 or len(above) == 0:
        raise MeasurementError(f"no rising edge through {low:g} and {high:g} around {near:g} s")
    return above[0] - below[-1]


def in_loop_zero(errors, codes, zero_code=4):
    """Phase error of the threshold between codes zero_code - 1 and zero_code.

    The threshold is placed midway across the gap that separates the errors
    read below it from those read at or above it. Where the two groups
    overlap, the split with the fewest errors on the wrong side is taken.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes)
    if errors.shape != codes.shape:
        raise MeasurementError("codes do not match the phase errors")
    valid = np.isfinite(errors)
    errors, codes = errors[valid], codes[valid]
    above = codes >= zero_code
    if np.all(above) or not np.any(above):
        raise MeasurementError(f"no cycles on both sides of the threshold below code {zero_code}")

    order = np.argsort(errors)
    errors, above = errors[order], above[order]
    # wrong[k]: cycles misread when the threshold sits between errors k-1 and k
    wrong = (np.concatenate(([0], np.cumsum(above)))
             + np.concatenate((np.cumsum((~above)[::-1])[::-1], [0])))
    best = np.flatnonzero(wrong == wrong.min())
    best = best[(best > 0) & (best < len(errors))]
    if len(best) == 0:
        raise MeasurementError("the threshold lies outside the recorded errors")
    lower, upper = errors[best[0] - 1], errors[best[-1]]
    return 0.5 * (lower + upper)


# ---------------------------------------------------------------- start in TDC steps

def start_aim(zero, step, steps):
    """Phase error that lies steps TDC steps later than the TDC's zero."""
    if not (np.isfinite(zero) and np.isfinite(step) and np.isfinite(steps)) or step <= 0:
        raise MeasurementError(f"no start aim from a zero of {zero:g} s and a step of {step:g} s")
    return zero + steps * step


def in_steps(error, zero, step):
    """Phase error in TDC steps from the TDC's zero, later positive."""
    if not (np.isfinite(error) and np.isfinite(zero) and np.isfinite(step)) or step <= 0:
        raise MeasurementError(f"{error:g} s can't be put in steps of {step:g} s from {zero:g} s")
    return (error - zero) / step


# ---------------------------------------------------------------- settling run

def settle_summary(time, lock, ref_edges, level, hold_cycles, period):
    """Lock flag of a run that stops once lock has held for hold_cycles.

    Returns (settled, lock_cycle). settled is 1 when the flag rose, never
    fell, and was high for at least hold_cycles reference periods before
    the run ended.
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or len(lock) != len(time):
        raise MeasurementError("the lock flag does not match the time axis")
    locked, cycle = lock_summary(time, lock, ref_edges, level)
    if not locked:
        return 0, cycle
    first_rise = crossings(time, lock, level, "rise")[0]
    held = (time[-1] - first_rise) / period
    # The monitor that stops the run starts a little after the flag's crossing
    return (1 if held >= hold_cycles - 0.5 else 0), cycle


# ---------------------------------------------------------------- ten cycles in lock

def periods_per_feedback(dco_edges, fb_edges):
    """DCO rising edges in each feedback period [fb_k, fb_k+1)."""
    dco_edges = np.asarray(dco_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) < 2:
        raise MeasurementError("fewer than two feedback edges")
    if len(dco_edges) == 0 or dco_edges[0] > fb_edges[0] or dco_edges[-1] < fb_edges[-1]:
        raise MeasurementError("the DCO waveform does not span the feedback edges")
    return np.diff(np.searchsorted(dco_edges, fb_edges))


def count_ok(counts, ratio=32, least=10):
    """1 when every one of at least `least` feedback periods holds `ratio` DCO periods."""
    counts = np.asarray(counts)
    if len(counts) < least:
        raise MeasurementError(f"{len(counts)} feedback periods counted, {least} needed")
    return int(np.all(counts == ratio))


def sign_ok(codes, fine, hz_per_code, least=2):
    """1 when every change of the TDC code moves the fine code the way that shrinks the error.

    fine[n] is the fine code set in answer to codes[n]. A rise of the code
    is a later feedback edge, which needs a faster DCO, so between two
    cycles whose codes differ the frequency change of the fine code must
    take the sign of the code change. A fine code that stays put is not
    counted either way, but at least one change must go the right way.
    """
    codes = np.asarray(codes, dtype=float)
    fine = np.asarray(fine, dtype=float)
    if codes.shape != fine.shape:
        raise MeasurementError("codes and fine codes differ in length")
    if not np.isfinite(hz_per_code) or hz_per_code == 0:
        raise MeasurementError("no frequency change per fine code")
    code_step, fine_step = np.diff(codes), np.diff(fine)
    judged = np.isfinite(code_step) & np.isfinite(fine_step) & (code_step != 0)
    if np.count_nonzero(judged) < least:
        raise MeasurementError(f"the TDC code changed {np.count_nonzero(judged)} times, "
                               f"{least} needed to judge the correction")
    moved = fine_step[judged] * hz_per_code * code_step[judged]
    return int(np.all(moved >= 0) and np.any(moved > 0))


# ---------------------------------------------------------------- cycle tables

CYCLE_COLUMNS = ["cycle", "error_ps", "tdc_code", "dither", "fine_set"]
STEP_COLUMNS  = ["cycle", "transistor_ps", "model_ps", "difference_ps", "transistor_code",
                 "model_code", "transistor_fine", "model_fine", "dither"]


def write_rows(path, columns, names):
    """Write one row a reference cycle, the columns in the order of names."""
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasurementError(f"no column {', '.join(missing)}")
    length = {len(columns[name]) for name in names}
    if len(length) != 1:
        raise MeasurementError("cycle columns of unequal length")
    with open(path, "w") as handle:
        handle.write(",".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def read_rows(path, names):
    """Read a table written by write_rows, one array a column."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split(",") != names:
        raise MeasurementError(f"{path}: header is not {','.join(names)}")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no cycles")
    try:
        rows = [[float(word) for word in line.split(",")] for line in lines[1:]]
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed row ({error})") from error
    if any(len(row) != len(names) for row in rows):
        raise MeasurementError(f"{path}: a row does not hold {len(names)} values")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) != 1):
        raise MeasurementError(f"{path}: cycles are not consecutive")
    return {name: data[:, index] for index, name in enumerate(names)}


def write_cycle_table(path, columns):
    write_rows(path, columns, CYCLE_COLUMNS)


def read_cycle_table(path):
    return read_rows(path, CYCLE_COLUMNS)


def write_step_table(path, columns):
    write_rows(path, columns, STEP_COLUMNS)


def read_step_table(path):
    return read_rows(path, STEP_COLUMNS)


# ---------------------------------------------------------------- model against transistors

def step_error_pct(model, transistors, first=1):
    """RMS of model less transistor phase error over the response, in percent of the step.

    Both sequences hold one error a reference cycle, and cycle 0 is the phase
    step itself, which both runs start from. The RMS is taken over cycles
    first onwards and divided by the magnitude of the transistors' cycle-0
    error. A model cycle 0 more than 1 % of the step away from the
    transistors' means the runs were not started alike, and fails.
    """
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.shape != transistors.shape:
        raise MeasurementError("the model and transistor sequences differ in length")
    if len(model) < first + 1:
        raise MeasurementError(f"{len(model)} cycles, at least {first + 1} needed")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasurementError("a phase error is missing from the compared cycles")
    step = abs(transistors[0])
    if step == 0:
        raise MeasurementError("no phase step at cycle 0")
    if abs(model[0] - transistors[0]) > 0.01 * step:
        raise MeasurementError(f"the model starts from {model[0]:g}, the transistors "
                               f"from {transistors[0]:g}")
    difference = model[first:] - transistors[first:]
    return float(np.sqrt(np.mean(difference ** 2)) / step * 100)


def worst_figure(figures):
    """Name and value of the largest of several figures."""
    if not figures:
        raise MeasurementError("no figures to choose from")
    values = {name: float(value) for name, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("a figure is not finite")
    name = max(values, key=values.get)
    return name, values[name]
