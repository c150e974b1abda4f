# ----------------------------------------------------------------------------
# dco.py -- DCO bands, tail calibration, pushing and pair stress
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError, crossings, emit, read_table

# ---------------------------------------------------------------- bench facts
BANDS = 32
MID_BAND = 16
SEARCH_SLOTS = {BANDS: 0, BANDS + 1: BANDS - 1}   # slot: band, both at the mid-band code
RAMP_SLOT = BANDS + 2
SLOTS = BANDS + 3
CODE_STEP = 8.0e-9            # the ramp slot runs one code higher for this long before fine 63
FINE_STEPS = 63
LOCK_GHZ = 3.2
WAVE_FILE = "dco_wave.txt"
LOG_FILE = "run.log"
TAIL_BITS = [f"v(tail{bit})" for bit in range(5)]
COLUMNS = ["v(dco_en)", "v(fine_seg9)", "v(p1)", "v(p2)", "v(s1)", "v(s2)", "v(tail)", "v(amp_ok)", *TAIL_BITS]

# ---------------------------------------------------------------- judgement
WINDOW = 2.0e-9               # measured span before each code change
GUARD = 0.1e-9                # kept clear of the edge itself
REST_WINDOW = 1.0e-9          # span before each restart that must be quiet
REST_FRACTION = 0.05          # of the running amplitude, still counts as rest
RUN_LIMIT = 0.1               # V, differential peak that counts as running
MIN_CYCLES = 4
LOWER_MODE_GHZ = (2.0, 4.5)   # the upper mode sits 2.65 times higher
IN_PHASE_LIMIT = 0.5          # correlation of primary and secondary
RAMP_BAND_SLACK = 1           # bands between the typed ramp band and the lock band
SETTLED_WINDOW = 5.9e-9       # after a band's last tick; amp_ok must be high in it at least once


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
    """Restart, fine switch and stop time of every slot."""
    enable_rise, enable_fall = edges(table, "v(dco_en)")
    fine_rise, _ = edges(table, "v(fine_seg9)")
    if len(enable_rise) != SLOTS or len(enable_fall) != SLOTS or len(fine_rise) != SLOTS:
        raise MeasurementError(
            f"expected {SLOTS} restarts, found {len(enable_rise)} rises, "
            f"{len(enable_fall)} falls of dco_en and {len(fine_rise)} fine switches")
    slots = []
    for restart, switch, stop in zip(enable_rise, fine_rise, enable_fall):
        if not restart < switch < stop:
            raise MeasurementError(f"slot schedule out of order near {restart:.3e} s")
        slots.append((restart, switch, stop))
    return slots


def tail_code(table, time):
    """Tail code that the DAC's bit lines hold at time."""
    level = 0.5 * float(np.max(table["v(dco_en)"]))
    code = 0
    for bit, name in enumerate(TAIL_BITS):
        if np.interp(time, table["time"], table[name]) > level:
            code += 1 << bit
    return code


def ever_high(table, name, start, stop):
    """Whether a CMOS column is high at any sample between start and stop.

    amp_ok may toggle with the detector's ripple when the swing sits on the
    threshold, so one high sample counts.
    """
    level = 0.5 * float(np.max(table["v(dco_en)"]))
    span = window(table, start, stop)
    return bool(np.any(span[name] > level))


def measure_band(table, restart, switch, stop):
    """Frequencies at fine 0 and fine 63, and whether the slot started in its lower mode."""
    result = {"lower_mode": True, "frequency": [], "amplitude": [],
              "code": tail_code(table, switch - GUARD),
              "amp_ok": ever_high(table, "v(amp_ok)", switch - GUARD - SETTLED_WINDOW, switch - GUARD)}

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


def lock_band(fine_zero, fine_top, target=LOCK_GHZ * 1e9):
    """Band whose fine range holds the target, the one centred nearer it where two do."""
    fine_zero = np.asarray(fine_zero, dtype=float)
    fine_top = np.asarray(fine_top, dtype=float)
    holding = np.nonzero((fine_top <= target) & (target <= fine_zero))[0]
    if len(holding) == 0:
        raise MeasurementError(f"no band reaches {target / 1e9:g} GHz")
    centre = 0.5 * (fine_zero[holding] + fine_top[holding])
    return int(holding[np.argmin(np.abs(centre - target))])


def coarse_step(fine_zero, fine_top, codes, band, pushing):
    """Frequency step of one coarse unit at band, in Hz, with every band moved to band's tail code."""
    fine_zero = np.asarray(fine_zero, dtype=float)
    fine_top = np.asarray(fine_top, dtype=float)
    shift = pushing * (np.asarray(codes, dtype=float) - codes[band])
    zero, top = fine_zero - shift, fine_top - shift
    low, high = max(band - 1, 0), min(band + 1, len(zero) - 1)
    if low == high:
        raise MeasurementError("need two bands or more for the coarse step")
    return 0.5 * ((zero[low] - zero[high]) + (top[low] - top[high])) / (high - low)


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


# ---------------------------------------------------------------- calibration
def check_calibration(results):
    """Every band must end its calibration with amp_ok high, and the search slots at the mid-band code."""
    for band, result in enumerate(results[:BANDS]):
        if not result["amp_ok"]:
            raise MeasurementError(f"band {band}: amp_ok low throughout at tail code {result['code']}")
    mid_code = results[MID_BAND]["code"]
    for slot in SEARCH_SLOTS:
        if results[slot]["code"] != mid_code:
            raise MeasurementError(f"slot {slot} runs tail code {results[slot]['code']}, not the mid-band {mid_code}")
    return mid_code


def threshold_bracket(table, restart, switch):
    """Swing just below and at the code that band 0's calibration stopped on."""
    time = table["time"]
    inside = (time > restart) & (time < switch - GUARD)
    codes = np.array([tail_code(table, moment) for moment in time[inside][::40]])
    moments = time[inside][::40]
    changed = np.nonzero(np.diff(codes) != 0)[0]
    if len(changed) == 0:
        return None
    last = moments[changed[-1]]
    below = window(table, last - GUARD - WINDOW, last - GUARD)
    at = window(table, switch - GUARD - WINDOW, switch - GUARD)
    return codes[changed[-1]], amplitude(below["vp"]), codes[-1], amplitude(at["vp"])


def ramp_figures(table, slot, result, fine_top, lock):
    """Pushing, swing and drain-gate peak of the ramp slot, which must run in the lock band."""
    restart, switch, stop = slot
    step = switch - CODE_STEP
    before = window(table, step - GUARD - WINDOW, step - GUARD)
    code = tail_code(table, step - GUARD)
    if result["code"] != code + 1:
        raise MeasurementError(f"ramp slot steps from tail code {code} to {result['code']}, not by one")
    first = frequency(before["time"], before["vp"])
    second = result["frequency"][0]
    if first is None or second is None:
        raise MeasurementError("the ramp slot does not oscillate")

    band = int(np.argmin(np.abs(np.asarray(fine_top, dtype=float) - result["frequency"][1])))
    if abs(band - lock) > RAMP_BAND_SLACK:
        raise MeasurementError(f"the ramp slot runs in band {band}, the lock band is {lock}")

    running = window(table, restart, step)
    vdg = np.maximum(running["v(p1)"] - running["v(s2)"], running["v(p2)"] - running["v(s1)"])
    return {"code": code, "band": band, "pushing": second - first,
            "swing": amplitude(before["vp"]), "vdg": float(np.max(vdg))}


# ---------------------------------------------------------------- figures
def evaluate(table):
    table = dict(table)
    table["vp"] = table["v(p1)"] - table["v(p2)"]
    table["vs"] = table["v(s1)"] - table["v(s2)"]

    slots = schedule(table)
    results = [measure_band(table, *slot) for slot in slots]
    bands = results[:BANDS]
    search = [results[slot] for slot in SEARCH_SLOTS]
    vds_peak, vdg_peak = pair_stress(table)
    swings = [swing for result in bands for swing in result["amplitude"]]
    search_swings = [swing for result in search for swing in result["amplitude"]]
    figures = {
        "lower_mode": 1.0 if all(result["lower_mode"] for result in results) else 0.0,
        "vds_peak_v": vds_peak,
        "vdg_peak_v": vdg_peak,
        "swing_min_v": min(swings),
        "swing_max_v": max(swings),
        "swing_search_min_v": min(search_swings),
        "swing_search_max_v": max(search_swings),
    }
    calibration = {"mid_code": check_calibration(results), "codes": [result["code"] for result in bands]}

    # A band that never ran leaves the frequency figures unmeasured, so they fail
    fine_zero = [result["frequency"][0] for result in bands]
    fine_top = [result["frequency"][1] for result in bands]
    if None in fine_zero or None in fine_top:
        figures.update(f_low_ghz=None, f_high_ghz=None, band_overlap_pct=None)
        return figures, results, calibration
    figures["f_low_ghz"] = min(fine_zero + fine_top) / 1e9
    figures["f_high_ghz"] = max(fine_zero + fine_top) / 1e9
    figures["band_overlap_pct"] = band_overlap(fine_zero, fine_top)

    lock = lock_band(fine_zero, fine_top)
    ramp = ramp_figures(table, slots[RAMP_SLOT], results[RAMP_SLOT], fine_top, lock)
    step = coarse_step(fine_zero, fine_top, calibration["codes"], lock, ramp["pushing"])
    lsb = (fine_zero[lock] - fine_top[lock]) / FINE_STEPS
    figures.update(coarse_step_mhz=step / 1e6, fine_lsb_mhz=lsb / 1e6, coarse_fine_ratio=step / lsb,
                   pushing_mhz_per_code=ramp["pushing"] / 1e6,
                   swing_ramp_v=ramp["swing"], vdg_ramp_v=ramp["vdg"])
    calibration.update(lock_band=lock, lock_code=bands[lock]["code"], ramp=ramp,
                       bracket=threshold_bracket(table, *slots[0][:2]))
    return figures, results, calibration


def report(results, calibration):
    for slot, result in enumerate(results):
        text = [f"{value / 1e9:.4f} GHz" if value else "none" for value in result["frequency"]]
        if slot < BANDS:
            name = f"band {slot:2d}"
        elif slot in SEARCH_SLOTS:
            name = f"search, band {SEARCH_SLOTS[slot]:2d}"
        else:
            name = "ramp slot"
        print(f"{name}: tail code {result['code']:2d}, fine 0 {text[0]}, fine 63 {text[1]}, "
              f"swing {min(result['amplitude']):.3f} V, rest {result['rest']:.3f} V, "
              f"lower mode {result['lower_mode']}")
    print(f"setting: calibrated tail code {calibration['mid_code']} at mid band {MID_BAND}")
    if "lock_band" in calibration:
        print(f"setting: calibrated tail code {calibration['lock_code']} in the lock band {calibration['lock_band']}")
        ramp = calibration["ramp"]
        print(f"setting: ramp slot at tail code {ramp['code']} in band {ramp['band']}")
    if calibration.get("bracket"):
        below_code, below, at_code, at = calibration["bracket"]
        print(f"amp_ok threshold in band 0: low at tail code {below_code} ({below:.3f} V), "
              f"high at {at_code} ({at:.3f} V)")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    table = read_table(Path(folder) / WAVE_FILE, COLUMNS)

    figures, results, calibration = evaluate(table)
    report(results, calibration)
    for name, value in figures.items():
        emit(name, value)
    emit("cpu_s", cpu_seconds(Path(folder) / LOG_FILE))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"dco: {error}", file=sys.stderr)
        sys.exit(1)
