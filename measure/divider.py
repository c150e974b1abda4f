# ----------------------------------------------------------------------------
# divider.py -- divide ratio sweep, release delay and power
# ----------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError, cpu_seconds, crossings, emit, read_table

RATIO = 32
TAP_RATIOS = {"v(d1)": 2, "v(d2)": 4, "v(clk1600)": 2, "v(clk800)": 4}
CHECKED_PERIODS = 4
POWER_GHZ = 3.2
SUPPLIES = {"i_buf": "buffer_ma", "i_conv": "converter_ma", "i_div": "chain_ma", "i_drv": "drivers_ma"}
COLUMNS = ["vin", "v(rst)", *TAP_RATIOS, "v(fb)", *SUPPLIES, "v_rail"]


# ---------------------------------------------------------------- sweep files

def sweep_files(folder):
    """Map each frequency of sweep.txt (GHz) to its waveform file."""
    folder = Path(folder)
    try:
        words = (folder / "sweep.txt").read_text().split()
    except OSError as error:
        raise MeasurementError(f"no sweep list: {error}") from error
    try:
        wanted = [float(word) for word in words]
    except ValueError as error:
        raise MeasurementError(f"sweep.txt: {error}") from error
    if not wanted or len(set(wanted)) != len(wanted):
        raise MeasurementError("sweep.txt: empty or repeated frequencies")

    found = {}
    for path in folder.glob("divider_*.txt"):
        try:
            found[float(path.stem.removeprefix("divider_"))] = path
        except ValueError as error:
            raise MeasurementError(f"{path.name}: no frequency in the name") from error
    if sorted(found) != sorted(wanted):
        raise MeasurementError(f"sweep lists {sorted(wanted)} GHz, files hold {sorted(found)} GHz")
    return found


# ---------------------------------------------------------------- one point

def rising(table, name, level, after):
    times = crossings(table["time"], table[name], level, "rise")
    return times[times > after]


def release_time(table, level):
    falls = crossings(table["time"], table["v(rst)"], level, "fall")
    if len(falls) != 1:
        raise MeasurementError(f"rst falls {len(falls)} times, expected once")
    return falls[0]


def check_point(table, f_ghz):
    """Judge one sweep point. Returns (passes, first fb rising edge after release in s)."""
    rail = float(np.mean(table["v_rail"]))
    if not 1.0 < rail < 2.5:
        raise MeasurementError(f"supply reads {rail:g} V")
    level = rail / 2
    release = release_time(table, level)

    # input period, checked against the point's frequency
    period = 1e-9 / f_ghz
    inputs = rising(table, "vin", 0.0, 0.0)
    if len(inputs) < 2 or abs(np.median(np.diff(inputs)) / period - 1) > 0.01:
        raise MeasurementError(f"input does not run at {f_ghz:g} GHz")

    # the run must reach the last checked fb edge, with a margin
    needed = release + (RATIO * (CHECKED_PERIODS + 1) + 2) * period
    if table["time"][-1] < needed:
        raise MeasurementError(f"run ends at {table['time'][-1] * 1e9:.3g} ns, before {needed * 1e9:.3g} ns")

    feedback = rising(table, "v(fb)", level, release)
    if len(feedback) < CHECKED_PERIODS + 1:
        return False, feedback[0] if len(feedback) else None

    taps = {name: rising(table, name, level, release) for name in TAP_RATIOS}
    for start, stop in zip(feedback[:CHECKED_PERIODS], feedback[1:CHECKED_PERIODS + 1]):
        if np.count_nonzero((inputs >= start) & (inputs < stop)) != RATIO:
            return False, feedback[0]
        for name, ratio in TAP_RATIOS.items():
            inside = taps[name][(taps[name] >= start) & (taps[name] < stop)]
            if len(inside) != RATIO // ratio:
                return False, feedback[0]
            if np.any(np.abs(np.diff(inside) / period - ratio) > 0.25):
                return False, feedback[0]
    return True, feedback[0]


# ---------------------------------------------------------------- figures

def highest_passing(results):
    """Highest frequency at and below which every point passes, 0 if the lowest fails."""
    best = 0.0
    for frequency in sorted(results):
        if not results[frequency]:
            break
        best = frequency
    return best


def window_mean(time, value, start, stop):
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return (np.interp(stop, time, area) - np.interp(start, time, area)) / (stop - start)


def sweep(files):
    """Judge every point. Returns {GHz: passes} and the nominal point's table and first fb edge."""
    if POWER_GHZ not in files:
        raise MeasurementError(f"the sweep has no {POWER_GHZ} GHz point")
    results = {}
    for frequency, path in files.items():
        table = read_table(path, COLUMNS)
        passes, first = check_point(table, frequency)
        results[frequency] = passes
        if frequency == POWER_GHZ:
            nominal, nominal_first = table, first
    return results, nominal, nominal_first


def figures(results, nominal, nominal_first, folder):
    """Yield the figures, f_max_ghz first, so it is printed even if a later one cannot be measured."""
    yield "f_max_ghz", highest_passing(results)

    # release delay and supply at the nominal point
    level = float(np.mean(nominal["v_rail"])) / 2
    if nominal_first is None:
        raise MeasurementError(f"fb never rises at {POWER_GHZ} GHz")
    yield "release_edge_ns", (nominal_first - release_time(nominal, level)) * 1e9
    feedback = rising(nominal, "v(fb)", level, nominal_first - 1e-12)
    if len(feedback) < CHECKED_PERIODS + 1:
        raise MeasurementError(f"too few fb periods at {POWER_GHZ} GHz for the supply average")
    start, stop = feedback[0], feedback[CHECKED_PERIODS]
    rail = window_mean(nominal["time"], nominal["v_rail"], start, stop)
    currents = {name: window_mean(nominal["time"], nominal[name], start, stop) for name in SUPPLIES}
    yield "power_mw", rail * sum(currents.values()) * 1e3
    for name, label in SUPPLIES.items():
        yield label, currents[name] * 1e3

    yield "cpu_s", cpu_seconds(Path(folder) / "ngspice_stat.txt")


def measure(folder):
    results, nominal, nominal_first = sweep(sweep_files(folder))
    return dict(figures(results, nominal, nominal_first, folder)), results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    results, nominal, nominal_first = sweep(sweep_files(folder))
    for frequency in sorted(results):
        print(f"point {frequency:g} GHz: {'divides by 32' if results[frequency] else 'fails'}")
    for name, value in figures(results, nominal, nominal_first, folder):
        emit(name, value)


if __name__ == "__main__":
    main()
