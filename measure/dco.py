# ----------------------------------------------------------------------------
# dco.py -- DCO bands, tail calibration, pushing and pair stress
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError, cpu_seconds, crossings, emit, emit_all, read_table, run_folder, run_post

# ---------------------------------------------------------------- bench facts
BANDS = 32
MID_BAND = 16
SEARCH_SLOTS = {BANDS: 0, BANDS + 1: BANDS - 1}   # slot: band, both at the mid-band code
SLOTS = BANDS + 2             # band and search slots of a corner run
WEIGHT_SLOT = SLOTS           # fine lines weighed in the mid band at the mid-band code
SWEEP_SLOTS = BANDS + 1       # mid-band calibration and every band at its code, in one transient
FINE_STEPS = 63
LOCK_GHZ = 3.2
KICK = 0.3e-9                 # start-up kick after each start from rest
WAVE_FILE = "dco_wave.txt"    # one transient
SLOT_FILE = "dco_slot{}.txt"  # one transient a slot
LOG_FILE = "run.log"
STAT_FILE = "ngspice_stat.txt"
RESTART = "schedule: restart in every slot"
ONE_RUN = "schedule: one transient"
TAIL_BITS = [f"v(tail{bit})" for bit in range(5)]
COLUMNS = ["v(dco_en)", "v(fine_seg9)", "v(p1)", "v(p2)", "v(s1)", "v(s2)", "v(tail)", "v(amp_ok)", *TAIL_BITS]
FINE_LINES = [f"v(fine_seg{line})" for line in range(10)]
WEIGHT_COLUMNS = [*COLUMNS, *FINE_LINES[:9]]
WEIGHT_CODES = [0, 1, 2, 4, 8, FINE_STEPS]   # in the order the weight slot holds them

# ---------------------------------------------------------------- judgement
WINDOW = 2.0e-9               # measured span before each code change
GUARD = 0.1e-9                # kept clear of the edge itself
REST_WINDOW = 0.25e-9         # span after each start, before the kick, that must be quiet
REST_FRACTION = 0.05          # of the running amplitude, still counts as rest
RUN_LIMIT = 0.1               # V, differential peak that counts as running
MIN_CYCLES = 4
LOWER_MODE_GHZ = (2.0, 4.5)   # the upper mode sits 2.65 times higher
IN_PHASE_LIMIT = 0.5          # correlation of primary and secondary
SETTLED_WINDOW = 5.9e-9       # after a band's last tick; amp_ok must be high in it at least once
WEIGHT_READ = 4.0e-9          # read span at the end of each weighed code
WEIGHT_SETTLE = 1.0e-9        # least time from a code change to its read span
GLITCH = 0.5e-9               # a code held shorter than this is an edge between two codes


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


def logic_level(table):
    """Half of the enable's level, which must hold high through the whole run."""
    enable = table["v(dco_en)"]
    high = float(np.max(enable))
    if high < 0.5 or np.min(enable) < 0.5 * high:
        raise MeasurementError("dco_en does not stay high through the run")
    return 0.5 * high


def fine_edges(table):
    value = table["v(fine_seg9)"]
    level = logic_level(table)
    if np.max(value) < level:
        raise MeasurementError("the fine bank never switches")
    return crossings(table["time"], value, level, "rise"), crossings(table["time"], value, level, "fall")


def prepared(table):
    table = dict(table)
    table["vp"] = table["v(p1)"] - table["v(p2)"]
    table["vs"] = table["v(s1)"] - table["v(s2)"]
    return table


# ---------------------------------------------------------------- schedules
def restart_slots(tables):
    """One table a slot, each from rest: start, fine switch and stop of every slot."""
    if len(tables) != SLOTS:
        raise MeasurementError(f"expected {SLOTS} slot tables, found {len(tables)}")
    slots = []
    for number, table in enumerate(tables):
        try:
            rises, falls = fine_edges(table)
        except MeasurementError as error:
            raise MeasurementError(f"slot {number}: {error}") from error
        if len(rises) != 1 or len(falls) != 0:
            raise MeasurementError(f"slot {number}: the fine bank switches {len(rises)} times up "
                                   f"and {len(falls)} times down, not once up")
        slots.append((table, table["time"][0], rises[0], table["time"][-1]))
    return slots


def one_run_slots(table):
    """One table: each slot runs from a band step to the next, the first from rest."""
    rises, falls = fine_edges(table)
    if len(rises) != SWEEP_SLOTS or len(falls) != SWEEP_SLOTS - 1:
        raise MeasurementError(f"expected {SWEEP_SLOTS} slots, found {len(rises)} fine switches up "
                               f"and {len(falls)} down")
    starts = [table["time"][0], *falls]
    stops = [*falls, table["time"][-1]]
    slots = []
    for start, switch, stop in zip(starts, rises, stops):
        if not start < switch < stop:
            raise MeasurementError(f"slot schedule out of order near {start:.3e} s")
        slots.append((table, start, switch, stop))
    return slots


def tail_code(table, time, level=None):
    """Tail code that the DAC's bit lines hold at time."""
    level = logic_level(table) if level is None else level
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
    span = window(table, start, stop)
    return bool(np.any(span[name] > logic_level(table)))


def measure_band(table, start, switch, stop, from_rest):
    """Frequencies at fine 0 and fine 63, and whether the slot runs, or started, in its lower mode."""
    result = {"lower_mode": True, "frequency": [], "amplitude": [], "rest": None,
              "start_code": tail_code(table, start),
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

    if from_rest:
        quiet = window(table, start, start + REST_WINDOW)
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


def pair_stress(tables):
    """Peak drain-source and drain-gate voltage of either pair device over every table."""
    vds, vdg = [], []
    for table in tables:
        vds.append(np.max(np.maximum(table["v(p1)"] - table["v(tail)"], table["v(p2)"] - table["v(tail)"])))
        vdg.append(np.max(np.maximum(table["v(p1)"] - table["v(s2)"], table["v(p2)"] - table["v(s1)"])))
    return float(max(vds)), float(max(vdg))


# ---------------------------------------------------------------- calibration
def check_calibration(results, carried):
    """Every band must end its calibration with amp_ok high, and the search slots at the mid-band code.

    Where each slot is its own run, each must also start on the code that the
    band before it ended on.
    """
    for band, result in enumerate(results[:BANDS]):
        if not result["amp_ok"]:
            raise MeasurementError(f"band {band}: amp_ok low throughout at tail code {result['code']}")
    mid_code = results[MID_BAND]["code"]
    for slot in SEARCH_SLOTS:
        if results[slot]["code"] != mid_code:
            raise MeasurementError(f"slot {slot} runs tail code {results[slot]['code']}, not the mid-band {mid_code}")
    if carried:
        for band in range(1, BANDS):
            if results[band]["start_code"] != results[band - 1]["code"]:
                raise MeasurementError(f"band {band} starts at tail code {results[band]['start_code']}, "
                                       f"band {band - 1} ended on {results[band - 1]['code']}")
    return mid_code


def threshold_bracket(table, start, switch):
    """Swing just below and at the code that the first slot's calibration stopped on."""
    time = table["time"]
    inside = (time > start) & (time < switch - GUARD)
    codes = np.array([tail_code(table, moment) for moment in time[inside][::40]])
    moments = time[inside][::40]
    changed = np.nonzero(np.diff(codes) != 0)[0]
    if len(changed) == 0:
        return None
    last = moments[changed[-1]]
    below = window(table, last - GUARD - WINDOW, last - GUARD)
    at = window(table, switch - GUARD - WINDOW, switch - GUARD)
    return codes[changed[-1]], amplitude(below["vp"]), codes[-1], amplitude(at["vp"])


def end_pushing(results, mid_code):
    """Frequency moved by one tail code at band 0 and band 31, from the search slots, in Hz.

    A band whose own code equals the mid-band code gives none.
    """
    found = {}
    for slot, band in SEARCH_SLOTS.items():
        steps = mid_code - results[band]["code"]
        search, own = results[slot]["frequency"], results[band]["frequency"]
        if steps == 0 or None in search or None in own:
            continue
        found[band] = float(np.mean([(moved - base) / steps for moved, base in zip(search, own)]))
    return found


def pushing_at(found, band):
    """Pushing at band, interpolated between the band ends, or None where neither end gives one."""
    if len(found) == 2:
        low, high = found[0], found[BANDS - 1]
        return low + (high - low) * band / (BANDS - 1)
    if found:
        return next(iter(found.values()))
    return None


def step_figures(fine_zero, fine_top, codes, lock, pushing):
    """Coarse step, fine LSB and their ratio at the lock band, or None where the step can't be read.

    Pushing is needed only when a neighbour of the lock band runs another tail code.
    """
    low, high = max(lock - 1, 0), min(lock + 1, BANDS - 1)
    if pushing is None:
        if codes[low] != codes[lock] or codes[high] != codes[lock]:
            return None
        pushing = 0.0
    step = coarse_step(fine_zero, fine_top, codes, lock, pushing)
    lsb = (fine_zero[lock] - fine_top[lock]) / FINE_STEPS
    return {"coarse_step_mhz": step / 1e6, "fine_lsb_mhz": lsb / 1e6, "coarse_fine_ratio": step / lsb}


# ---------------------------------------------------------------- fine line weights
def held_codes(table):
    """Fine codes that the lines hold, each with its start and end time, edges between codes dropped."""
    time = table["time"]
    level = logic_level(table)
    lines = np.array([table[name] > level for name in FINE_LINES], dtype=int)
    codes = lines[0] + 2 * lines[1] + 4 * lines[2] + 8 * np.sum(lines[3:], axis=0)
    changes = np.nonzero(np.diff(codes))[0] + 1
    starts = np.concatenate(([0], changes))
    ends = np.concatenate((changes, [len(time) - 1]))
    held = []
    for start, end in zip(starts, ends):
        if time[end] - time[start] < GLITCH:
            continue
        if held and held[-1][0] == codes[start]:
            held[-1][2] = time[end]
        else:
            held.append([int(codes[start]), time[start], time[end]])
    return held


def line_steps(weights):
    """Frequency step across each kind of code boundary, from the weights of lines 0 to 3."""
    return {"bit0": weights[0],
            "bit1": weights[1] - weights[0],
            "bit2": weights[2] - weights[1] - weights[0],
            "thermometer": weights[3] - weights[2] - weights[1] - weights[0]}


def fine_weights(table, mid_code):
    """Frequency at each weighed code, and each line's weight and each step in mean fine LSB."""
    held = held_codes(table)
    if [code for code, _, _ in held] != WEIGHT_CODES:
        raise MeasurementError(f"weight slot holds fine codes {[code for code, _, _ in held]}, not {WEIGHT_CODES}")
    code = tail_code(table, table["time"][-1])
    if code != mid_code:
        raise MeasurementError(f"weight slot runs tail code {code}, not the mid-band {mid_code}")

    frequencies, halves = [], []
    for fine, start, end in held:
        first, last = end - GUARD - WEIGHT_READ, end - GUARD
        if first - start < WEIGHT_SETTLE:
            raise MeasurementError(f"weight slot: fine code {fine} held {(end - start) * 1e9:.2f} ns, "
                                   f"too short to settle and read")
        span = window(table, first, last)
        found = frequency(span["time"], span["vp"])
        if found is None or amplitude(span["vp"]) < RUN_LIMIT or \
                not LOWER_MODE_GHZ[0] * 1e9 <= found <= LOWER_MODE_GHZ[1] * 1e9:
            raise MeasurementError(f"weight slot: fine code {fine} does not run in the lower mode")
        frequencies.append(found)
        middle = 0.5 * (first + last)
        halves.append([frequency(part["time"], part["vp"])
                       for part in (window(table, first, middle), window(table, middle, last))])

    at = dict(zip(WEIGHT_CODES, frequencies))
    lsb = (at[0] - at[FINE_STEPS]) / FINE_STEPS
    if lsb <= 0:
        raise MeasurementError("weight slot: the frequency does not fall from fine 0 to fine 63")
    weights = [(at[0] - at[1 << line]) / lsb for line in range(4)]
    steps = line_steps(weights)
    figures = {f"fine_weight_{line}": weight for line, weight in enumerate(weights)}
    figures.update({f"fine_step_{kind}": step for kind, step in steps.items()})
    figures["fine_dnl_lsb"] = max(abs(step - 1.0) for step in steps.values())
    drift = [None if None in pair else (pair[1] - pair[0]) / lsb for pair in halves]
    return {"figures": figures, "frequency": frequencies, "lsb": lsb, "drift": drift, "tail_code": code}


def report_weights(weighed):
    print(f"weight slot: mid band {MID_BAND}, tail code {weighed['tail_code']}, "
          f"mean fine LSB {weighed['lsb'] / 1e6:.4f} MHz")
    for code, found, drift in zip(WEIGHT_CODES, weighed["frequency"], weighed["drift"]):
        moved = "none" if drift is None else f"{drift:+.3f} LSB"
        print(f"weight slot, fine code {code:2d}: {found / 1e9:.6f} GHz, "
              f"second half of the read against the first {moved}")
    figures = weighed["figures"]
    print("fine line weights 0 to 3: " + ", ".join(f"{figures[f'fine_weight_{line}']:.3f}" for line in range(4))
          + " mean LSB")
    print("fine steps, bit 0, bit 1, bit 2, thermometer: "
          + ", ".join(f"{figures[f'fine_step_{kind}']:.3f}" for kind in ("bit0", "bit1", "bit2", "thermometer"))
          + " mean LSB")


# ---------------------------------------------------------------- figures
def band_figures(figures, bands, running):
    """Band ends and overlap into figures, and the lock band, or None where a band is unmeasured."""
    fine_zero = [result["frequency"][0] for result in bands]
    fine_top = [result["frequency"][1] for result in bands]
    if None in fine_zero or None in fine_top or not running:
        figures.update(f_low_ghz=None, f_high_ghz=None, band_overlap_pct=None)
        return None
    figures["f_low_ghz"] = min(fine_zero + fine_top) / 1e9
    figures["f_high_ghz"] = max(fine_zero + fine_top) / 1e9
    figures["band_overlap_pct"] = band_overlap(fine_zero, fine_top)
    return fine_zero, fine_top, lock_band(fine_zero, fine_top)


def evaluate(slots, from_rest):
    """Figures of a run whose slots are (table, start, switch, stop), each started from rest or all in one."""
    slots = [(prepared(table), start, switch, stop) for table, start, switch, stop in slots]
    results = [measure_band(table, start, switch, stop, from_rest or number == 0)
               for number, (table, start, switch, stop) in enumerate(slots)]
    tables = list({id(table): table for table, *_ in slots}.values())
    vds_peak, vdg_peak = pair_stress(tables)
    figures = {}
    if from_rest:
        figures["lower_mode"] = 1.0 if all(result["lower_mode"] for result in results) else 0.0
    figures.update(vds_peak_v=vds_peak, vdg_peak_v=vdg_peak)
    if from_rest:
        return restart_figures(figures, slots, results)
    return sweep_figures(figures, slots, results)


def restart_figures(figures, slots, results):
    bands = results[:BANDS]
    search = [results[slot] for slot in SEARCH_SLOTS]
    swings = [swing for result in bands for swing in result["amplitude"]]
    search_swings = [swing for result in search for swing in result["amplitude"]]
    figures.update(swing_min_v=min(swings), swing_max_v=max(swings),
                   swing_search_min_v=min(search_swings), swing_search_max_v=max(search_swings))
    calibration = {"mid_code": check_calibration(results, True), "codes": [result["code"] for result in bands],
                   "names": [f"band {band:2d}" for band in range(BANDS)]
                   + [f"search, band {band:2d}" for band in SEARCH_SLOTS.values()]}

    # A band that never ran leaves the frequency figures unmeasured, so they fail
    measured = band_figures(figures, bands, True)
    if measured is None:
        return figures, results, calibration
    fine_zero, fine_top, lock = measured
    ends = end_pushing(results, calibration["mid_code"])
    pushing = pushing_at(ends, lock)
    steps = step_figures(fine_zero, fine_top, calibration["codes"], lock, pushing)
    if steps:
        figures.update(steps)
    calibration.update(lock_band=lock, lock_code=bands[lock]["code"], end_pushing=ends, pushing=pushing,
                       bracket=threshold_bracket(*slots[0][:3]))
    return figures, results, calibration


def sweep_figures(figures, slots, results):
    """Mid-band calibration from rest, then every band at the mid-band code."""
    calibrated, bands = results[0], results[1:]
    if not calibrated["amp_ok"]:
        raise MeasurementError(f"mid band: amp_ok low throughout at tail code {calibrated['code']}")
    mid_code = calibrated["code"]
    for band, result in enumerate(bands):
        if result["code"] != mid_code:
            raise MeasurementError(f"band {band} runs tail code {result['code']}, not the mid-band {mid_code}")
    swings = [swing for result in bands for swing in result["amplitude"]]
    figures.update(swing_mid_v=calibrated["amplitude"][0],
                   swing_search_min_v=min(swings), swing_search_max_v=max(swings))
    calibration = {"mid_code": mid_code, "codes": [mid_code] * BANDS,
                   "names": [f"mid band {MID_BAND}, calibrated"] + [f"search, band {band:2d}" for band in range(BANDS)]}

    # No row judges the mode here, so a band out of the lower mode leaves the
    # frequency figures unmeasured
    measured = band_figures(figures, bands, all(result["lower_mode"] for result in results))
    if measured is None:
        return figures, results, calibration
    fine_zero, fine_top, lock = measured
    figures.update(step_figures(fine_zero, fine_top, calibration["codes"], lock, 0.0))
    calibration.update(lock_band=lock, lock_code=mid_code, end_pushing={}, pushing=0.0,
                       bracket=threshold_bracket(*slots[0][:3]))
    return figures, results, calibration


def report(results, calibration):
    for name, result in zip(calibration["names"], results):
        text = [f"{value / 1e9:.4f} GHz" if value else "none" for value in result["frequency"]]
        rest = f", rest {result['rest']:.3f} V" if result["rest"] is not None else ""
        print(f"{name}: tail code {result['code']:2d}, fine 0 {text[0]}, fine 63 {text[1]}, "
              f"swing {min(result['amplitude']):.3f} V{rest}, lower mode {result['lower_mode']}")
    print(f"setting: calibrated tail code {calibration['mid_code']} at mid band {MID_BAND}")
    if "lock_band" in calibration:
        print(f"setting: calibrated tail code {calibration['lock_code']} in the lock band {calibration['lock_band']}")
        for band, value in sorted(calibration["end_pushing"].items()):
            print(f"pushing in band {band}: {value / 1e6:.3f} MHz a tail code, from its search slot")
        if calibration["pushing"] is None:
            print("pushing: not measured, both band ends calibrate to the mid-band code")
    if calibration.get("bracket"):
        below_code, below, at_code, at = calibration["bracket"]
        print(f"amp_ok threshold in the first slot: low at tail code {below_code} ({below:.3f} V), "
              f"high at {at_code} ({at:.3f} V)")


# ---------------------------------------------------------------- files
def schedule(log_path):
    """Whether the deck restarted every slot (True) or ran one transient (False), from its log."""
    try:
        lines = Path(log_path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {log_path}: {error}") from error
    found = {line.strip() for line in lines} & {RESTART, ONE_RUN}
    if len(found) != 1:
        raise MeasurementError(f"{log_path}: no single schedule line")
    return found.pop() == RESTART


def load(folder, from_rest):
    if from_rest:
        tables = [read_table(folder / SLOT_FILE.format(slot), COLUMNS) for slot in range(SLOTS)]
        return restart_slots(tables)
    if (folder / SLOT_FILE.format(0)).exists():
        raise MeasurementError("slot tables beside a one-transient run")
    return one_run_slots(read_table(folder / WAVE_FILE, COLUMNS))


def main():
    folder = run_folder()
    from_rest = schedule(folder / LOG_FILE)

    figures, results, calibration = evaluate(load(folder, from_rest), from_rest)
    report(results, calibration)
    if from_rest:
        table = read_table(folder / SLOT_FILE.format(WEIGHT_SLOT), WEIGHT_COLUMNS)
        weighed = fine_weights(prepared(table), calibration["mid_code"])
        report_weights(weighed)
        figures.update(weighed["figures"])
    emit_all(figures)
    emit("cpu_s", cpu_seconds(folder / STAT_FILE))


if __name__ == "__main__":
    run_post("dco", main)
