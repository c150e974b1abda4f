# ----------------------------------------------------------------------------
# tail_dac.py -- tail DAC steps and their linearity
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError, cpu_seconds, emit_all, run_folder, run_post

CODES = 32
LINE = re.compile(r"^tail code (\d+) current (\S+) A\s*$", re.MULTILINE)


# ---------------------------------------------------------------- currents

def currents(text):
    """Tail current at each code, in A, from the deck's log."""
    found = {}
    for code, value in LINE.findall(text):
        code = int(code)
        if code in found:
            raise MeasurementError(f"code {code} printed twice")
        try:
            found[code] = float(value)
        except ValueError as error:
            raise MeasurementError(f"code {code}: unreadable current {value!r}") from error
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise MeasurementError(f"no current for codes {missing}")
    return np.array([found[code] for code in range(CODES)])


# ---------------------------------------------------------------- linearity

def figures(current):
    """Mean step in uA and the worst step error in mean steps (DNL)."""
    if not np.all(np.isfinite(current)):
        raise MeasurementError("a current is not finite")
    mean_step = (current[-1] - current[0]) / (len(current) - 1)
    if mean_step <= 0:
        raise MeasurementError(f"the current falls from code 0 to code {len(current) - 1}")
    steps = np.diff(current) / mean_step
    return {
        "tail_step_ua": mean_step * 1e6,
        "tail_dnl_lsb": float(np.max(np.abs(steps - 1))),
        "tail_full_ma": current[-1] * 1e3,
    }


def measure(folder):
    folder = Path(folder)
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read the run log: {error}") from error
    result = figures(currents(text))
    result["cpu_s"] = cpu_seconds(folder / "ngspice_stat.txt")
    return result


def main():
    emit_all(measure(run_folder()))


if __name__ == "__main__":
    run_post("tail_dac", main)
