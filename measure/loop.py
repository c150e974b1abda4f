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
