# ----------------------------------------------------------------------------
# tdc.py -- TDC step, linearity and offset from the sweeps
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError, cpu_seconds, crossings, emit, read_table

STAGES = 8
ZERO_STAGE = 3            # q3 flips where the code goes from 3 to 4 ones
DITHER_CODE = 3           # both dither bits set in the second sweep
SAMPLE_DELAY = 5e-9       # controller samples on the ref falling edge
PAIR_WINDOW = 1e-9
OUTPUTS = [f"v(q{k})" for k in range(STAGES)]


# ---------------------------------------------------------------- cycles

def cycle_codes(table, outputs):
    """Phase error, sampled code and settling time of every reference cycle."""
    time = table["time"]
    level = 0.5 * float(np.median(table["v(vdd)"]))
    if level <= 0:
        raise MeasurementError("supply column is not positive")
    ref = crossings(time, table["v(ref)"], level, "rise")
    fb = crossings(time, table["v(fb)"], level, "rise")
    if len(ref) < 3 or len(fb) < 3:
        raise MeasurementError(f"too few clock edges (ref {len(ref)}, fb {len(fb)})")

    # The first cycle follows power-up and is dropped.
    ref = ref[1:]
    ref = ref[ref + SAMPLE_DELAY < time[-1]]
    if len(ref) < 2:
        raise MeasurementError("table ends before the sampling point")

    edges = {name: crossings(time, table[name], level, "both") for name in outputs}
    errors, codes, settle = [], [], []
    for index, edge in enumerate(ref):
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > PAIR_WINDOW:
            raise MeasurementError(f"no fb edge within 1 ns of the ref edge at {edge:.4e} s")
        errors.append(nearest - edge)

        sample = edge + SAMPLE_DELAY
        codes.append([np.interp(sample, time, table[name]) > level for name in outputs])

        end = ref[index + 1] if index + 1 < len(ref) else time[-1]
        last = edge
        for name in outputs:
            inside = edges[name][(edges[name] > edge) & (edges[name] < end)]
            if len(inside):
                last = max(last, inside[-1])
        settle.append(last - edge)
    return np.array(errors), np.array(codes, dtype=bool), np.array(settle)


def merged(*passes):
    """Phase errors, codes and settling times of the cycles of every pass, in the passes' order."""
    return tuple(np.concatenate(values) for values in zip(*passes))


# ---------------------------------------------------------------- thresholds

def thresholds(errors, codes, names=None):
    """Phase error at which each output turns on, midway between sweep points."""
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=bool)
    if codes.ndim != 2 or len(errors) != codes.shape[0]:
        raise MeasurementError("codes do not match the phase errors")
    order = np.argsort(errors)
    errors, codes = errors[order], codes[order]
    if np.any(np.diff(errors) <= 0):
        raise MeasurementError("repeated phase error in the sweep")

    names = names or [f"q{stage}" for stage in range(codes.shape[1])]
    result = []
    for stage in range(codes.shape[1]):
        bit = codes[:, stage]
        flips = np.nonzero(bit[1:] != bit[:-1])[0]
        if bit[0] or not bit[-1] or len(flips) != 1:
            raise MeasurementError(f"{names[stage]} does not turn on exactly once as fb lags further")
        index = flips[0]
        result.append(0.5 * (errors[index] + errors[index + 1]))
    result = np.array(result)
    if np.any(np.diff(result) <= 0):
        raise MeasurementError("thresholds are not in rising order from q0")
    return result


def check_filled(first, errors, codes, names=None):
    """Fail where an output turns on across an interval of the first pass left unread.

    first holds the phase errors of the first pass, which reads every
    coarse-th point of the grid. The second pass reads the points inside each
    interval where the code changes, so every turn-on must lie between points
    closer than the first pass's spacing.
    """
    first = np.sort(np.asarray(first, dtype=float))
    if len(first) < 2:
        raise MeasurementError("the first pass read fewer than two cycles")
    spacing = float(np.median(np.diff(first)))
    order = np.argsort(errors)
    errors, codes = np.asarray(errors, dtype=float)[order], np.asarray(codes, dtype=bool)[order]
    names = names or [f"q{stage}" for stage in range(codes.shape[1])]
    for stage, name in enumerate(names):
        for index in np.nonzero(codes[1:, stage] != codes[:-1, stage])[0]:
            gap = errors[index + 1] - errors[index]
            if gap > 0.6 * spacing:
                raise MeasurementError(f"{name} turns on across {gap * 1e12:.1f} ps, an interval of the "
                                       f"first pass ({spacing * 1e12:.1f} ps) that the second did not read")


def linearity(levels):
    """Mean step and worst INL against the end-point line, in LSB."""
    levels = np.asarray(levels, dtype=float)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not step > 0:
        raise MeasurementError("thresholds do not rise")
    line = levels[0] + step * np.arange(len(levels))
    inl = (levels - line) / step
    return step, float(np.max(np.abs(inl)))


# ---------------------------------------------------------------- main

def dither_requested():
    """True when the run was made with the deck's dither parameter set."""
    value = os.environ.get("SIGNOFF_DITHER", "0")
    try:
        return float(value) > 0
    except ValueError:
        raise MeasurementError(f"SIGNOFF_DITHER is not a number: {value!r}") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(folder)

    # The first pass reads every coarse-th point of the grid, the second the
    # points inside each interval of the first where the code changes.
    names = ["time", "v(vdd)", "v(ref)", "v(fb)"] + OUTPUTS
    first = read_table(folder / "tdc_sweep.txt", names)
    fill = read_table(folder / "tdc_fill.txt", names)
    first_cycles = cycle_codes(first, OUTPUTS)
    errors, codes, settle = merged(first_cycles, cycle_codes(fill, OUTPUTS))
    levels = thresholds(errors, codes, OUTPUTS)
    check_filled(first_cycles[0], errors, codes, OUTPUTS)
    step, inl = linearity(levels)
    offset = levels[ZERO_STAGE]
    emit("step_ps", step * 1e12)
    emit("inl_lsb", inl)
    emit("offset_ps", offset * 1e12)
    emit("valid_ns", float(np.max(settle)) * 1e9)

    # The dither run is made only on request (make tdc-dither).
    # Both dither runs read the zero on one 0.5 ps grid, finer than the sweep's.
    if dither_requested():
        zero_output = [OUTPUTS[ZERO_STAGE]]
        zeros = []
        for name in ("tdc_dither_zero.txt", "tdc_dither.txt"):
            table = read_table(folder / name, ["time", "v(vdd)", "v(ref)", "v(fb)"] + zero_output)
            dither_errors, dither_codes, _ = cycle_codes(table, zero_output)
            zeros.append(thresholds(dither_errors, dither_codes, zero_output)[0])
        emit("dither_step_ps", (zeros[1] - zeros[0]) / DITHER_CODE * 1e12)

    emit("cpu_s", cpu_seconds(folder / "ngspice_stat.txt"))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        sys.exit(1)
