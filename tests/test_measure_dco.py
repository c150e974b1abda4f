# ----------------------------------------------------------------------------
# test_measure_dco.py -- DCO bench measurement on synthetic bursts
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from measure import dco
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"

# ---------------------------------------------------------------- synthetic bench
STEP = 5e-12
TOFF = 7e-9
TSTART = 16e-9
TSTART_FIRST = 118e-9
TSTART_RAMP = 24e-9
TFINE = 3e-9
TBAND = TOFF + TSTART + TFINE
TBAND_FIRST = TOFF + TSTART_FIRST + TFINE
FIRST_TICK = 50e-9            # after band 0's restart, where its code last rises
VDD = 1.8
VG = 1.1
TAIL = 0.5
LOCK = 14                     # band centred nearest 3.2 GHz in band_frequencies
PUSHING = 3e6


def band_frequencies():
    """20 MHz a band, 50 MHz of fine range, so every overlap is 60 %."""
    fine_zero = [3.5e9 - 20e6 * band for band in range(dco.BANDS)]
    fine_top = [value - 50e6 for value in fine_zero]
    return fine_zero, fine_top


def band_codes():
    """One code more every four bands, so the lock band's neighbours differ by one."""
    return [10 + (band + 1) // 4 for band in range(dco.BANDS)]


def slot_times(slot):
    start = 0.0 if slot == 0 else TBAND_FIRST + (slot - 1) * TBAND
    span = TSTART_FIRST if slot == 0 else TSTART_RAMP if slot == dco.RAMP_SLOT else TSTART
    restart = start + TOFF
    return restart, restart + span, restart + span + TFINE


def synthetic(fine_zero, fine_top, amplitude=0.6, codes=None, silent=(), upper=(), ringing=(), p1_offset=0.0,
              search_amplitude=(0.8, 0.5), search_codes=None, ramp=None, amp_low=(), amp_toggle=(), below=0.45):
    """Columns of the bench: every slot restarts, runs at fine 0, then at fine 63."""
    codes = band_codes() if codes is None else codes
    search_codes = search_codes or (codes[dco.MID_BAND], codes[dco.MID_BAND])
    ramp = {"band": LOCK, "code": 13, "step": 1, "pushing": PUSHING, "swing": 0.55, **(ramp or {})}
    time = np.arange(0.0, slot_times(dco.RAMP_SLOT)[2] + 0.5e-9, STEP)
    enable = np.zeros_like(time)
    fine = np.zeros_like(time)
    ok = np.zeros_like(time)
    code = np.zeros_like(time)
    vp = np.zeros_like(time)
    sign = np.ones_like(time)

    def burst(start, end, peak, frequency, flip=False):
        mask = (time >= start) & (time < end)
        vp[mask] = peak * np.sin(2 * math.pi * frequency * time[mask])
        if flip:
            sign[mask] = -1.0

    for slot in range(dco.SLOTS):
        restart, switch, stop = slot_times(slot)
        enable[(time >= restart) & (time < stop)] = VDD
        fine[(time >= switch) & (time < stop)] = VDD
        running = (time >= restart) & (time < stop)
        band = slot if slot < dco.BANDS else dco.SEARCH_SLOTS.get(slot, ramp["band"])
        if slot < dco.BANDS:
            code[running] = codes[slot]
            peak = amplitude[slot] if np.ndim(amplitude) else amplitude
            if slot in amp_toggle:
                ok[(time >= switch - 4e-9) & (time < switch - 3.9e-9)] = VDD
            elif slot not in amp_low:
                ok[(time >= switch - 3e-9) & (time < stop)] = VDD
        elif slot in dco.SEARCH_SLOTS:
            code[running] = search_codes[slot - dco.BANDS]
            peak = search_amplitude[slot - dco.BANDS]
        else:
            code[running] = ramp["code"]
            code[(time >= switch - dco.CODE_STEP) & (time < stop)] = ramp["code"] + ramp["step"]
            peak = 0.6

        if slot in silent:
            continue
        top = fine_top[band] * (2.65 if slot in upper else 1.0)
        zero = fine_zero[band] * (2.65 if slot in upper else 1.0)
        end = stop + TOFF + 1e-9 if slot + 1 in ringing else stop
        if slot == 0:
            burst(restart + 1e-9, restart + FIRST_TICK, below, zero)
            burst(restart + FIRST_TICK, switch, peak, zero)
            code[(time >= restart) & (time < restart + FIRST_TICK)] = codes[0] - 1
        elif slot == dco.RAMP_SLOT:
            burst(restart + 1e-9, switch - dco.CODE_STEP, ramp["swing"], zero - ramp["pushing"])
            burst(switch - dco.CODE_STEP, switch, peak, zero)
        else:
            burst(restart + 1e-9, switch, peak, zero, slot in upper)
        burst(switch, end, peak, top, slot in upper)

    vs = sign * math.sqrt(2) * vp
    table = {
        "time": time,
        "v(dco_en)": enable,
        "v(fine_seg9)": fine,
        "v(p1)": VDD + vp / 2 + p1_offset,
        "v(p2)": VDD - vp / 2,
        "v(s1)": VG + vs / 2,
        "v(s2)": VG - vs / 2,
        "v(tail)": np.full_like(time, TAIL),
        "v(amp_ok)": ok,
    }
    for bit, name in enumerate(dco.TAIL_BITS):
        table[name] = VDD * (np.floor(code / 2 ** bit) % 2)
    return table


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")


def vdg_of(swing):
    return VDD + swing / 2 - VG + math.sqrt(2) * swing / 2


# ---------------------------------------------------------------- known answers
def test_band_edges_and_overlap_of_known_bursts():
    fine_zero, fine_top = band_frequencies()
    figures, results, _ = dco.evaluate(synthetic(fine_zero, fine_top))
    measured_zero = [result["frequency"][0] for result in results[:dco.BANDS]]
    measured_top = [result["frequency"][1] for result in results[:dco.BANDS]]
    assert figures["f_high_ghz"] == pytest.approx(3.5, abs=1e-3)
    assert figures["f_low_ghz"] == pytest.approx((3.5e9 - 20e6 * 31 - 50e6) / 1e9, abs=1e-3)
    assert figures["band_overlap_pct"] == pytest.approx(60.0, abs=1.5)
    assert figures["lower_mode"] == 1.0
    assert np.allclose(measured_zero, fine_zero, rtol=2e-4)
    assert np.allclose(measured_top, fine_top, rtol=2e-4)


def test_pair_stress_of_known_swing():
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = dco.evaluate(synthetic(fine_zero, fine_top, amplitude=0.6, search_amplitude=(0.6, 0.5)))
    assert figures["vds_peak_v"] == pytest.approx(VDD + 0.3 - TAIL, abs=2e-3)
    assert figures["vdg_peak_v"] == pytest.approx(vdg_of(0.6), abs=2e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_swing_range_over_bands_in_either_order(rising):
    fine_zero, fine_top = band_frequencies()
    peaks = np.linspace(0.3, 0.9, dco.BANDS)
    if not rising:
        peaks = peaks[::-1]
    figures, _, _ = dco.evaluate(synthetic(fine_zero, fine_top, amplitude=peaks))
    assert figures["swing_min_v"] == pytest.approx(0.3, abs=3e-3)
    assert figures["swing_max_v"] == pytest.approx(0.9, abs=3e-3)


@pytest.mark.parametrize("search", [(0.8, 0.5), (0.5, 0.8)])
def test_search_swing_range_in_either_order(search):
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = dco.evaluate(synthetic(fine_zero, fine_top, search_amplitude=search))
    assert figures["swing_search_min_v"] == pytest.approx(0.5, abs=3e-3)
    assert figures["swing_search_max_v"] == pytest.approx(0.8, abs=3e-3)
    assert figures["swing_min_v"] == pytest.approx(0.6, abs=3e-3)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_pair_stress_takes_the_worse_device(offset):
    fine_zero, fine_top = band_frequencies()
    table = synthetic(fine_zero, fine_top, amplitude=0.6, p1_offset=offset, search_amplitude=(0.6, 0.5))
    figures, _, _ = dco.evaluate(table)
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
    _, results, calibration = dco.evaluate(synthetic(fine_zero, fine_top))
    assert calibration["codes"] == band_codes()
    assert calibration["mid_code"] == band_codes()[dco.MID_BAND]
    assert calibration["lock_band"] == LOCK
    assert calibration["lock_code"] == band_codes()[LOCK]
    assert results[dco.RAMP_SLOT]["code"] == 14


def test_threshold_bracket_of_band_zero():
    fine_zero, fine_top = band_frequencies()
    _, _, calibration = dco.evaluate(synthetic(fine_zero, fine_top, below=0.45))
    below_code, below, at_code, at = calibration["bracket"]
    assert (below_code, at_code) == (band_codes()[0] - 1, band_codes()[0])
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


@pytest.mark.parametrize("pushing", [3e6, -2e6])
def test_pushing_lsb_and_ratio_of_known_bursts(pushing):
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = dco.evaluate(synthetic(fine_zero, fine_top, ramp={"pushing": pushing}))
    assert figures["pushing_mhz_per_code"] == pytest.approx(pushing / 1e6, abs=0.15)
    assert figures["fine_lsb_mhz"] == pytest.approx(50 / 63, rel=2e-3)
    assert figures["coarse_step_mhz"] == pytest.approx(20 + pushing / 2e6, abs=0.15)
    assert figures["coarse_fine_ratio"] == pytest.approx(figures["coarse_step_mhz"] / figures["fine_lsb_mhz"])


def test_ramp_swing_and_stress_before_the_code_step():
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = dco.evaluate(synthetic(fine_zero, fine_top, amplitude=0.5, search_amplitude=(0.5, 0.5),
                                           ramp={"swing": 0.7}))
    assert figures["swing_ramp_v"] == pytest.approx(0.7, abs=3e-3)
    assert figures["vdg_ramp_v"] == pytest.approx(vdg_of(0.7), abs=2e-3)
    # After the step the slot runs at 0.6 V, which the ramp figures must not see
    assert figures["vdg_peak_v"] == pytest.approx(vdg_of(0.7), abs=2e-3)


def test_band_ending_with_amp_ok_low_fails():
    fine_zero, fine_top = band_frequencies()
    with pytest.raises(MeasurementError, match="band 9"):
        dco.evaluate(synthetic(fine_zero, fine_top, amp_low=(9,)))


def test_band_whose_amp_ok_toggles_on_the_threshold_passes():
    fine_zero, fine_top = band_frequencies()
    _, _, calibration = dco.evaluate(synthetic(fine_zero, fine_top, amp_toggle=(9,)))
    assert calibration["codes"][9] == band_codes()[9]


def test_search_slot_off_the_mid_band_code_fails():
    fine_zero, fine_top = band_frequencies()
    mid = band_codes()[dco.MID_BAND]
    with pytest.raises(MeasurementError):
        dco.evaluate(synthetic(fine_zero, fine_top, search_codes=(mid, mid + 1)))


def test_ramp_slot_outside_the_lock_band_fails():
    fine_zero, fine_top = band_frequencies()
    with pytest.raises(MeasurementError, match="lock band"):
        dco.evaluate(synthetic(fine_zero, fine_top, ramp={"band": LOCK + 3}))


@pytest.mark.parametrize("step", [0, 2])
def test_ramp_code_step_other_than_one_fails(step):
    fine_zero, fine_top = band_frequencies()
    with pytest.raises(MeasurementError):
        dco.evaluate(synthetic(fine_zero, fine_top, ramp={"step": step}))


# ---------------------------------------------------------------- mode and start-up
def test_band_that_never_starts_clears_lower_mode():
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = dco.evaluate(synthetic(fine_zero, fine_top, silent=(7,)))
    assert figures["lower_mode"] == 0.0
    assert figures["f_low_ghz"] is None
    with pytest.raises(MeasurementError):
        dco.emit("f_low_ghz", figures["f_low_ghz"])


def test_upper_mode_band_clears_lower_mode():
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = dco.evaluate(synthetic(fine_zero, fine_top, upper=(5,)))
    assert figures["lower_mode"] == 0.0


def test_band_that_did_not_ring_down_clears_lower_mode():
    fine_zero, fine_top = band_frequencies()
    figures, _, _ = dco.evaluate(synthetic(fine_zero, fine_top, ringing=(12,)))
    assert figures["lower_mode"] == 0.0


# ---------------------------------------------------------------- files
def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    fine_zero, fine_top = band_frequencies()
    write_table(tmp_path / dco.WAVE_FILE, synthetic(fine_zero, fine_top))
    (tmp_path / dco.LOG_FILE).write_text((CASES / "dco_run.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dco.main()
    output = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(printed["f_high_ghz"]) == pytest.approx(3.5, abs=1e-3)
    assert float(printed["lower_mode"]) == 1.0
    assert float(printed["pushing_mhz_per_code"]) == pytest.approx(3.0, abs=0.15)
    assert float(printed["cpu_s"]) == pytest.approx(287.5)
    assert "tail_code" not in printed
    assert f"calibrated tail code {band_codes()[LOCK]} in the lock band {LOCK}" in output


def test_cpu_seconds_from_log():
    assert dco.cpu_seconds(CASES / "dco_run.log") == pytest.approx(287.5)


def test_missing_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        dco.main()
    with pytest.raises(MeasurementError):
        dco.cpu_seconds(tmp_path / dco.LOG_FILE)
    (tmp_path / dco.LOG_FILE).write_text("tail_code = 6\n")
    with pytest.raises(MeasurementError):
        dco.cpu_seconds(tmp_path / dco.LOG_FILE)


def test_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / dco.WAVE_FILE).write_text((CASES / "dco_wave_garbled.txt").read_text())
    with pytest.raises(MeasurementError):
        dco.main()


@pytest.mark.parametrize("column", ["v(tail)", "v(amp_ok)", "v(tail3)"])
def test_missing_column_fails(tmp_path, monkeypatch, column):
    fine_zero, fine_top = band_frequencies()
    table = synthetic(fine_zero, fine_top)
    del table[column]
    write_table(tmp_path / dco.WAVE_FILE, table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        dco.main()


def test_short_run_fails():
    fine_zero, fine_top = band_frequencies()
    table = synthetic(fine_zero, fine_top)
    keep = table["time"] < slot_times(dco.BANDS)[0]
    with pytest.raises(MeasurementError):
        dco.evaluate({name: values[keep] for name, values in table.items()})
