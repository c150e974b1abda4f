# ----------------------------------------------------------------------------
# dco_ramp.py -- DCO swing and stress after a temperature ramp
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from measure.dco import GUARD, LOCK_GHZ, TAIL_BITS, WINDOW, amplitude, frequency, tail_code, window
from measure.waveform import MeasurementError, cpu_seconds, crossings, emit, emit_all, read_table, run_folder, run_post

WAVE_FILE = "dco_ramp_wave.txt"
STAT_FILE = "ngspice_stat.txt"
CODE_STEP = 8.0e-9            # the slot runs one code higher for this long before fine 63
COLUMNS = ["v(dco_en)", "v(fine_seg9)", "v(p1)", "v(p2)", "v(s1)", "v(s2)", "v(tail)", "v(band)", *TAIL_BITS]


def evaluate(table):
    """Swing, drain-gate peak and pushing of the slot, which must run in a band that holds 3.2 GHz."""
    table = dict(table)
    table["vp"] = table["v(p1)"] - table["v(p2)"]
    time = table["time"]
    enable = table["v(dco_en)"]
    level = 0.5 * float(np.max(enable))
    switches = crossings(time, table["v(fine_seg9)"], level, "rise")
    if len(switches) != 1:
        raise MeasurementError(f"expected one fine switch, found {len(switches)}")
    switch, stop = switches[0], time[-1]
    step = switch - CODE_STEP
    if level < 0.25 or np.any(enable[time >= step - GUARD - WINDOW] < level):
        raise MeasurementError("dco_en is not high through the measured spans")

    code = tail_code(table, step - GUARD, level)
    stepped = tail_code(table, switch - GUARD, level)
    if stepped != code + 1:
        raise MeasurementError(f"the slot steps from tail code {code} to {stepped}, not by one")

    before = window(table, step - GUARD - WINDOW, step - GUARD)
    after = window(table, switch - GUARD - WINDOW, switch - GUARD)
    top = window(table, stop - GUARD - WINDOW, stop - GUARD)
    first, second, low = (frequency(span["time"], span["vp"]) for span in (before, after, top))
    if first is None or second is None or low is None:
        raise MeasurementError("the slot does not oscillate")
    band = int(round(float(np.median(table["v(band)"]))))
    if not low <= LOCK_GHZ * 1e9 <= second:
        raise MeasurementError(f"band {band} runs {low / 1e9:.4f} to {second / 1e9:.4f} GHz, "
                               f"which does not hold {LOCK_GHZ:g} GHz")

    running = window(table, time[0], step)
    vdg = np.maximum(running["v(p1)"] - running["v(s2)"], running["v(p2)"] - running["v(s1)"])
    figures = {"swing_ramp_v": amplitude(before["vp"]), "vdg_ramp_v": float(np.max(vdg)),
               "pushing_mhz_per_code": (second - first) / 1e6}
    return figures, {"band": band, "code": code, "fine_zero": second, "fine_top": low}


def main():
    folder = run_folder()
    figures, setting = evaluate(read_table(folder / WAVE_FILE, COLUMNS))
    print(f"setting: ramp slot at tail code {setting['code']} in band {setting['band']}, "
          f"fine 0 {setting['fine_zero'] / 1e9:.4f} GHz, fine 63 {setting['fine_top'] / 1e9:.4f} GHz")
    emit_all(figures)
    emit("cpu_s", cpu_seconds(folder / STAT_FILE))


if __name__ == "__main__":
    run_post("dco_ramp", main)
