# ----------------------------------------------------------------------------
# test_model_bench.py -- deck helpers and readings of the model bench
# ----------------------------------------------------------------------------
import copy
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import model as bench
from benches.tail_cal import Calibration
from measure.waveform import MeasurementError
from model.blocks import Blocks, DcoPoint, Divider, PhaseNoise, Tdc, fit_dco, fit_lines
from model.logic_plant import load_setting


def test_header_gets_the_requested_temperature(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text("* run at tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    path = bench.header({"SIGNOFF_HEADER": str(source)}, tmp_path, -40.0)
    text = path.read_text()
    assert ".temp -40\n" in text and ".temp 27" not in text and ".param vdd=1.8" in text


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.TEMP 125\n"])
def test_header_without_one_temperature_raises(tmp_path, text):
    source = tmp_path / "header.spice"
    source.write_text(text)
    with pytest.raises(MeasurementError, match="temperature"):
        bench.header({"SIGNOFF_HEADER": str(source)}, tmp_path, 125.0)


# Lines 0 to 2 and one thermometer line, in units of line 0
LINES = np.array([1.0, 2.31, 4.91, 10.30])


def tank(band, fine, lines=LINES, offset=9.0e-20):
    on = np.array([fine % 2, fine // 2 % 2, fine // 4 % 2, fine // 8])
    return 1 / np.sqrt(offset + 1.1e-21 * band + 5e-23 * np.asarray(lines) @ on)


def test_dco_codes_toggle_each_line_after_the_lock_band():
    assert bench.dco_codes(13, 23, 11) == [(11, 23, 11), (12, 23, 11), (13, 23, 11), (13, 22, 11), (13, 21, 11),
                                           (13, 19, 11), (13, 31, 11), (13, 23, 11), (14, 23, 11), (15, 23, 11)]
    assert bench.dco_codes(0, 60, 9) == [(0, 60, 9), (0, 61, 9), (0, 62, 9), (0, 56, 9), (0, 52, 9),
                                         (0, 60, 9), (1, 60, 9), (2, 60, 9)]
    assert bench.locate_codes(13, 12) == [(11, 16, 12), (12, 16, 12), (13, 16, 12), (13, 48, 12),
                                          (14, 16, 12), (15, 16, 12)]


@pytest.mark.parametrize("band, base", [(13, 23), (0, 0), (31, 63), (5, 7), (5, 8), (20, 56)])
def test_each_deck_resolves_every_line(band, base):
    codes = bench.dco_codes(band, base, 12)
    assert len(codes) <= 10
    row = fit_lines([DcoPoint(27.0, value, fine, tank(value, fine)) for value, fine, _ in codes])
    assert row[2:] == pytest.approx(5e-23 * LINES, rel=1e-8)


@pytest.mark.parametrize("rate", [-40e3, 25e3])
def test_drift_between_two_reads_of_the_base_is_taken_out(rate):
    codes = bench.dco_codes(13, 23, 11)
    true = [tank(band, fine) for band, fine, _ in codes]
    read = [value + rate * index for index, value in enumerate(true)]
    kept, corrected = bench.drift_corrected(codes, read)
    assert kept == codes[:7] + codes[8:]
    first = codes.index((13, 23, 11))
    assert corrected[:first + 1] == pytest.approx(read[:first + 1], abs=1e-3)
    steps = np.array(corrected[first + 1:7]) - corrected[first]
    assert steps == pytest.approx(np.array(true[first + 1:7]) - true[first], abs=1.0)
    assert corrected[7:] == pytest.approx(read[8:], abs=1e-3)


def test_drift_left_alone_without_a_second_read():
    codes = bench.locate_codes(13, 12)
    read = [3.2e9 + 1e5 * index for index in range(len(codes))]
    assert bench.drift_corrected(codes, read) == (codes, read)


@pytest.mark.parametrize("codes, count", [([(1, 2, 3), (1, 2, 3), (1, 2, 3)], 3), ([(1, 2, 3), (4, 5, 6)], 3)])
def test_drift_correction_refuses_a_garbled_schedule(codes, count):
    with pytest.raises(MeasurementError):
        bench.drift_corrected(codes, [3.2e9] * count)


@pytest.mark.parametrize("fine, base", [(23.4, 23), (22.6, 23), (-0.3, 0), (63.4, 63)])
def test_base_code_is_the_lock_code_inside_the_bank(fine, base):
    assert bench.base_code(fine) == base


@pytest.mark.parametrize("fine, codes", [(23.2, [22, 21, 19, 23]), (8.9, [8, 9, 11, 7]), (0.1, [0, 1, 3, 7]),
                                         (62.8, [62, 61, 59, 55])])
def test_boundary_codes_are_the_nearest_of_each_kind(fine, codes):
    assert bench.boundary_codes(fine) == codes


def test_lines_print_in_mean_steps(capsys):
    points = [DcoPoint(t, band, fine, tank(band, fine, offset=9.0e-20 * (1 + 1e-4 * t)))
              for t in (-40.0, 27.0, 125.0) for band, fine, _ in bench.dco_codes(5, 23, 12)]
    table = fit_dco(points)
    band, fine = table.lock_codes(bench.F_TARGET, 27.0)
    bench.show_lines(table, band, 27.0)
    lines, steps = capsys.readouterr().out.splitlines()
    weights = LINES / ((LINES[:3].sum() + 7 * LINES[3]) / 63)
    assert lines.startswith("dco lines at +27 C: " + " ".join(f"{value:.3f}" for value in weights) + " mean LSB")
    mean = table.fine_lsb(band, fine, 27.0)
    printed = [float(value) for value in re.findall(r"\(([0-9.]+) LSB\)", steps)]
    kinds = [weights[0], weights[1] - weights[0], weights[2] - weights[1] - weights[0],
             weights[3] - weights[:3].sum()]
    assert printed == pytest.approx(kinds, rel=0.02)
    assert printed[3] / printed[0] > 2


def test_lock_band_and_fit_follow_the_calibrated_tail_code(tmp_path, monkeypatch, capsys):
    # Each tail code above 8 raises the target's fine code by 5, 22 fine codes
    # a band. At the locating code 12 band 13 holds the target at fine 51, so
    # the lock band is 14 at fine 29; its own code 13 moves that to fine 34,
    # more than 4 codes from the first base code 29, so the deck is run again about 34.
    assert bench.LOCATE_TAIL == 12
    coarse, slope = 1.1e-21, 5e-23
    offset = 1 / bench.F_TARGET ** 2 - 13 * coarse - 31 * slope
    calibrated = {(14, 27.0): 13, (14, -40.0): 10, (14, 125.0): 15}
    asked, started, decks = [], [], []

    class TailCodes:
        def __call__(self, band, temperature):
            asked.append((band, temperature))
            return calibrated[band, temperature]

        def start(self, keys):
            started.extend(keys)

    tail_codes = TailCodes()

    def dco_points(environment, folder, temperature, codes, label):
        decks.append((temperature, codes))
        points = [DcoPoint(temperature, band, fine,
                           1 / np.sqrt(offset + coarse * band + slope * (fine - 5 * (tail - 8))))
                  for band, fine, tail in codes]
        return points, 2.0

    monkeypatch.setattr(bench, "dco_points", dco_points)
    dco, cpu = bench.measure_dco({}, tmp_path, 27.0, tail_codes)
    assert {band for band, _ in asked} == {14}
    assert started == [(14, -40.0), (14, 125.0)]
    assert [codes[0][2] for _, codes in decks] == [12, 13, 13, 10, 15]
    assert [temperature for temperature, _ in decks] == [27.0, 27.0, 27.0, -40.0, 125.0]
    assert decks[0][1] == bench.locate_codes(13, 12)
    assert [codes for _, codes in decks[1:]] == [bench.dco_codes(14, 29, 13), bench.dco_codes(14, 34, 13),
                                                 bench.dco_codes(14, 34, 10), bench.dco_codes(14, 34, 15)]
    band, fine = dco.lock_codes(bench.F_TARGET, 27.0)
    assert band == 14 and fine == pytest.approx(34.0, abs=1e-6)
    assert cpu == 10.0
    assert "dco lines at +27 C: 1.000 2.000 4.000 8.000 mean LSB" in capsys.readouterr().out


def test_code_lines_follow_the_bank_decode():
    levels = dict(bench.code_lines(3, 27, 7))
    assert [levels[f"coarse_th{bit}"] for bit in range(5)] == [1, 1, 1, 0, 0]
    assert [levels[f"fine_seg{bit}"] for bit in range(10)] == [1, 1, 0, 1, 1, 1, 0, 0, 0, 0]
    assert [levels[f"tail{bit}"] for bit in range(5)] == [1, 1, 1, 0, 0]


def test_driven_line_steps_only_where_its_level_changes():
    steady, _ = bench.driven("bias_en", [1, 1], [5e-9])
    assert steady == "v_bias_en s_bias_en 0 {vdd}"
    stepped, resistor = bench.driven("div_rst", [1, 0, 0], [7e-9, 9e-9])
    assert stepped == "v_div_rst s_div_rst 0 pwl(0 {vdd} 7.0000e-09 {vdd} 7.1000e-09 0)"
    assert resistor == "r_div_rst s_div_rst div_rst 2k"


def test_segment_frequencies_read_each_window():
    time = np.arange(0, bench.RISE_TIME + 2 * bench.SEGMENT, 2e-12)
    first = bench.RISE_TIME + bench.SEGMENT
    frequency = np.where(time < first, 3.1e9, 3.3e9)
    phase = np.cumsum(frequency) * 2e-12
    table = {"time": time, "v(p1)-v(p2)": np.sin(2 * np.pi * phase)}
    found = bench.segment_frequencies(table, 2)
    assert found == pytest.approx([3.1e9, 3.3e9], rel=2e-4)
    table["v(p1)-v(p2)"] = np.where(time < first, table["v(p1)-v(p2)"], 0.0)
    with pytest.raises(MeasurementError, match="segment 1"):
        bench.segment_frequencies(table, 2)


def test_lock_band_from_one_temperature():
    points = [DcoPoint(27.0, band, fine, 1 / np.sqrt(9.0e-20 + 1.1e-21 * band + 5e-23 * fine))
              for band, fine in ((4, 16), (5, 16), (5, 48), (6, 16))]
    target = (1 / bench.F_TARGET ** 2 - 9.0e-20 - 5e-23 * 31.5) / 1.1e-21
    band, fine = bench.lock_band(points, 27.0, lines=False)
    assert band == int(round(target))
    assert 1 / np.sqrt(9.0e-20 + 1.1e-21 * band + 5e-23 * fine) == pytest.approx(bench.F_TARGET)
    rising = [DcoPoint(p.temperature, p.band, p.fine, 1e20 / p.frequency) for p in points]
    with pytest.raises(MeasurementError, match="fall"):
        bench.lock_band(rising, 27.0, lines=False)
    with pytest.raises(MeasurementError, match="resolve"):
        bench.lock_band(points, 27.0)


def test_lock_band_follows_each_line():
    points = [DcoPoint(27.0, band, fine, tank(band, fine)) for band, fine, _ in bench.dco_codes(5, 23, 12)]
    band, fine = bench.lock_band(points, 27.0)
    assert tank(band, int(np.floor(fine))) >= bench.F_TARGET > tank(band, int(np.floor(fine)) + 1)
    uniform = bench.lock_band([DcoPoint(27.0, value, code, tank(value, code))
                               for value, code, _ in bench.locate_codes(5, 12)], 27.0, lines=False)
    assert uniform[0] == band and abs(uniform[1] - fine) > 0.05


def test_sources_need_a_clear_error_response():
    frequencies = np.geomspace(1e5, 1e7, 5)
    responses = np.ones(5, dtype=complex)
    output = np.random.default_rng(2).standard_normal(1 << 17) * 1e-12
    with pytest.raises(MeasurementError, match="clear"):
        bench.by_source(frequencies, responses, np.full(5, 0.01), PhaseNoise(1.0, 0.0, "test"),
                        output, output)


def test_tdc_deck_samples_exactly_its_cycles(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice"}
    text = bench.tdc_deck(environment, tmp_path, 27.0, -10e-12, 1e-12, 5, [0, 3, 2, 1, 3], "t.txt")
    stop = float(text.split(".tran ")[1].split()[1])
    last_sample = bench.TDC_FIRST + 4 * bench.REFERENCE_PERIOD + 5e-9
    assert last_sample < stop < last_sample + bench.REFERENCE_PERIOD
    assert "vd0    sd0    0 pwl(" in text and "vd1    sd1    0 pwl(" in text


def test_ref_path_delays_read_each_sampled_edge():
    step = 1e-12
    time = np.arange(0, 48e-9, step)
    edges = 7e-9 + 10e-9 * np.arange(5)
    delays = np.array([0, 31e-12, 24e-12, 36e-12, 29e-12])
    ramp = lambda at: np.clip((time - at) / 30e-12, 0, 1)
    ref = sum(ramp(edge) - ramp(edge + 5e-9) for edge in edges) * 1.8
    offset = sum(ramp(edge + delay) - ramp(edge + 5e-9) for edge, delay in zip(edges, delays)) * 1.8
    table = {"time": time, "v(vdd)": np.full(len(time), 1.8), "v(ref)": ref, bench.OFFSET_NODE: offset}
    found = bench.ref_path_delays(table, 3)
    assert found == pytest.approx(delays[1:4], abs=1e-15)
    with pytest.raises(MeasurementError, match="expected"):
        bench.ref_path_delays(table, 4)
    table[bench.OFFSET_NODE] = np.zeros(len(time))
    with pytest.raises(MeasurementError, match="does not switch"):
        bench.ref_path_delays(table, 3)


def test_fraction_moves_the_lock_code_and_nothing_else():
    points = [DcoPoint(t, band, fine, tank(band, fine, offset=9.0e-20 * (1 + 1e-4 * t)))
              for t in (-40.0, 27.0, 125.0) for band, fine, _ in bench.dco_codes(5, 23, 12)]
    blocks = Blocks(fit_dco(points), Divider(1e-8, 7e-10), Tdc(np.arange(8) * 1e-11, 2e-12), 125.0)
    band, fine = blocks.dco.lock_codes(bench.F_TARGET, 125.0)
    for fraction in (0.1, 0.9):
        moved = bench.at_fraction(blocks, fraction)
        assert moved.dco.fine_code(band, bench.F_TARGET, 125.0) == pytest.approx(np.floor(fine) + fraction,
                                                                                abs=1e-9)
        assert moved.dco.fine_lsb(band, fine, 125.0) == pytest.approx(blocks.dco.fine_lsb(band, fine, 125.0),
                                                                     rel=1e-3)
        assert moved.dco.line_weights(125.0) == pytest.approx(blocks.dco.line_weights(125.0), rel=1e-12)


# ---------------------------------------------------------------- tail pushing

def test_code_lines_carry_a_tail_code():
    levels = dict(bench.code_lines(3, 27, 8))
    assert [levels[f"tail{bit}"] for bit in range(5)] == [0, 0, 0, 1, 0]


def segment_table(path, frequencies, step=1e-12):
    time = np.arange(0, bench.RISE_TIME + len(frequencies) * bench.PUSH_SEGMENT, step)
    segment = np.clip(((time - bench.RISE_TIME) // bench.PUSH_SEGMENT).astype(int), 0, len(frequencies) - 1)
    phase = np.cumsum(np.array(frequencies)[segment]) * step
    rows = "\n".join(f"{when:.6e} {value:.6e}" for when, value in zip(time, np.sin(2 * np.pi * phase)))
    path.write_text("time v(p1)-v(p2)\n" + rows + "\n")


def test_pushing_reads_each_tail_against_the_decks_code(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice"}
    decks = []

    def ngspice(folder, name, text):
        decks.append(text)
        segment_table(folder / "dco_codes.txt", [3.2e9, 3.2e9 + 3e6, 3.2e9 - 2.5e6])
        return 1.5

    monkeypatch.setattr(bench, "ngspice", ngspice)
    pushing, cpu = bench.measure_pushing(environment, tmp_path, 27.0, 13, 23, 7)
    assert cpu == 1.5
    assert pushing[1] == pytest.approx(3e6, abs=0.2e6)
    assert pushing[-1] == pytest.approx(-2.5e6, abs=0.2e6)
    assert "DCO tail pushing at 27 C" in decks[0]
    assert "v_tail3 s_tail3 0 pwl(" in decks[0] and "v_tail4 s_tail4 0 0" in decks[0]


def test_pushing_without_oscillation_raises(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice"}

    def ngspice(folder, name, text):
        (folder / "dco_codes.txt").write_text("time v(p1)-v(p2)\n0 0\n1e-9 0\n4e-8 0\n")
        return 1.0

    monkeypatch.setattr(bench, "ngspice", ngspice)
    with pytest.raises(MeasurementError, match="oscillate"):
        bench.measure_pushing(environment, tmp_path, 27.0, 13, 23, 7)


# ---------------------------------------------------------------- resume cases

class FakeRun:
    def __init__(self, settle, lock):
        self.errors = [1.0] * (100 + settle) + [0.0] * 300
        self.lock = [0] * (100 + lock) + [1] * 300


def test_resume_cases_stay_in_range_and_give_the_worst(monkeypatch):
    tdc = Tdc(np.array([-3.5, -2.5, -1.5, -0.5, 0.5, 1.5, 2.5, 3.5]) * 0.1, 0.01)
    blocks = Blocks(None, Divider(10e-9, 0.7e-9), tdc, 125.0)
    cases = []

    def resume(base, shift, push, offset, cycles):
        cases.append((shift, push, offset))
        settle = 40 + len(cases) * 3 if push > 0 else 20
        return FakeRun(settle, settle + 50), 100

    monkeypatch.setattr(bench, "resume", resume)
    monkeypatch.setattr(bench, "measured_loop", lambda run, label: run)
    worst = bench.resumes(blocks, None, {1: 4e6, -1: -5e6})
    assert {shift for shift, _, _ in cases} == {-20.0}
    assert len(cases) == 2 * bench.RESUME_PHASES
    span = 1 / bench.F_TARGET + 0.7e-9
    assert max(offset for _, _, offset in cases) == pytest.approx(span)
    assert min(offset for _, _, offset in cases) == pytest.approx(-span)
    # the last +1 case settles latest, after 40 + 3 x its number of cycles
    assert worst == pytest.approx((40 + 3 * len(cases)) * bench.REFERENCE_PERIOD)


class UnsettledRun:
    def __init__(self, cycles):
        self.errors = [1.0] * cycles
        self.lock = [0] * cycles


def test_resume_that_never_settles_enters_as_its_lower_bound(monkeypatch):
    tdc = Tdc(np.array([-3.5, -2.5, -1.5, -0.5, 0.5, 1.5, 2.5, 3.5]) * 0.1, 0.01)
    blocks = Blocks(None, Divider(10e-9, 0.7e-9), tdc, 125.0)

    def resume(base, shift, push, offset, cycles):
        if push > 0:
            return UnsettledRun(1000), 100
        return FakeRun(20, 70), 100

    monkeypatch.setattr(bench, "resume", resume)
    worst = bench.resumes(blocks, None, {1: 4e6, -1: -5e6})
    # 1000 cycles from edge 100 with 200 to hold: at least 701 cycles
    assert worst == pytest.approx((1000 - 100 - bench.RESUME_HOLD + 1) * bench.REFERENCE_PERIOD)


def test_neighbour_band_must_hold_the_target_inside_the_tracking_window():
    setting = load_setting(Path(__file__).resolve().parent / "cases" / "logic_corner_tt.toml")
    blocks = Blocks(setting.dco, setting.divider, setting.tdc, 27.0)
    # band 13 locks near fine 23 at 27 C, band 12 one coarse step (about 23 LSB) higher
    band, fine = bench.neighbour_codes(blocks, 13, 27.0)
    assert band == 12 and 44 < fine < 48
    band, fine = bench.neighbour_codes(blocks, 12, 27.0)
    assert band == 13 and 21 < fine < 25
    assert bench.neighbour_codes(blocks, 20, 27.0) is None


# ---------------------------------------------------------------- tail codes

def test_tail_codes_run_each_deck_once_and_the_mid_phase_where_needed(monkeypatch):
    from benches.tail_cal import Calibration
    runs = []

    def calibration(environment, folder, band, temperature, mid):
        runs.append((band, temperature, mid))
        return Calibration(15 if mid else None, band - 1 if temperature > 0 else band - 3, 0.7, 2.5)

    monkeypatch.setattr(bench, "calibration", calibration)
    codes = bench.TailCodes({}, Path("."), {125.0, -40.0})
    assert codes(4, 125.0) == 3 and codes(4, 27.0) == 3 and codes(5, 125.0) == 4
    assert codes(bench.MID_BAND, 125.0) == 15
    assert codes(4, -40.0) == 1 and codes(4, 125.0) == 3
    assert runs == [(4, 125.0, True), (4, 27.0, False), (5, 125.0, False), (4, -40.0, True)]
    assert codes(bench.MID_BAND, 27.0) == 15
    assert runs[-1] == (bench.MID_BAND, 27.0, True)
    assert codes.cpu == pytest.approx(5 * 2.5)


# ---------------------------------------------------------------- gain spread

class Registers:
    def __init__(self, kp_num, ki_shift):
        self.kp_num, self.ki_shift = kp_num, ki_shift


class Measure:
    def __init__(self, gain):
        self.gain = gain


class Controller:
    def __init__(self, kp_num, ki_shift):
        self.registers = Registers(kp_num, ki_shift)
        self.measure = Measure(2330 // kp_num if kp_num else 0)


class MeasuredRun:
    """A run that loads its gains once until() is called, or never if kp_num is None."""

    def __init__(self, phase, kp_num, ki_shift):
        self.phase, self.gains = phase, (kp_num, ki_shift)
        self.controller = Controller(0, 0)
        self.lock = [1]

    def until(self, done, limit):
        if self.gains[0] is None:
            return False
        self.controller = Controller(*self.gains)
        return True


def test_gain_spread_counts_the_rows_run_first_and_cycles_the_start_phases(monkeypatch, capsys):
    kps = [15, 17, 14, 16, 16, 18, 15, 16]
    used = []

    def reseeded(run, noise):
        used.append(run)
        seed = len(used)
        return MeasuredRun(run, kps[seed % len(kps)], 10 if seed == 5 else 9)

    monkeypatch.setattr(bench, "reseeded", reseeded)
    measured = MeasuredRun(None, None, None)
    measured.controller = Controller(kps[0], 9)
    loaded = bench.gain_spread(measured, ["phase0", "phase1", "phase2"], PhaseNoise(1.0, 0.0, "test"), 20)
    assert len(loaded) == 20
    assert loaded[0] == (15, 9) and loaded[5] == (18, 10)
    assert used == [f"phase{seed % 3}" for seed in range(1, 20)]
    text = capsys.readouterr().out
    assert "Kp 14/64, 16/64, 18/64 (min, median, max) over 20 seeds" in text
    assert "Ki 2^-9 in 19, Ki 2^-10 in 1" in text
    assert "gain register 129, 145, 166 (min, median, max)" in text


def test_gain_spread_takes_five_seeds_unless_the_environment_sets_more():
    assert bench.SPREAD_SEEDS == 5 and bench.spread_seeds({}) == 5
    assert bench.spread_seeds({bench.SPREAD_VARIABLE: "20"}) == 20
    for text in ("1", "twenty", "-3", "101", "2.5"):
        with pytest.raises(MeasurementError, match=bench.SPREAD_VARIABLE):
            bench.spread_seeds({bench.SPREAD_VARIABLE: text})


def test_gain_spread_of_a_seed_that_never_measures_raises(monkeypatch):
    monkeypatch.setattr(bench, "reseeded", lambda run, noise: MeasuredRun(run, None, None))
    measured = MeasuredRun(None, None, None)
    measured.controller = Controller(15, 9)
    with pytest.raises(MeasurementError, match="seed 1"):
        bench.gain_spread(measured, ["phase0"], PhaseNoise(1.0, 0.0, "test"))


# ---------------------------------------------------------------- TDC draws

def test_tdc_draws_take_each_run_with_the_samples_in_number_order(tmp_path, monkeypatch):
    for name in ("ff_sample_10", "ff_sample_2", "ff", "ff_sample_1"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "tdc_sweep.txt").write_text(name)
    (tmp_path / "notes").mkdir()
    monkeypatch.setattr(bench, "read_table", lambda path, names: path.read_text())
    monkeypatch.setattr(bench, "cycle_codes", lambda table, outputs: (table, None, None))
    monkeypatch.setattr(bench, "tdc_thresholds", lambda errors, codes, names: f"thresholds of {errors}")
    draws = bench.tdc_draws(tmp_path)
    assert list(draws) == ["ff", "ff_sample_1", "ff_sample_2", "ff_sample_10"]
    assert draws["ff_sample_2"] == "thresholds of ff_sample_2"


def test_tdc_draws_without_a_sweep_or_with_a_garbled_one_raise(tmp_path):
    with pytest.raises(MeasurementError, match="no tdc bench sweep"):
        bench.tdc_draws(tmp_path)
    (tmp_path / "ff_sample_1").mkdir()
    (tmp_path / "ff_sample_1" / "tdc_sweep.txt").write_text("time v(vdd)\n0 1.8\nnan 1.8\n2e-9 x\n")
    with pytest.raises(MeasurementError):
        bench.tdc_draws(tmp_path)


def test_draw_loops_change_only_the_thresholds_and_go_on_past_a_failed_draw(monkeypatch, capsys):
    from model.sequence_runs import SequenceError
    tdc = Tdc(np.arange(8) * 6e-12, 1.4e-12)
    blocks = Blocks("dco", Divider(10e-9, 0.7e-9), tdc, -40.0)
    seen = []

    def cold_start(drawn, trip, noise, offset, limit):
        seen.append(drawn)
        if drawn.tdc.thresholds[0] < 0:
            raise SequenceError("no lock")
        return MeasuredRun(None, 12, 9), 0

    def measured_loop(run, label):
        run.until(None, 0)
        return run

    monkeypatch.setattr(bench, "cold_start", cold_start)
    monkeypatch.setattr(bench, "first_rise", lambda flags, start: 0)
    monkeypatch.setattr(bench, "measured_loop", measured_loop)
    monkeypatch.setattr(bench, "LoopModel", lambda drawn, gains, measured: gains)
    monkeypatch.setattr(bench, "locked_state", lambda model, band, fine, noise, quiet: model)
    monkeypatch.setattr(bench, "tone_sweep", lambda model, locked, noise, show: (model.kp_num, None, None))
    monkeypatch.setattr(bench, "bandwidth_and_peaking", lambda kp, responses: (kp * 0.14e6, 0.9))
    draws = {"ff_sample_1": np.arange(8) * 6e-12 - 1e-12, "ff_sample_2": np.arange(8) * 7e-12}
    failed = bench.draw_loops(blocks, PhaseNoise(1.0, 0.0, "test"), None, 25, 27.9, draws)
    assert failed == ["tdc draw ff_sample_1: no lock"]
    assert [drawn.tdc.dither_step for drawn in seen] == [1.4e-12, 1.4e-12]
    assert all(drawn.dco == "dco" and drawn.divider == blocks.divider for drawn in seen)
    assert ("tdc draw ff_sample_2: step 7.000 ps, INL 0.000 LSB, zero 21.00 ps, Kp 12/64, Ki 2^-9, "
            "bandwidth 1.6800 MHz, peaking 0.900 dB") in capsys.readouterr().out


# ---------------------------------------------------------------- jitter while measuring

def test_measuring_jitter_runs_the_default_gains_on_the_measurements_offsets(monkeypatch):
    setting = load_setting(Path(__file__).resolve().parent / "cases" / "logic_corner_tt.toml")
    blocks = Blocks(setting.dco, setting.divider, setting.tdc, 27.0)
    runs = []

    def jitter_run(model, locked, noise, dither=True, offsets=None):
        runs.append((model, offsets))
        # white time error of 1 ps rms reads sqrt((50 MHz - 10 kHz) / 50 MHz) ps in the band
        output = np.random.default_rng(len(runs)).standard_normal(bench.JITTER_CYCLES) * 1e-12 * len(runs)
        return output, None, None

    monkeypatch.setattr(bench, "jitter_run", jitter_run)
    monkeypatch.setattr(bench, "locked_state", lambda model, band, fine, noise, quiet=False: None)
    results = bench.measuring_jitter(blocks, PhaseNoise(1.0, 0.0, "test"), (0.25, 0.75))

    assert len(results) == 3 and sorted(round(key, 2) for key in results)[1:] == [0.25, 0.75]
    read = sorted(results.values())
    assert read == pytest.approx([1e-12 * scale * np.sqrt(1 - 1e-4 * 2) for scale in (1, 2, 3)], rel=0.02)
    parameters = bench.Parameters()
    sequence = bench.measure_offsets()
    for model, offsets in runs:
        assert model.gains[0] == parameters.kp_num and model.gains[1] == parameters.ki_shift
        assert not model.measured
        assert len(offsets) == bench.JITTER_CYCLES
        assert np.array_equal(offsets[:len(sequence)], sequence)
        assert np.array_equal(offsets[len(sequence):2 * len(sequence)], sequence)


# ---------------------------------------------------------------- temperature moves

def tt_blocks():
    setting = load_setting(Path(__file__).resolve().parent / "cases" / "logic_corner_tt.toml")
    return Blocks(setting.dco, setting.divider, setting.tdc, 27.0)


@pytest.mark.parametrize("end, window, reason", [
    (-40.0, (12, 52), "end of the temperature range"),      # code 23.2 at 27 C, 31.0 at -40 C
    (125.0, (12, 52), "tracking window's edge"),            # 10.3 at 125 C
    (-40.0, (12, 27), "tracking window's edge"),
])
def test_move_stops_at_each_half_code_until_the_window_or_the_range_ends(end, window, reason):
    dco = tt_blocks().dco
    start = dco.fine_code(13, bench.F_TARGET, 27.0)
    stops, (last, code, why) = bench.move_path(dco, 13, 27.0, end, window)
    temperatures = [temperature for temperature, _ in stops] + [last]
    codes = [level for _, level in stops]
    assert why == reason
    assert np.all(np.diff(temperatures) * np.sign(end - 27.0) > 0)
    assert codes[0] == (np.floor(start) + 0.5 if end < 27.0 else np.floor(start) - 0.5)
    assert np.all(np.abs(np.diff(codes)) == 1)
    for temperature, level in stops:
        assert dco.fine_code(13, bench.F_TARGET, temperature) == pytest.approx(level, abs=1e-9)
    if why == "end of the temperature range":
        assert last == end and window[0] < code < window[1] and abs(code - codes[-1]) < 1
    else:
        assert code in window and abs(code - codes[-1]) == 0.5
        assert dco.fine_code(13, bench.F_TARGET, last) == pytest.approx(code, abs=1e-9)


def test_move_from_outside_the_window_raises():
    with pytest.raises(MeasurementError, match="tracking window"):
        bench.move_path(tt_blocks().dco, 13, 27.0, 125.0, (24, 52))


def test_screen_reads_the_loop_gain_of_the_model_loop(monkeypatch):
    # Steps of two TDC steps see the TDC's own step, so the fit must find the nominal gain.
    blocks = tt_blocks()
    monkeypatch.setattr(bench, "SCREEN_STEP", 2 * blocks.tdc.step)
    monkeypatch.setattr(bench, "SCREEN_PERIODS", 128)
    gains = bench.dataclasses.replace(bench.GAINS, kp_num=21, ki_shift=9)
    model = bench.LoopModel(blocks, gains, measured=True)
    fine = blocks.dco.fine_code(13, bench.F_TARGET, 27.0)
    noise = PhaseNoise(1e3, 0.0, "test")
    locked = bench.locked_state(model, 13, fine, noise, quiet=True)
    factor, bandwidth, peaking, flags = bench.screen(model, gains, locked, 13, fine, noise, 5)
    assert factor == pytest.approx(1.0, abs=0.05) and np.all(flags == 1)
    nominal = blocks.dco.fine_lsb(13, 23, 27.0) * bench.REFERENCE_PERIOD / (bench.F_TARGET * blocks.tdc.step)
    share = (bench.REFERENCE_PERIOD / 2 + bench.CODE_DELAY + blocks.divider.latency) / bench.REFERENCE_PERIOD
    expected = bench.linear_bandwidth_and_peaking(factor * nominal, 21 / 64, 2.0 ** -9, share,
                                                  bench.REFERENCE_PERIOD)
    assert (bandwidth, peaking) == pytest.approx(expected)


class HeldLoop:
    def __init__(self, temperature):
        self.temperature = temperature

    def step(self, state, cycles, noise=None):
        return SimpleNamespace(lock=np.ones(cycles, dtype=np.int64))


def test_full_sweeps_run_where_the_screen_reads_widest_narrowest_and_most_peaked(monkeypatch):
    from model import controller as ctrl
    from model.loop import LoopState
    blocks = tt_blocks()
    # screened bandwidth (MHz) and peaking (dB) by stop code on the way down from 27 C
    screened = {23.5: (1.6, 0.7), 24.5: (2.2, 0.5), 25.5: (1.2, 0.9), 26.5: (1.7, 1.3), 27.5: (1.5, 0.6)}
    swept = []

    def screen(model, gains, state, band, code, noise, seed):
        bandwidth, peaking = screened.get(code, (1.6, 0.6))
        return 1.0, bandwidth * 1e6, peaking, np.ones(4, dtype=np.int64)

    def tone_sweep(held, state, noise, show=True):
        swept.append(held.temperature)
        return np.array([held.temperature]), None, None

    monkeypatch.setattr(bench, "screen", screen)
    monkeypatch.setattr(bench, "move", lambda *arguments: np.ones(3, dtype=np.int64))
    monkeypatch.setattr(bench, "held_model", lambda model, gains, temperature: HeldLoop(temperature))
    monkeypatch.setattr(bench, "tone_sweep", tone_sweep)
    monkeypatch.setattr(bench, "bandwidth_and_peaking", lambda frequencies, responses: (1e6, 0.5))
    monkeypatch.setattr(bench, "TEMPERATURES", (-40.0, 27.0))
    controller = np.zeros(ctrl.STATE_SIZE, dtype=np.int64)
    controller[ctrl.LOCK] = 1
    locked = LoopState(controller, np.zeros(5), 0)
    model = SimpleNamespace(blocks=blocks)
    results = bench.temperature_moves(model, bench.GAINS, locked, 13, 23.2, PhaseNoise(1.0, 0.0, "test"))

    stops, _ = bench.move_path(blocks.dco, 13, 27.0, -40.0, (12, 52))
    expected = sorted(temperature for temperature, code in stops if code in (24.5, 25.5, 26.5))
    assert sorted(swept) == pytest.approx(expected) and len(results) == 3


# ---------------------------------------------------------------- decks side by side

def rc_deck(stop, table):
    return "\n".join(["rc charge", "v1 in 0 pulse(0 1 0 1n 1n 1 2)", "r1 in out 1k", "c1 out 0 1p",
                      f".tran 10p {stop} 0 10p", ".control", "run", f"wrdata {table} v(out)",
                      bench.STAT_COMMAND, ".endc", ".end", ""])


def test_decks_side_by_side_read_their_own_cpu_time(tmp_path):
    long = bench.launch(tmp_path, "long", rc_deck("5u", "long.txt"))
    short = bench.launch(tmp_path, "short", rc_deck("10n", "short.txt"))
    assert bench.finish(tmp_path, "short", short) >= 0
    assert bench.finish(tmp_path, "long", long) > bench.finish(tmp_path, "short", short)
    assert {path.name for path in tmp_path.glob("*_stat.txt")} == {"long_stat.txt", "short_stat.txt"}
    assert not (tmp_path / "ngspice_stat.txt").exists()
    assert "/proc/$$/stat long_stat.txt" in (tmp_path / "long.sp").read_text()


@pytest.mark.parametrize("copies", [0, 2])
def test_deck_without_one_cpu_copy_raises(tmp_path, copies):
    text = rc_deck("10n", "rc.txt").replace(bench.STAT_COMMAND, "\n".join([bench.STAT_COMMAND] * copies))
    with pytest.raises(MeasurementError, match="CPU time"):
        bench.launch(tmp_path, "rc", text)


def test_failed_deck_raises_and_a_stopped_one_ends(tmp_path):
    broken = bench.launch(tmp_path, "broken", rc_deck("10n", "rc.txt").replace("c1 out 0 1p", "c1 out 0 nodevalue"))
    with pytest.raises(MeasurementError, match="broken.sp"):
        bench.finish(tmp_path, "broken", broken)
    running = bench.launch(tmp_path, "running", rc_deck("1", "running.txt"))
    bench.stop(running)
    assert running.poll() is not None
    with pytest.raises(MeasurementError):
        bench.finish(tmp_path, "running", running)


def test_header_is_left_alone_until_it_changes(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(".temp 27\n.param vdd=1.8\n")
    environment = {"SIGNOFF_HEADER": str(source)}
    first = bench.header(environment, tmp_path, 125.0)
    written = first.stat().st_ino
    assert bench.header(environment, tmp_path, 125.0).stat().st_ino == written
    source.write_text(".temp 27\n.param vdd=1.71\n")
    assert ".param vdd=1.71" in bench.header(environment, tmp_path, 125.0).read_text()
    assert not list(tmp_path.glob("*.new"))


# ---------------------------------------------------------------- tail codes started ahead

def fake_calibration(calls):
    def calibration(environment, folder, band, temperature, mid):
        calls.append((band, temperature, mid))
        return Calibration(10 + int(temperature // 40) if mid else None, band // 2 + int(temperature // 50),
                                 0.7, 1.0)
    return calibration


def tail_code_run(monkeypatch, ahead):
    calls = []
    monkeypatch.setattr(bench, "calibration", fake_calibration(calls))
    codes = bench.TailCodes({}, Path("."), {-40.0, 27.0})
    if ahead:
        codes.start([(12, -40.0), (12, 125.0)])
    values = [codes(12, -40.0), codes(12, 125.0), codes(bench.MID_BAND, -40.0), codes(13, -40.0),
              codes(bench.MID_BAND, 27.0), codes(bench.MID_BAND, 125.0)]
    # The twin's runs hold the codes and are deep-copied
    assert copy.deepcopy(codes).found == codes.found
    return values, sorted(calls), codes.cpu, len(codes.found)


def test_started_tail_codes_match_codes_asked_for_in_turn(monkeypatch):
    in_turn = tail_code_run(monkeypatch, ahead=False)
    assert tail_code_run(monkeypatch, ahead=True) == in_turn
    values, calls, cpu, decks = in_turn
    assert values == [5, 8, 9, 5, 10, 13]
    assert [call for call in calls if call[2]] == [(12, -40.0, True), (16, 27.0, True), (16, 125.0, True)]
    assert (cpu, decks) == (5.0, 5)
