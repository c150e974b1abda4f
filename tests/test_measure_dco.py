# ----------------------------------------------------------------------------
# test_measure_dco.py -- DCO bench measurement on synthetic bursts
# ----------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import dco
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"

# ---------------------------------------------------------------- synthetic bench
STEP = 5e-12
TICK = 12e-9                  # first tick after a start from rest
CAL = 6e-9
FINE = 3e-9
SWEEP_FIRST = 14e-9           # band 0 after the step from the mid band, in one transient
SWEEP = 8e-9                  # every later band in one transient
FIRST_TICK = 50e-9            # after band 0's start, where its code last rises
VDD = 1.8
VG = 1.1
TAIL = 0.5
LOCK = 14                     # band centred nearest 3.2 GHz in band_frequencies
STAT_CPU = 138.82             # user and system time in dco_ngspice_stat.txt
WEIGHT_ZERO = 14e-9           # fine 0 in the weight slot, from rest
WEIGHT_LINE = 5.2e-9          # every later code of the weight slot
WEIGHT_F0 = 3.21e9            # mid band at fine 0
WEIGHT_LSB = 0.8e6            # mean fine LSB of the weight slot
BINARY = (1.0, 2.0, 4.0, 8.0)
SCALED = (1.0, 2.3, 4.9, 10.3)  # lines 0 to 3 as one scaled element each


def band_frequencies():
    """20 MHz a band, 50 MHz of fine range, so every overlap is 60 %."""
    fine_zero = [3.5e9 - 20e6 * band for band in range(dco.BANDS)]
    fine_top = [value - 50e6 for value in fine_zero]
    return fine_zero, fine_top


def band_codes():
    """One code more every four bands, so the lock band's neighbours differ by one."""
    return [10 + (band + 1) // 4 for band in range(dco.BANDS)]


def slot_plan(one_run):
    """Start, fine switch and stop of every slot, in the time of its own table."""
    first = (0.0, TICK + 18 * CAL, TICK + 18 * CAL + FINE)
    if not one_run:
        return [first] + [(0.0, TICK + CAL, TICK + CAL + FINE)] * (dco.SLOTS - 1)
    plan, start = [first], first[2]
    for length in [SWEEP_FIRST] + [SWEEP] * (dco.BANDS - 1):
        plan.append((start, start + length - FINE, start + length))
        start += length
    return plan


def slot_settings(one_run, codes, search_codes, search_amplitude, amplitude, pushing):
    """Band, code before the tick, code, peak and frequency offset of every slot."""
    peaks = [amplitude[band] if np.ndim(amplitude) else amplitude for band in range(dco.BANDS)]
    mid = codes[dco.MID_BAND]
    if one_run:
        sweep = search_codes or [mid] * dco.BANDS
        return [(dco.MID_BAND, mid - 1, mid, peaks[dco.MID_BAND], 0.0)] + \
            [(band, sweep[band], sweep[band], peaks[band], 0.0) for band in range(dco.BANDS)]
    search_codes = search_codes or (mid, mid)
    settings = [(band, codes[band - 1] if band else codes[0] - 1, codes[band], peaks[band], 0.0)
                for band in range(dco.BANDS)]
    for index, (slot, band) in enumerate(dco.SEARCH_SLOTS.items()):
        offset = pushing[index] * (search_codes[index] - codes[band])
        settings.append((band, search_codes[index], search_codes[index], search_amplitude[index], offset))
    return settings


def synthetic(fine_zero, fine_top, one_run=False, amplitude=0.6, codes=None, silent=(), upper=(), ringing=(),
              p1_offset=0.0, search_amplitude=(0.8, 0.5), search_codes=None, pushing=(0.0, 0.0),
              amp_low=(), amp_toggle=(), below=0.45, carried_from=None):
    """Tables of the bench, one a slot from rest or one for the whole run: fine 0, then fine 63."""
    codes = band_codes() if codes is None else codes
    plan = slot_plan(one_run)
    settings = slot_settings(one_run, codes, search_codes, search_amplitude, amplitude, pushing)
    spans = [(0.0, plan[-1][2])] if one_run else [(0.0, stop) for _, _, stop in plan]
    tables = []
    for start_time, stop_time in spans:
        time = np.arange(start_time, stop_time + STEP / 2, STEP)
        tables.append({"time": time, "fine": np.zeros_like(time), "ok": np.zeros_like(time),
                       "code": np.zeros_like(time), "vp": np.zeros_like(time), "sign": np.ones_like(time)})

    for slot, ((start, switch, stop), (band, before, code, peak, offset)) in enumerate(zip(plan, settings)):
        table = tables[0] if one_run else tables[slot]
        time = table["time"]
        last = not one_run or slot == len(plan) - 1
        running = (time >= start) & ((time < stop) | last)
        table["fine"][(time >= switch) & running] = VDD
        table["code"][running] = code
        if slot:
            if carried_from and slot < len(carried_from):
                before = carried_from[slot]
            table["code"][running & (time < start + (0.0 if one_run else TICK))] = before
        if slot in amp_toggle:
            table["ok"][(time >= switch - 4e-9) & (time < switch - 3.9e-9)] = VDD
        elif slot not in amp_low:
            table["ok"][(time >= switch - 3e-9) & running] = VDD
        if slot in silent:
            continue

        scale = 2.65 if slot in upper else 1.0
        zero, top = (fine_zero[band] + offset) * scale, (fine_top[band] + offset) * scale
        begin = start if slot in ringing or (one_run and slot) else start + 1e-9

        def burst(first, final, level, frequency):
            mask = (time >= first) & (time < final)
            table["vp"][mask] = level * np.sin(2 * math.pi * frequency * time[mask])
            if slot in upper:
                table["sign"][mask] = -1.0

        if slot == 0:
            burst(begin, start + FIRST_TICK, below, zero)
            burst(start + FIRST_TICK, switch, peak, zero)
            table["code"][(time >= start) & (time < start + FIRST_TICK)] = before
        else:
            burst(begin, switch, peak, zero)
        burst(switch, stop + STEP / 2, peak, top)

    return [columns(table, p1_offset) for table in tables]


def columns(table, p1_offset):
    vp, vs = table["vp"], table["sign"] * math.sqrt(2) * table["vp"]
    result = {
        "time": table["time"],
        "v(dco_en)": np.full_like(table["time"], VDD),
        "v(fine_seg9)": table["fine"],
        "v(p1)": VDD + vp / 2 + p1_offset,
        "v(p2)": VDD - vp / 2,
        "v(s1)": VG + vs / 2,
        "v(s2)": VG - vs / 2,
        "v(tail)": np.full_like(table["time"], TAIL),
        "v(amp_ok)": table["ok"],
    }
    for bit, name in enumerate(dco.TAIL_BITS):
        result[name] = VDD * (np.floor(table["code"] / 2 ** bit) % 2)
    return result


def line_levels(codes):
    """Levels of the ten fine lines for each fine code."""
    codes = np.asarray(codes)
    levels = [(codes >> bit) & 1 for bit in range(3)]
    levels += [(codes >> 3) > line for line in range(7)]
    return [VDD * np.asarray(level, dtype=float) for level in levels]


def weight_slot(weights=BINARY, codes=dco.WEIGHT_CODES, line=WEIGHT_LINE, top=63.0, tail=None, silent=(),
                moved=None):
    """Table of the weight slot: each code held in turn, at f0 less its weight in mean LSB.

    moved = (code, LSB) raises that code's frequency by LSB over the second half of its read.
    """
    offsets = {0: 0.0, 1: weights[0], 2: weights[1], 4: weights[2], 8: weights[3], 63: top}
    time = np.arange(0.0, WEIGHT_ZERO + line * (len(codes) - 1) + STEP / 2, STEP)
    span = np.where(time < WEIGHT_ZERO, 0, 1 + np.floor((time - WEIGHT_ZERO) / line)).astype(int)
    span = np.minimum(span, len(codes) - 1)
    held = np.asarray(codes)[span]
    frequency = WEIGHT_F0 - WEIGHT_LSB * np.array([offsets.get(code, 0.0) for code in held])
    if moved:
        index = list(codes).index(moved[0])
        end = WEIGHT_ZERO + index * line - dco.GUARD
        frequency[(span == index) & (time >= end - dco.WEIGHT_READ / 2)] += moved[1] * WEIGHT_LSB
    vp = 0.6 * np.sin(2 * math.pi * np.cumsum(frequency) * STEP)
    vp[time < 1e-9] = 0.0
    for code in silent:
        vp[held == code] = 0.0

    tail = band_codes()[dco.MID_BAND] if tail is None else tail
    levels = line_levels(held)
    table = columns({"time": time, "fine": levels[9], "ok": np.zeros_like(time), "code": np.full_like(time, tail),
                     "vp": vp, "sign": np.ones_like(time)}, 0.0)
    for index, level in enumerate(levels[:9]):
        table[f"v(fine_seg{index})"] = level
    return table


def weigh(table):
    return dco.fine_weights(dco.prepared(table), band_codes()[dco.MID_BAND])


def weights_of_steps(steps):
    """Weights of lines 0 to 3 that give these steps across the four kinds of boundary."""
    weights = []
    for step in steps:
        weights.append(step + sum(weights))
    return tuple(weights)


def evaluate(tables, one_run=False):
    slots = dco.one_run_slots(tables[0]) if one_run else dco.restart_slots(tables)
    return dco.evaluate(slots, not one_run)


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")


def write_run(folder, tables, one_run=False):
    if one_run:
        write_table(folder / dco.WAVE_FILE, tables[0])
        shutil.copy(CASES / "dco_run_one.log", folder / dco.LOG_FILE)
    else:
        for slot, table in enumerate(tables):
            write_table(folder / dco.SLOT_FILE.format(slot), table)
        write_table(folder / dco.SLOT_FILE.format(dco.WEIGHT_SLOT), weight_slot(SCALED))
        shutil.copy(CASES / "dco_run.log", folder / dco.LOG_FILE)
    shutil.copy(CASES / "dco_ngspice_stat.txt", folder / dco.STAT_FILE)


def vdg_of(swing):
    return VDD + swing / 2 - VG + math.sqrt(2) * swing / 2


# ---------------------------------------------------------------- known answers
@pytest.mark.parametrize("one_run", [False, True])
def test_band_edges_and_overlap_of_known_bursts(one_run):
    fine_zero, fine_top = band_frequencies()
    figures, results, _ = evaluate(synthetic(fine_zero, fine_top, one_run), one_run)
    bands = results[1:] if one_run else results[:dco.BANDS]
    measured_zero = [result["frequency"][0] for result in bands]
    measured_top = [result["frequency"][1] for result in bands]
    assert figures["f_high_ghz"] == pytest.approx(3.5, abs=1e-3)
    assert figures["f_low_ghz"] == pytest.approx((3.5e9 - 20e6 * 31 - 50e6) / 1e9, abs=1e-3)
    assert figures["band_overlap_pct"] == pytest.approx(60.0, abs=1.5)
    assert np.allclose(measured_zero, fine_zero, rtol=2e-4)
    assert np.allclose(measured_top, fine_top, rtol=2e-4)


def test_lower_mode_is_judged_on_restarts_only():
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = evaluate(synthetic(fine_zero, fine_top))
    assert figures["lower_mode"] == 1.0
    figures, _, _ = evaluate(synthetic(fine_zero, fine_top, one_run=True), one_run=True)
    assert "lower_mode" not in figures


@pytest.mark.parametrize("one_run", [False, True])
def test_pair_stress_of_known_swing(one_run):
    fine_zero, fine_top = band_frequencies()
    tables = synthetic(fine_zero, fine_top, one_run, amplitude=0.6, search_amplitude=(0.6, 0.5))
    figures, _, _ = evaluate(tables, one_run)
    assert figures["vds_peak_v"] == pytest.approx(VDD + 0.3 - TAIL, abs=2e-3)
    assert figures["vdg_peak_v"] == pytest.approx(vdg_of(0.6), abs=2e-3)


@pytest.mark.parametrize("one_run", [False, True])
def test_pair_stress_sees_band_zero_at_the_mid_band_code(one_run):
    # Band 0 at the mid-band code swings most, as in the bench
    fine_zero, fine_top = band_frequencies()
    peaks = [0.9] + [0.6] * (dco.BANDS - 1) if one_run else 0.6
    tables = synthetic(fine_zero, fine_top, one_run, amplitude=peaks, search_amplitude=(0.9, 0.5))
    figures, _, _ = evaluate(tables, one_run)
    assert figures["vdg_peak_v"] == pytest.approx(vdg_of(0.9), abs=2e-3)
    assert figures["swing_search_max_v"] == pytest.approx(0.9, abs=3e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_swing_range_over_bands_in_either_order(rising):
    fine_zero, fine_top = band_frequencies()
    peaks = np.linspace(0.3, 0.9, dco.BANDS)
    if not rising:
        peaks = peaks[::-1]
    figures, _, _ = evaluate(synthetic(fine_zero, fine_top, amplitude=peaks))
    assert figures["swing_min_v"] == pytest.approx(0.3, abs=3e-3)
    assert figures["swing_max_v"] == pytest.approx(0.9, abs=3e-3)


@pytest.mark.parametrize("search", [(0.8, 0.5), (0.5, 0.8)])
def test_search_swing_range_in_either_order(search):
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = evaluate(synthetic(fine_zero, fine_top, search_amplitude=search))
    assert figures["swing_search_min_v"] == pytest.approx(0.5, abs=3e-3)
    assert figures["swing_search_max_v"] == pytest.approx(0.8, abs=3e-3)
    assert figures["swing_min_v"] == pytest.approx(0.6, abs=3e-3)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_pair_stress_takes_the_worse_device(offset):
    fine_zero, fine_top = band_frequencies()
    tables = synthetic(fine_zero, fine_top, amplitude=0.6, p1_offset=offset, search_amplitude=(0.6, 0.5))
    figures, _, _ = evaluate(tables)
    assert figures["vds_peak_v"] == pytest.approx(VDD + 0.3 - TAIL + max(offset, 0.0), abs=2e-3)


@pytest.mark.parametrize("narrow_first", [True, False])
def test_overlap_takes_the_least_pair_in_either_order(narrow_first):
    fine_zero = [3.30e9, 3.27e9, 3.24e9]
    fine_top = [3.25e9, 3.22e9, 3.19e9]
    # The narrow pair of bands is either the first or the second
    fine_zero[1] = 3.27e9 if narrow_first else 3.28e9
    fine_zero[2] = 3.25e9 if narrow_first else 3.24e9
    expected = 40.0 if narrow_first else (3.24e9 - 3.22e9) / (3.28e9 - 3.22e9) * 100
    assert dco.band_overlap(fine_zero, fine_top) == pytest.approx(expected)


def test_overlap_sign_follows_the_gap():
    # Band 1 starts below the bottom of band 0, so the overlap is negative
    assert dco.band_overlap([3.30e9, 3.20e9], [3.25e9, 3.15e9]) == pytest.approx(-100.0)


# ---------------------------------------------------------------- calibration and lock band
def test_calibrated_codes_and_lock_band():
    fine_zero, fine_top = band_frequencies()
    _, _, calibration = evaluate(synthetic(fine_zero, fine_top))
    assert calibration["codes"] == band_codes()
    assert calibration["mid_code"] == band_codes()[dco.MID_BAND]
    assert calibration["lock_band"] == LOCK
    assert calibration["lock_code"] == band_codes()[LOCK]


def test_one_run_holds_the_mid_band_code_in_every_band():
    fine_zero, fine_top = band_frequencies()
    figures, _, calibration = evaluate(synthetic(fine_zero, fine_top, one_run=True, amplitude=0.7), one_run=True)
    mid = band_codes()[dco.MID_BAND]
    assert calibration["mid_code"] == mid
    assert calibration["codes"] == [mid] * dco.BANDS
    assert calibration["lock_band"] == LOCK
    assert figures["swing_mid_v"] == pytest.approx(0.7, abs=3e-3)
    assert figures["coarse_step_mhz"] == pytest.approx(20.0, abs=0.15)


@pytest.mark.parametrize("one_run", [False, True])
def test_threshold_bracket_of_the_first_slot(one_run):
    fine_zero, fine_top = band_frequencies()
    _, _, calibration = evaluate(synthetic(fine_zero, fine_top, one_run, below=0.45), one_run)
    below_code, below, at_code, at = calibration["bracket"]
    calibrated = band_codes()[dco.MID_BAND if one_run else 0]
    assert (below_code, at_code) == (calibrated - 1, calibrated)
    assert below == pytest.approx(0.45, abs=3e-3)
    assert at == pytest.approx(0.6, abs=3e-3)


@pytest.mark.parametrize("upper_first", [True, False])
def test_lock_band_takes_the_nearer_centre_in_either_order(upper_first):
    # Both bands hold 3.2 GHz; the one centred 5 MHz away wins over 15 MHz
    near, far = (3.23e9, 3.18e9), (3.24e9, 3.19e9)
    first, second = (far, near) if upper_first else (near, far)
    expected = 1 if upper_first else 0
    assert dco.lock_band([first[0], second[0]], [first[1], second[1]]) == expected


def test_lock_band_out_of_range_fails():
    with pytest.raises(MeasurementError):
        dco.lock_band([3.5e9, 3.45e9], [3.45e9, 3.4e9])


@pytest.mark.parametrize("pushing, expected", [(3e6, 21.5e6), (-3e6, 18.5e6)])
def test_coarse_step_moves_neighbours_to_the_lock_code(pushing, expected):
    fine_zero, fine_top = band_frequencies()
    step = dco.coarse_step(fine_zero, fine_top, band_codes(), LOCK, pushing)
    assert step == pytest.approx(expected)


@pytest.mark.parametrize("pushing", [(3e6, 1e6), (1e6, 3e6), (-2e6, -2e6)])
def test_pushing_from_the_search_slots_of_known_bursts(pushing):
    fine_zero, fine_top = band_frequencies()
    figures, _, calibration = evaluate(synthetic(fine_zero, fine_top, pushing=pushing))
    assert calibration["end_pushing"][0] == pytest.approx(pushing[0], abs=0.1e6)
    assert calibration["end_pushing"][dco.BANDS - 1] == pytest.approx(pushing[1], abs=0.1e6)
    at_lock = pushing[0] + (pushing[1] - pushing[0]) * LOCK / (dco.BANDS - 1)
    assert calibration["pushing"] == pytest.approx(at_lock, abs=0.1e6)
    assert figures["fine_lsb_mhz"] == pytest.approx(50 / 63, rel=2e-3)
    assert figures["coarse_step_mhz"] == pytest.approx(20 + at_lock / 2e6, abs=0.15)
    assert figures["coarse_fine_ratio"] == pytest.approx(figures["coarse_step_mhz"] / figures["fine_lsb_mhz"])


def test_pushing_unmeasured_leaves_the_step_out_where_codes_differ():
    # Both band ends run the mid-band code, so no slot measures pushing
    fine_zero, fine_top = band_frequencies()
    codes = [14] * dco.BANDS
    codes[LOCK + 1] = 15
    figures, _, calibration = evaluate(synthetic(fine_zero, fine_top, codes=codes))
    assert calibration["pushing"] is None
    assert "coarse_step_mhz" not in figures
    assert dco.step_figures(fine_zero, fine_top, [14] * dco.BANDS, LOCK, None)["coarse_step_mhz"] == \
        pytest.approx(20.0)


def test_band_ending_with_amp_ok_low_fails():
    fine_zero, fine_top = band_frequencies()
    with pytest.raises(MeasurementError, match="band 9"):
        evaluate(synthetic(fine_zero, fine_top, amp_low=(9,)))


def test_band_whose_amp_ok_toggles_on_the_threshold_passes():
    fine_zero, fine_top = band_frequencies()
    _, _, calibration = evaluate(synthetic(fine_zero, fine_top, amp_toggle=(9,)))
    assert calibration["codes"][9] == band_codes()[9]


def test_search_slot_off_the_mid_band_code_fails():
    fine_zero, fine_top = band_frequencies()
    mid = band_codes()[dco.MID_BAND]
    with pytest.raises(MeasurementError):
        evaluate(synthetic(fine_zero, fine_top, search_codes=(mid, mid + 1)))


def test_one_run_band_off_the_mid_band_code_fails():
    fine_zero, fine_top = band_frequencies()
    codes = [band_codes()[dco.MID_BAND]] * dco.BANDS
    codes[20] += 1
    with pytest.raises(MeasurementError, match="band 20"):
        evaluate(synthetic(fine_zero, fine_top, one_run=True, search_codes=codes), one_run=True)


def test_one_run_calibration_ending_with_amp_ok_low_fails():
    fine_zero, fine_top = band_frequencies()
    with pytest.raises(MeasurementError, match="mid band"):
        evaluate(synthetic(fine_zero, fine_top, one_run=True, amp_low=(0,)), one_run=True)


@pytest.mark.parametrize("shift", [1, -1])
def test_restart_off_the_previous_band_code_fails(shift):
    fine_zero, fine_top = band_frequencies()
    carried = [band_codes()[band - 1] if band else band_codes()[0] for band in range(dco.BANDS)]
    carried[9] += shift
    with pytest.raises(MeasurementError, match="band 9 starts"):
        evaluate(synthetic(fine_zero, fine_top, carried_from=carried))


# ---------------------------------------------------------------- mode and start-up
def test_band_that_never_starts_clears_lower_mode():
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = evaluate(synthetic(fine_zero, fine_top, silent=(7,)))
    assert figures["lower_mode"] == 0.0
    assert figures["f_low_ghz"] is None
    with pytest.raises(MeasurementError):
        dco.emit("f_low_ghz", figures["f_low_ghz"])


@pytest.mark.parametrize("one_run", [False, True])
def test_upper_mode_band(one_run):
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = evaluate(synthetic(fine_zero, fine_top, one_run, upper=(5,)), one_run)
    if one_run:
        assert figures["band_overlap_pct"] is None
    else:
        assert figures["lower_mode"] == 0.0


def test_band_that_does_not_start_at_rest_clears_lower_mode():
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = evaluate(synthetic(fine_zero, fine_top, ringing=(12,)))
    assert figures["lower_mode"] == 0.0


def test_slot_without_its_fine_switch_fails():
    fine_zero, fine_top = band_frequencies()
    tables = synthetic(fine_zero, fine_top)
    tables[4]["v(fine_seg9)"][:] = 0.0
    with pytest.raises(MeasurementError, match="slot 4"):
        evaluate(tables)


def test_disabled_oscillator_fails():
    fine_zero, fine_top = band_frequencies()
    tables = synthetic(fine_zero, fine_top, one_run=True)
    tables[0]["v(dco_en)"][1000:2000] = 0.0
    with pytest.raises(MeasurementError, match="dco_en"):
        evaluate(tables, one_run=True)


# ---------------------------------------------------------------- fine line weights
@pytest.mark.parametrize("weights", [BINARY, SCALED, (1.0, 4.9, 2.3, 10.3), (0.57, 1.43, 2.57, 5.95)])
def test_line_weights_of_known_slot(weights):
    weighed = weigh(weight_slot(weights))
    figures = weighed["figures"]
    for line, weight in enumerate(weights):
        assert figures[f"fine_weight_{line}"] == pytest.approx(weight, abs=0.02)
    assert weighed["lsb"] == pytest.approx(WEIGHT_LSB, rel=2e-3)
    assert weighed["frequency"][0] == pytest.approx(WEIGHT_F0, rel=2e-6)
    assert weighed["frequency"][-1] == pytest.approx(WEIGHT_F0 - 63 * WEIGHT_LSB, rel=2e-6)
    assert weighed["tail_code"] == band_codes()[dco.MID_BAND]


def test_steps_of_scaled_lines():
    figures = weigh(weight_slot(SCALED))["figures"]
    expected = {"bit0": 1.0, "bit1": 1.3, "bit2": 1.6, "thermometer": 2.1}
    for kind, step in expected.items():
        assert figures[f"fine_step_{kind}"] == pytest.approx(step, abs=0.05)
    assert figures["fine_dnl_lsb"] == pytest.approx(1.1, abs=0.05)


def test_binary_lines_give_unit_steps():
    figures = weigh(weight_slot(BINARY))["figures"]
    for kind in ("bit0", "bit1", "bit2", "thermometer"):
        assert figures[f"fine_step_{kind}"] == pytest.approx(1.0, abs=0.05)
    assert figures["fine_dnl_lsb"] < 0.05


@pytest.mark.parametrize("steps, worst", [((1.4, 1.0, 1.1, 0.8), 0.4), ((0.8, 1.1, 1.0, 1.4), 0.4),
                                          ((1.0, 0.45, 1.2, 1.0), 0.55), ((1.0, 1.2, 1.7, 0.9), 0.7),
                                          ((0.57, 0.86, 0.57, 1.69), 0.69), ((1.69, 0.57, 0.86, 0.57), 0.69)])
def test_worst_step_in_either_order(steps, worst):
    figures = weigh(weight_slot(weights_of_steps(steps)))["figures"]
    for kind, step in zip(("bit0", "bit1", "bit2", "thermometer"), steps):
        assert figures[f"fine_step_{kind}"] == pytest.approx(step, abs=0.05)
    assert figures["fine_dnl_lsb"] == pytest.approx(worst, abs=0.05)


def test_steps_follow_the_line_weights():
    steps = dco.line_steps([0.8, 2.0, 4.5, 9.0])
    assert steps == pytest.approx({"bit0": 0.8, "bit1": 1.2, "bit2": 1.7, "thermometer": 1.7})


@pytest.mark.parametrize("moved", [0.3, -0.3])
def test_read_drift_of_a_moving_code(moved):
    weighed = weigh(weight_slot(SCALED, moved=(8, moved)))
    assert weighed["drift"][4] == pytest.approx(moved, abs=0.05)
    assert max(abs(drift) for drift in weighed["drift"][:4]) < 0.03


def test_lines_driven_out_of_order_fail():
    with pytest.raises(MeasurementError, match="holds fine codes"):
        weigh(weight_slot(codes=[0, 1, 4, 2, 8, 63]))


def test_short_codes_fail():
    with pytest.raises(MeasurementError, match="too short"):
        weigh(weight_slot(line=4.9e-9))


@pytest.mark.parametrize("lines, message", [(3.5, "holds fine codes"), (4.5, "too short")])
def test_truncated_slot_fails(lines, message):
    table = weight_slot(SCALED)
    keep = table["time"] < WEIGHT_ZERO + lines * WEIGHT_LINE
    with pytest.raises(MeasurementError, match=message):
        weigh({name: values[keep] for name, values in table.items()})


def test_weight_slot_off_the_mid_band_code_fails():
    with pytest.raises(MeasurementError, match="tail code"):
        weigh(weight_slot(tail=band_codes()[dco.MID_BAND] + 1))


def test_weight_slot_code_that_does_not_run_fails():
    with pytest.raises(MeasurementError, match="fine code 4"):
        weigh(weight_slot(silent=(4,)))


def test_weight_slot_rising_with_the_code_fails():
    with pytest.raises(MeasurementError, match="does not fall"):
        weigh(weight_slot(top=-63.0))


def spoil(path, how):
    if how == "missing":
        path.unlink()
    elif how == "garbled":
        shutil.copy(CASES / "dco_weight_garbled.txt", path)
    else:
        table = weight_slot(SCALED)
        del table["v(fine_seg2)"]
        write_table(path, table)


@pytest.mark.parametrize("how, message", [("missing", "dco_slot34"), ("garbled", "unparsed"),
                                          ("without a line", "fine_seg2")])
def test_unreadable_weight_slot_fails(tmp_path, monkeypatch, how, message):
    fine_zero, fine_top = band_frequencies()
    write_run(tmp_path, synthetic(fine_zero, fine_top))
    spoil(tmp_path / dco.SLOT_FILE.format(dco.WEIGHT_SLOT), how)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match=message):
        dco.main()


# ---------------------------------------------------------------- files
@pytest.mark.parametrize("one_run", [False, True])
def test_main_prints_every_figure(tmp_path, monkeypatch, capsys, one_run):
    fine_zero, fine_top = band_frequencies()
    write_run(tmp_path, synthetic(fine_zero, fine_top, one_run, pushing=(3e6, 3e6)), one_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dco.main()
    output = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(printed["f_high_ghz"]) == pytest.approx(3.5, abs=1e-3)
    assert float(printed["coarse_step_mhz"]) == pytest.approx(20.0 if one_run else 21.5, abs=0.15)
    assert float(printed["cpu_s"]) == pytest.approx(STAT_CPU)
    assert ("lower_mode" in printed) != one_run
    assert ("fine_dnl_lsb" in printed) != one_run
    if not one_run:
        assert float(printed["fine_weight_3"]) == pytest.approx(10.3, abs=0.02)
        assert float(printed["fine_dnl_lsb"]) == pytest.approx(1.1, abs=0.03)
    lock_code = band_codes()[dco.MID_BAND if one_run else LOCK]
    assert f"calibrated tail code {lock_code} in the lock band {LOCK}" in output


def test_schedule_is_read_from_the_log(tmp_path):
    assert dco.schedule(CASES / "dco_run.log") is True
    assert dco.schedule(CASES / "dco_run_one.log") is False
    both = (CASES / "dco_run.log").read_text() + (CASES / "dco_run_one.log").read_text()
    (tmp_path / "both.log").write_text(both)
    with pytest.raises(MeasurementError):
        dco.schedule(tmp_path / "both.log")
    (tmp_path / "none.log").write_text("Total analysis time (seconds) = 287.5\n")
    with pytest.raises(MeasurementError):
        dco.schedule(tmp_path / "none.log")


def test_missing_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        dco.main()
    shutil.copy(CASES / "dco_run.log", tmp_path / dco.LOG_FILE)
    with pytest.raises(MeasurementError):
        dco.main()


def test_missing_slot_table_fails(tmp_path, monkeypatch):
    fine_zero, fine_top = band_frequencies()
    write_run(tmp_path, synthetic(fine_zero, fine_top))
    (tmp_path / dco.SLOT_FILE.format(20)).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        dco.main()


def test_slot_tables_beside_one_run_fail(tmp_path, monkeypatch):
    fine_zero, fine_top = band_frequencies()
    write_run(tmp_path, synthetic(fine_zero, fine_top, one_run=True), one_run=True)
    write_table(tmp_path / dco.SLOT_FILE.format(0), synthetic(fine_zero, fine_top)[0])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        dco.main()


def test_missing_cpu_time_fails(tmp_path, monkeypatch):
    fine_zero, fine_top = band_frequencies()
    write_run(tmp_path, synthetic(fine_zero, fine_top, one_run=True), one_run=True)
    (tmp_path / dco.STAT_FILE).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        dco.main()


def test_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shutil.copy(CASES / "dco_run_one.log", tmp_path / dco.LOG_FILE)
    shutil.copy(CASES / "dco_wave_garbled.txt", tmp_path / dco.WAVE_FILE)
    with pytest.raises(MeasurementError):
        dco.main()


@pytest.mark.parametrize("column", ["v(tail)", "v(amp_ok)", "v(tail3)"])
def test_missing_column_fails(tmp_path, monkeypatch, column):
    fine_zero, fine_top = band_frequencies()
    tables = synthetic(fine_zero, fine_top, one_run=True)
    del tables[0][column]
    write_run(tmp_path, tables, one_run=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        dco.main()


def test_short_run_fails():
    fine_zero, fine_top = band_frequencies()
    table = synthetic(fine_zero, fine_top, one_run=True)[0]
    keep = table["time"] < slot_plan(True)[dco.BANDS][0]
    with pytest.raises(MeasurementError):
        evaluate([{name: values[keep] for name, values in table.items()}], one_run=True)
    with pytest.raises(MeasurementError):
        evaluate(synthetic(fine_zero, fine_top)[:dco.BANDS])
