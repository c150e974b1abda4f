# ----------------------------------------------------------------------------
# waveform.py -- read ngspice tables, find crossings
# ----------------------------------------------------------------------------
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


# ---------------------------------------------------------------- numbers

SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?", re.IGNORECASE)
SPICE_SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text, unit=""):
    """Value of a SPICE number such as 2e-15, -86p or 1.5Meg.

    With a unit, the unit may follow the scale, as in 4fF for unit="F". As in
    SPICE, a lone f is femto.
    """
    word = text.strip()
    match = SPICE_NUMBER.fullmatch(word)
    if match is None and unit and word.lower().endswith(unit.lower()):
        match = SPICE_NUMBER.fullmatch(word[:-len(unit)])
    if match is None:
        raise MeasurementError(f"{text!r} is not a number")
    scale = SPICE_SCALES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def run_folder():
    """The run folder that signoff names for a post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    header = lines[0]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed data line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")

    table = {name: data[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name not in table:
            raise MeasurementError(f"{path}: no column {name}")
    return table


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"unknown edge {edge}")
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0 = np.asarray(value, dtype=float)[index]
    v1 = np.asarray(value, dtype=float)[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def emit(name, value):
    """Print one figure in the form signoff reads."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def emit_all(figures):
    """Print every figure of a name-to-value mapping, in its order."""
    for name, value in figures.items():
        emit(name, value)


def run_post(name, main):
    """Run a post script's main, and fail with its message on a measurement error."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def process_cpu_seconds():
    """User plus system time of this process and of its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def cpu_seconds(path):
    """User plus system time of ngspice from a copy of its /proc stat."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    # ngspice expands $$ to its own process id. A copy made with the shell's id
    # would name the shell and read almost no time.
    opening, closing = text.find("("), text.rfind(")")
    if opening < 0 or closing < opening:
        raise MeasurementError(f"{path}: no process name")
    name = text[opening + 1:closing]
    if name != "ngspice":
        raise MeasurementError(f"{path}: the stat of {name}, not of ngspice")

    fields = text[closing + 1:].split()
    try:
        ticks = int(fields[11]) + int(fields[12])
    except (IndexError, ValueError) as error:
        raise MeasurementError(f"{path}: no user and system time ({error})") from error
    return ticks / os.sysconf("SC_CLK_TCK")
