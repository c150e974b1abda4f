# ----------------------------------------------------------------------------
# duty.py -- duty of the clock driver outputs at 3.2 GHz
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from measure.divider import release_time
from measure.waveform import MeasurementError, cpu_seconds, crossings, emit_all, read_table, run_folder, run_post

INPUT_GHZ = 3.2
SETTLE = 2e-9
MIN_DUTY_CYCLES = 8

# Stage 2 loads d1 differently in its two states, so clk1600 cycles alternate
# by about 5 ps in length and 0.9 % in duty. Its duty is therefore averaged
# over an even number of cycles, the same span as the clk800 cycles.
TAPS = {
    "v(clk1600)": ("duty_1600_pct", 2, 16),
    "v(clk800)":  ("duty_800_pct",  4, 8),
}
COLUMNS = ["vin", "v(rst)", *TAPS, "v_rail"]


# ---------------------------------------------------------------- duty of one clock

def duty_percent(time, value, level, start, stop):
    """Mean high time over period, in %, of the whole cycles that start and end between start and stop."""
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < MIN_DUTY_CYCLES + 1:
        raise MeasurementError(f"{max(len(rises) - 1, 0)} whole cycles, at least {MIN_DUTY_CYCLES} needed")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise MeasurementError("cycles differ by more than 25 % in length, the clock is not clean")
    falls = crossings(time, value, level, "fall")

    ratios = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in the cycle from {begin * 1e9:.4g} ns")
        ratios.append((inside[0] - begin) / (end - begin))
    return 100 * float(np.mean(ratios))


def tap_duty(table, name, ratio, cycles, after, level):
    """Duty of the first whole cycles of one driver output that start after the given time."""
    rises = crossings(table["time"], table[name], level, "rise")
    rises = rises[rises >= after]
    if len(rises) < cycles + 1:
        raise MeasurementError(f"{name}: {max(len(rises) - 1, 0)} whole cycles after settling, {cycles} needed")
    window = rises[:cycles + 1]

    expected = ratio / INPUT_GHZ * 1e-9
    period = float(np.median(np.diff(window)))
    if abs(period / expected - 1) > 0.02:
        raise MeasurementError(f"{name}: period {period * 1e12:.1f} ps, not {ratio} input periods")
    return duty_percent(table["time"], table[name], level, window[0], window[-1])


# ---------------------------------------------------------------- figures

def figures(table):
    rail = float(np.mean(table["v_rail"]))
    if not 1.0 < rail < 2.5:
        raise MeasurementError(f"supply reads {rail:g} V")
    level = rail / 2

    inputs = crossings(table["time"], table["vin"], 0.0, "rise")
    if len(inputs) < 2 or abs(np.median(np.diff(inputs)) * INPUT_GHZ * 1e9 - 1) > 0.01:
        raise MeasurementError(f"input does not run at {INPUT_GHZ:g} GHz")

    settled = release_time(table, level) + SETTLE
    return {label: tap_duty(table, name, ratio, cycles, settled, level)
            for name, (label, ratio, cycles) in TAPS.items()}


def measure(folder):
    folder = Path(folder)
    result = figures(read_table(folder / "duty.txt", COLUMNS))
    result["cpu_s"] = cpu_seconds(folder / "ngspice_stat.txt")
    return result


def main():
    emit_all(measure(run_folder()))


if __name__ == "__main__":
    run_post("duty", main)
