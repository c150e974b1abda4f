# ----------------------------------------------------------------------------
# tail_cal.py -- amplitude calibration run on the DCO's transistors
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError, cpu_seconds, read_table
from model.sequencer import MID_FINE, Parameters
from model.controller import FRACTION

ROOT       = Path(__file__).resolve().parents[1]
DECK       = ROOT / "benches" / "tail_cal.sp"
MID_BAND   = 16
TABLE      = "tail_cal.txt"
COLUMNS    = ["time", "v(phase)", "v(count)", "v(mid)", "v(amp_ok)", "v(p1)", "v(p2)"]
DONE       = 3
MISSED     = 5
TOLERANCE  = 0.1           # of a register's integer value


@dataclass(frozen=True)
class Calibration:
    mid_code: int | None   # tail code at mid band, None where that phase was skipped
    code:     int          # tail code in the final band
    swing:    float        # V, primary differential peak over the last tick
    cpu_s:    float


# ---------------------------------------------------------------- deck

def with_parameters(text, values):
    """The deck with each named .param line set to its value, every name set exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise MeasurementError(f"{DECK.name} sets {name} {len(pattern.findall(text))} times, expected once")
        text = pattern.sub(f".param {name} = {value}", text)
    return text


def corner_header(environment, folder, temperature):
    """The corner's header, with its temperature replaced when temperature is given."""
    path = Path(environment["SIGNOFF_HEADER"])
    if temperature is None:
        return path
    text = path.read_text()
    lines = [line for line in text.splitlines() if re.match(r"\s*\.temp\b", line, re.IGNORECASE)]
    if len(lines) != 1:
        raise MeasurementError(f"the header sets the temperature {len(lines)} times, expected once")
    header = folder / f"header_{temperature:+.0f}.spice"
    wanted = text.replace(lines[0], f".temp {temperature:g}")
    # A deck may still be reading the header while the next one is written,
    # so it is replaced whole, and only when it changes.
    if not header.exists() or header.read_text() != wanted:
        written = header.with_name(header.name + ".new")
        written.write_text(wanted)
        os.replace(written, header)
    return header


def deck(environment, folder, band, temperature, mid=True):
    text = with_parameters(DECK.read_text(), {"band": band, "midband": MID_BAND,
                                              "startcode": Parameters().tail_start,
                                              "skipmid": 0 if mid else 1,
                                              "fine": MID_FINE >> FRACTION})
    title, rest = text.split("\n", 1)
    includes = [f".include {corner_header(environment, folder, temperature)}",
                f".include {environment['SIGNOFF_NETLIST']}"]
    return "\n".join([title] + includes + [rest])


# ---------------------------------------------------------------- reading

def register(table, name):
    """A register's last value, which must sit on an integer."""
    value = float(table[name][-1])
    if abs(value - round(value)) > TOLERANCE:
        raise MeasurementError(f"{name} ends at {value:.3f}, between two values")
    return int(round(value))


def read_calibration(path, start, vdd, tick, mid_phase=True):
    """Mid-band code, final code and swing from the deck's table.

    The run must end in the done phase with amp_ok high. Without its mid
    phase the mid register must read 0, and no mid-band code is given.
    """
    table = read_table(path, COLUMNS)
    phase = register(table, "v(phase)")
    if phase == MISSED:
        raise MeasurementError("the calibration reached tail code 31 without amp_ok")
    if phase != DONE:
        raise MeasurementError(f"the calibration stopped in phase {phase}, not done")
    if table["v(amp_ok)"][-1] < vdd / 2:
        raise MeasurementError("amp_ok is low where the calibration ended")
    mid = register(table, "v(mid)")
    code = start + register(table, "v(count)")
    if not mid_phase:
        if mid != 0:
            raise MeasurementError(f"the mid register reads {mid} in a run without the mid phase")
        mid = None
    elif not start <= mid <= 31:
        raise MeasurementError(f"mid-band code {mid} lies outside {start} to 31")
    if not start <= code <= 31:
        raise MeasurementError(f"code {code} lies outside {start} to 31")
    time = table["time"]
    last = time > time[-1] - tick
    differential = table["v(p1)"][last] - table["v(p2)"][last]
    swing = 0.5 * float(np.max(differential) - np.min(differential))
    return mid, code, swing


# ---------------------------------------------------------------- run

def tick_length(text):
    match = re.search(r"^\.param\s+tick\s*=\s*([0-9.]+)n\s*$", text, re.MULTILINE)
    if not match:
        raise MeasurementError(f"{DECK.name} has no tick in ns")
    return float(match.group(1)) * 1e-9


def calibration(environment, folder, band, temperature=None, mid=True):
    """The controller's calibration at mid band and then in band, on transistors.

    With mid false the run starts in band at the start code and gives no
    mid-band code.
    """
    if not isinstance(band, (int, np.integer)) or not 0 <= band <= 31:
        raise MeasurementError(f"band {band} is not a band")
    label = "" if temperature is None else f"_{temperature:+.0f}"
    work = Path(folder) / f"tail_cal_b{band}{label}"
    work.mkdir(parents=True, exist_ok=True)
    text = deck(environment, work, int(band), temperature, mid)
    (work / "tail_cal.sp").write_text(text)
    for name in (TABLE, "ngspice_stat.txt"):
        (work / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "tail_cal.sp", "-o", "tail_cal.log"], cwd=work,
                            stdout=subprocess.DEVNULL)
    log = (work / "tail_cal.log").read_text(errors="replace") if (work / "tail_cal.log").exists() else ""
    if result.returncode != 0 or "error" in log.lower().replace("reltol", ""):
        tail = "\n".join(log.splitlines()[-20:])
        raise MeasurementError(f"ngspice failed on the tail calibration (exit {result.returncode}):\n{tail}")
    vdd = float(environment["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in environment else supply(environment)
    mid, code, swing = read_calibration(work / TABLE, Parameters().tail_start, vdd, tick_length(text), mid)
    return Calibration(mid, code, swing, cpu_seconds(work / "ngspice_stat.txt"))


def supply(environment):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", Path(environment["SIGNOFF_HEADER"]).read_text(),
                      re.MULTILINE)
    if not match:
        raise MeasurementError("the header sets no vdd")
    value = float(match.group(1))
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"the header's vdd {value} is not a supply")
    return value


def calibrate_tail(environment, folder, band, temperature=None):
    """Tail code that the controller's calibration ends on in band, and the CPU time of the run."""
    result = calibration(environment, folder, band, temperature)
    return result.code, result.cpu_s
