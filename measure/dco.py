# ----------------------------------------------------------------------------
# dco.py -- DCO band edges, overlap, start-up mode and pair stress
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError, crossings, emit, read_table

# ---------------------------------------------------------------- bench facts
BANDS = 32
WAVE_FILE = "dco_wave.txt"
LOG_FILE = "run.log"
COLUMNS = ["v(dco_en)", "v(fine_seg9)", "v(p1)", "v(p2)", "v(s1)", "v(s2)", "v(tail)"]

# ---------------------------------------------------------------- judgement
WINDOW = 2.0e-9               # measured span before each code change
GUARD = 0.1e-9                # kept clear of the edge itself
REST_WINDOW = 1.0e-9          # span before each restart that must be quiet
REST_FRACTION = 0.05          # of the running amplitude, still counts as rest
RUN_LIMIT = 0.1               # V, differential peak that counts as running
MIN_CYCLES = 4
LOWER_MODE_GHZ = (2.0, 4.5)   # the upper mode sits 2.65 times higher
IN_PHASE_LIMIT = 0.5          # correlation of primary and secondary


def window(table, start, stop):
    time = table["time"]
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 10:
        raise MeasurementError(f"too few samples between {start:.3e} and {stop:.3e} s")
    return {name: values[mask] for name, values in table.items()}


def frequency(time, value):
    """Mean frequency from the rising zero crossings, or None below four cycles."""
    rising = crossings(time, value, 0.0, "rise")
    if len(rising) < MIN_CYCLES + 1:
        return None
    return (len(rising) - 1) / (rising[-1] - rising[0])


def amplitude(value):
    return 0.5 * (np.max(value) - np.min(value))


def correlation(first, second):
    first = first - np.mean(first)
    second = second - np.mean(second)
    norm = np.sqrt(np.sum(first ** 2) * np.sum(second ** 2))
    if norm == 0.0:
        return 0.0
    return float(np.sum(first * second) / norm)


def edges(table, name):
    """Rising and falling edges of a CMOS control column."""
    value = table[name]
    level = 0.5 * (np.max(value) + np.min(value))
    if np.max(value) - np.min(value) < 0.5:
        raise MeasurementError(f"{name} never switches")
    return crossings(table["time"], value, level, "rise"), crossings(table["time"], value, level, "fall")


def schedule(table):
    """Restart, fine switch and stop time of every band."""
    enable_rise, enable_fall = edges(table, "v(dco_en)")
    fine_rise, _ = edges(table, "v(fine_seg9)")
    if len(enable_rise) != BANDS or len(enable_fall) != BANDS or len(fine_rise) != BANDS:
        raise MeasurementError(
            f"expected {BANDS} restarts, found {len(enable_rise)} rises, "
            f"{len(enable_fall)} falls of dco_en and {len(fine_rise)} fine switches")
    bands = []
    for restart, switch, stop in zip(enable_rise, fine_rise, enable_fall):
        if not restart < switch < stop:
            raise MeasurementError(f"band schedule out of order near {restart:.3e} s")
        bands.append((restart, switch, stop))
    return bands


def measure_band(table, restart, switch, stop):
    """Frequencies at fine 0 and fine 63, and whether the band started in its lower mode."""
    result = {"lower_mode": True, "frequency": [], "amplitude": []}

    running = result["amplitude"]
    for end in (switch, stop):
        span = window(table, end - GUARD - WINDOW, end - GUARD)
        found = frequency(span["time"], span["vp"])
        result["frequency"].append(found)
        running.append(amplitude(span["vp"]))
        if found is None or running[-1] < RUN_LIMIT:
            result["lower_mode"] = False
            continue
        if not LOWER_MODE_GHZ[0] * 1e9 <= found <= LOWER_MODE_GHZ[1] * 1e9:
            result["lower_mode"] = False
        if correlation(span["vp"], span["vs"]) < IN_PHASE_LIMIT:
            result["lower_mode"] = False

    quiet = window(table, restart - REST_WINDOW, restart)
    result["rest"] = amplitude(quiet["vp"])
    if result["rest"] > REST_FRACTION * running[0]:
        result["lower_mode"] = False
    return result


def band_overlap(fine_zero, fine_top):
    """Least overlap of adjacent bands in percent; band b + 1 is the lower one."""
    fine_zero = np.asarray(fine_zero, dtype=float)
    fine_top = np.asarray(fine_top, dtype=float)
    if len(fine_zero) != len(fine_top) or len(fine_zero) < 2:
        raise MeasurementError("need matching fine-0 and fine-63 frequencies of two bands or more")
    span = fine_zero[:-1] - fine_top[:-1]
    if np.any(span <= 0):
        raise MeasurementError("a band does not fall in frequency from fine 0 to fine 63")
    return float(np.min((fine_zero[1:] - fine_top[:-1]) / span * 100.0))


def pair_stress(table):
    """Peak drain-source and drain-gate voltage of either pair device."""
    vds = np.maximum(table["v(p1)"] - table["v(tail)"], table["v(p2)"] - table["v(tail)"])
    vdg = np.maximum(table["v(p1)"] - table["v(s2)"], table["v(p2)"] - table["v(s1)"])
    return float(np.max(vds)), float(np.max(vdg))


def cpu_seconds(log_path):
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {log_path}: {error}") from error
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise MeasurementError(f"{log_path}: no analysis time")
    return float(found[-1])


def evaluate(table):
    table = dict(table)
    table["vp"] = table["v(p1)"] - table["v(p2)"]
    table["vs"] = table["v(s1)"] - table["v(s2)"]

    results = [measure_band(table, *band) for band in schedule(table)]
    vds_peak, vdg_peak = pair_stress(table)
    swings = [swing for result in results for swing in result["amplitude"]]
    figures = {
        "lower_mode": 1.0 if all(result["lower_mode"] for result in results) else 0.0,
        "vds_peak_v": vds_peak,
        "vdg_peak_v": vdg_peak,
        "swing_min_v": min(swings),
        "swing_max_v": max(swings),
        "f_low_ghz": None,
        "f_high_ghz": None,
        "band_overlap_pct": None,
    }

    # A band that never ran leaves the frequency figures unmeasured, so they fail
    fine_zero = [result["frequency"][0] for result in results]
    fine_top = [result["frequency"][1] for result in results]
    if None not in fine_zero and None not in fine_top:
        figures["f_low_ghz"] = min(fine_zero + fine_top) / 1e9
        figures["f_high_ghz"] = max(fine_zero + fine_top) / 1e9
        figures["band_overlap_pct"] = band_overlap(fine_zero, fine_top)
    return figures, results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    table = read_table(Path(folder) / WAVE_FILE, COLUMNS)

    figures, results = evaluate(table)
    for band, result in enumerate(results):
        text = [f"{value / 1e9:.4f} GHz" if value else "none" for value in result["frequency"]]
        swing = min(result["amplitude"])
        print(f"band {band:2d}: fine 0 {text[0]}, fine 63 {text[1]}, "
              f"swing {swing:.3f} V, rest {result['rest']:.3f} V, lower mode {result['lower_mode']}")
    for name, value in figures.items():
        emit(name, value)
    emit("cpu_s", cpu_seconds(Path(folder) / LOG_FILE))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"dco: {error}", file=sys.stderr)
        sys.exit(1)
