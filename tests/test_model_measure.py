# ----------------------------------------------------------------------------
# test_model_measure.py -- bandwidth, peaking and jitter of known signals
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from measure.model import (NotSettled, bandwidth_and_peaking, count_drops, draw_results, draws_record,
                           first_rise, fit_loop_gain, integrated_jitter, integrated_rms,
                           linear_bandwidth_and_peaking, linear_square_step, linear_stable,
                           linear_transfer, log_interpolate, loop_limits, loop_worst, own_figures, settle_cycles,
                           spectrum, spread, step_from_square, tone_response, worst_case)
from measure.model import main as model_main
from measure.waveform import MeasurementError

PERIOD = 10e-9
CYCLES = 1 << 14
AMPLITUDE = 0.5e-12


def second_order(frequency, natural, damping):
    """Closed-loop transfer of a type-2 loop with a zero, (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)."""
    s = 2j * np.pi * frequency
    wn = 2 * np.pi * natural
    return (2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2)


def exact_bandwidth(natural, damping):
    a = 1 + 2 * damping ** 2
    return natural * math.sqrt(a + math.sqrt(a ** 2 + 1))


def exact_peaking(natural, damping):
    grid = np.geomspace(natural / 100, natural * 100, 200001)
    return 20 * math.log10(np.max(np.abs(second_order(grid, natural, damping))))


def on_bin(frequency):
    return round(frequency * CYCLES * PERIOD) / (CYCLES * PERIOD)


def sweep(natural, damping, sign=1, noise=0.0, seed=1, tones=None):
    generator = np.random.default_rng(seed)
    index = np.arange(CYCLES)
    frequencies, responses = [], []
    for frequency in tones if tones is not None else np.geomspace(natural / 20, natural * 8, 30):
        frequency = on_bin(frequency)
        transfer = sign * second_order(frequency, natural, damping)
        phase = 2 * np.pi * frequency * index * PERIOD
        drive = AMPLITUDE * np.sin(phase)
        response = AMPLITUDE * np.abs(transfer) * np.sin(phase + np.angle(transfer))
        response += noise * generator.standard_normal(CYCLES)
        frequencies.append(frequency)
        responses.append(tone_response(drive, response, frequency, PERIOD)[0])
    return np.array(frequencies), np.array(responses)


# ---------------------------------------------------------------- transfer

@pytest.mark.parametrize("natural, damping", [(0.5e6, 1.6), (0.8e6, 0.7), (1.0e6, 1.0)])
def test_bandwidth_and_peaking_of_a_known_second_order_loop(natural, damping):
    frequencies, responses = sweep(natural, damping, noise=0.02e-12)
    bandwidth, peaking = bandwidth_and_peaking(frequencies, responses)
    assert bandwidth == pytest.approx(exact_bandwidth(natural, damping), rel=0.03)
    assert peaking == pytest.approx(exact_peaking(natural, damping), abs=0.1)


def test_order_of_the_tones_does_not_matter():
    frequencies, responses = sweep(0.8e6, 0.7)
    forward = bandwidth_and_peaking(frequencies, responses)
    backward = bandwidth_and_peaking(frequencies[::-1], responses[::-1])
    assert forward == pytest.approx(backward)


def test_overdamped_loop_reads_no_peaking_and_the_first_crossing():
    frequencies = np.array([1e5, 1e6, 2e6, 4e6, 8e6])
    gains = 10 ** (np.array([0.0, -1.0, -4.0, -2.0, -6.0]) / 20)
    bandwidth, peaking = bandwidth_and_peaking(frequencies, gains.astype(complex))
    assert peaking == 0.0
    assert bandwidth == pytest.approx(1e6 * 2 ** (2 / 3), rel=1e-9)
    reordered = bandwidth_and_peaking(frequencies[[3, 0, 4, 2, 1]], gains[[3, 0, 4, 2, 1]].astype(complex))
    assert reordered == pytest.approx((bandwidth, peaking))


def test_response_matches_gain_and_phase():
    frequency = on_bin(1.3e6)
    phase = 2 * np.pi * frequency * np.arange(CYCLES) * PERIOD
    response, noise = tone_response(np.sin(phase), 0.5 * np.sin(phase - np.pi / 3), frequency, PERIOD)
    assert abs(response) == pytest.approx(0.5, rel=1e-6)
    assert np.angle(response) == pytest.approx(-np.pi / 3, abs=1e-6)
    assert noise < 1e-6


def test_swapped_sign_raises():
    frequencies, responses = sweep(0.8e6, 0.7, sign=-1)
    with pytest.raises(MeasurementError, match="sign"):
        bandwidth_and_peaking(frequencies, responses)


def test_missing_tone_raises():
    generator = np.random.default_rng(3)
    drive = generator.standard_normal(CYCLES)
    with pytest.raises(MeasurementError, match="no tone"):
        tone_response(drive, drive, on_bin(1e6), PERIOD)
    with pytest.raises(MeasurementError, match="no tone"):
        tone_response(np.zeros(CYCLES), drive, on_bin(1e6), PERIOD)


@pytest.mark.parametrize("drive, response, frequency", [
    (np.ones(CYCLES), np.ones(CYCLES - 1), on_bin(1e6)),
    (np.ones(CYCLES), np.full(CYCLES, np.nan), on_bin(1e6)),
    (np.ones(CYCLES), np.ones(CYCLES), on_bin(1e6) * 1.0001),
    (np.ones(CYCLES), np.ones(CYCLES), 60e6),
    (np.ones((2, 8)), np.ones((2, 8)), 1e6),
])
def test_garbled_tone_inputs_raise(drive, response, frequency):
    with pytest.raises(MeasurementError):
        tone_response(drive, response, frequency, PERIOD)


def test_sweep_without_crossing_or_with_bad_points_raises():
    frequencies = np.array([1e5, 1e6, 2e6])
    with pytest.raises(MeasurementError, match="stays above"):
        bandwidth_and_peaking(frequencies, np.ones(3, dtype=complex))
    with pytest.raises(MeasurementError, match="already"):
        bandwidth_and_peaking(frequencies, np.full(3, 0.5 + 0j))
    with pytest.raises(MeasurementError):
        bandwidth_and_peaking(frequencies, np.array([1, np.nan, 0.1], dtype=complex))
    with pytest.raises(MeasurementError):
        bandwidth_and_peaking(np.array([1e5, 1e5, 2e6]), np.array([1, 0.5, 0.1], dtype=complex))
    with pytest.raises(MeasurementError):
        bandwidth_and_peaking(frequencies, np.ones(2, dtype=complex))


# ---------------------------------------------------------------- linear loop

KP, KI, SHARE = 8 / 64, 2.0 ** -9, 0.585
HALF = 256


def linear_output(drive, gain, kp, ki, share):
    """The linear loop edge by edge: code n from error n - 1, edge n + 1 from codes n - 1 and n."""
    output = np.zeros(len(drive))
    phase = integrator = last_code = last_error = 0.0
    for cycle, reference in enumerate(drive):
        output[cycle] = phase
        error = phase - reference
        integrator -= ki * last_error
        code = integrator - kp * last_error
        phase += gain * (share * last_code + (1 - share) * code)
        last_code, last_error = code, error
    return output


def square_response(gain, periods=16, noise=0.0, offset=0.0, seed=2):
    """Output phase under a square drive, the first four periods (from rest) left out."""
    drive = np.tile(np.concatenate([np.ones(HALF), np.zeros(HALF)]), periods + 4) * AMPLITUDE
    output = linear_output(drive / AMPLITUDE, gain, KP, KI, SHARE) * AMPLITUDE
    output += offset + noise * np.random.default_rng(seed).standard_normal(len(output))
    return output[8 * HALF:]


def test_linear_output_follows_its_own_transfer():
    frequency = on_bin(1.3e6)
    drive = np.sin(2 * np.pi * frequency * np.arange(2 * CYCLES) * PERIOD)
    output = linear_output(drive, 0.83, KP, KI, SHARE)
    response, _ = tone_response(drive[CYCLES:], output[CYCLES:], frequency, PERIOD)
    assert response == pytest.approx(linear_transfer(frequency, 0.83, KP, KI, SHARE, PERIOD), abs=1e-6)


def test_slow_linear_loop_reads_as_the_continuous_second_order():
    # 2 z wn T = gain Kp and (wn T)^2 = gain Ki: 39 kHz, damping 0.71
    gain, kp, ki = 0.1, 0.035, 2.0 ** -14
    natural = math.sqrt(gain * ki) / PERIOD / (2 * np.pi)
    damping = gain * kp / (2 * math.sqrt(gain * ki))
    bandwidth, peaking = linear_bandwidth_and_peaking(gain, kp, ki, SHARE, PERIOD)
    assert bandwidth == pytest.approx(exact_bandwidth(natural, damping), rel=0.01)
    assert peaking == pytest.approx(exact_peaking(natural, damping), abs=0.05)


def test_poles_inside_the_unit_circle_where_the_output_stays_bounded():
    verdicts = []
    for gain in np.geomspace(0.1, 10, 25):
        with np.errstate(over="ignore", invalid="ignore"):
            bounded = bool(np.all(np.abs(linear_output(np.ones(4096), gain, KP, KI, SHARE)) < 10))
        assert linear_stable(gain, KP, KI, SHARE) == bounded
        verdicts.append(bounded)
    assert verdicts[0] and not verdicts[-1]
    with pytest.raises(MeasurementError, match="unstable"):
        linear_bandwidth_and_peaking(10.0, KP, KI, SHARE, PERIOD)


def test_square_drive_reads_the_unit_step_in_spite_of_an_offset():
    step = step_from_square(square_response(0.83, offset=3e-12), AMPLITUDE, HALF)
    assert step == pytest.approx(linear_square_step(0.83, KP, KI, SHARE, HALF), abs=1e-6)
    # the integral path's tail of each step lies under the next
    assert step == pytest.approx(linear_output(np.ones(HALF), 0.83, KP, KI, SHARE), abs=0.01)
    assert step[0] == pytest.approx(0.0, abs=0.01) and step[-1] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("gain", [0.3, 0.83, 2.0])
def test_fit_reads_back_the_loop_gain_of_a_noisy_response(gain):
    step = step_from_square(square_response(gain, noise=0.2 * AMPLITUDE), AMPLITUDE, HALF)
    assert fit_loop_gain(step, 0.83, KP, KI, SHARE) == pytest.approx(gain, rel=0.03)


def test_fitted_gain_gives_the_bandwidth_of_the_response():
    step = step_from_square(square_response(1.4), AMPLITUDE, HALF)
    gain = fit_loop_gain(step, 0.83, KP, KI, SHARE)
    assert linear_bandwidth_and_peaking(gain, KP, KI, SHARE, PERIOD) == pytest.approx(
        linear_bandwidth_and_peaking(1.4, KP, KI, SHARE, PERIOD), rel=1e-3)
    assert linear_bandwidth_and_peaking(0.7, KP, KI, SHARE, PERIOD)[0] < 0.6 * linear_bandwidth_and_peaking(
        1.4, KP, KI, SHARE, PERIOD)[0]


@pytest.mark.parametrize("response, amplitude, half", [
    (np.ones(3 * HALF), AMPLITUDE, HALF),
    (np.full(2 * HALF, np.nan), AMPLITUDE, HALF),
    (np.ones(2 * HALF), 0.0, HALF),
    (np.ones(2 * HALF), -AMPLITUDE, HALF),
    (np.ones(2), AMPLITUDE, 1),
])
def test_garbled_square_response_raises(response, amplitude, half):
    with pytest.raises(MeasurementError):
        step_from_square(response, amplitude, half)


@pytest.mark.parametrize("step, nominal, share", [
    (np.zeros(HALF), 0.83, SHARE),                                  # no response, fits no gain
    (np.full(HALF, np.nan), 0.83, SHARE),
    (-linear_square_step(0.83, KP, KI, SHARE, HALF), 0.83, SHARE),   # sign swapped
    (linear_square_step(0.83, KP, KI, SHARE, HALF), 0.0, SHARE),
    (linear_square_step(0.83, KP, KI, SHARE, HALF), math.nan, SHARE),
    (linear_square_step(0.83, KP, KI, SHARE, HALF), 0.83, 1.5),
    (linear_square_step(0.83, KP, KI, SHARE, HALF), 0.05, SHARE),    # gain beyond the search
])
def test_fit_without_a_usable_response_raises(step, nominal, share):
    with pytest.raises(MeasurementError):
        fit_loop_gain(step, nominal, KP, KI, share)


# ---------------------------------------------------------------- jitter

SEGMENT = 1 << 16


def test_white_noise_integrates_to_its_variance():
    samples = np.random.default_rng(5).standard_normal(1 << 18) * 1e-12
    assert integrated_jitter(samples, PERIOD, 10e3, 50e6, SEGMENT) == pytest.approx(1e-12, rel=0.02)
    half = integrated_jitter(samples, PERIOD, 25e6, 50e6, SEGMENT)
    assert half == pytest.approx(1e-12 / math.sqrt(2), rel=0.03)


def test_tone_inside_counts_and_tone_below_does_not():
    index = np.arange(1 << 18)
    inside = 2e-12 * np.sin(2 * np.pi * 1e6 * index * PERIOD)
    below = 2e-12 * np.sin(2 * np.pi * 1.2e3 * index * PERIOD)
    assert integrated_jitter(inside, PERIOD, 10e3, 50e6, SEGMENT) == pytest.approx(2e-12 / math.sqrt(2), rel=0.02)
    assert integrated_jitter(below, PERIOD, 10e3, 50e6, SEGMENT) < 0.02e-12
    both = integrated_jitter(inside + 0.5 * inside[::-1], PERIOD, 10e3, 50e6, SEGMENT)
    assert both > integrated_jitter(inside, PERIOD, 10e3, 50e6, SEGMENT)


def test_jitter_inputs_that_cannot_be_measured_raise():
    samples = np.random.default_rng(6).standard_normal(1 << 17)
    with pytest.raises(MeasurementError, match="resolve"):
        integrated_jitter(samples, PERIOD, 10e3, 50e6, 1 << 10)
    with pytest.raises(MeasurementError):
        integrated_jitter(samples[:100], PERIOD, 10e3, 50e6, SEGMENT)
    with pytest.raises(MeasurementError):
        integrated_jitter(np.append(samples, np.inf), PERIOD, 10e3, 50e6, SEGMENT)
    frequencies, density = spectrum(samples, PERIOD, SEGMENT)
    with pytest.raises(MeasurementError, match="ends"):
        integrated_rms(frequencies, density, 10e3, 60e6)
    with pytest.raises(MeasurementError):
        integrated_rms(frequencies, density[:-1], 10e3, 50e6)


def test_power_law_interpolation_and_its_extensions():
    known = np.array([1e5, 1e6, 1e7])
    values = np.array([1.0, 0.1, 0.01])
    result = log_interpolate(np.array([1e4, 3e5, 1e8]), known, values, 2.0, -2.0)
    assert result == pytest.approx([0.01, 1 / 3, 1e-4], rel=1e-9)
    with pytest.raises(MeasurementError):
        log_interpolate(np.array([1e5]), known, np.array([1.0, 0.0, 1.0]), 0, 0)


# ---------------------------------------------------------------- sequences

def test_first_rise_counts_from_the_start():
    flags = [0, 0, 1, 1, 0, 0, 1]
    assert first_rise(flags, 0) == 2
    assert first_rise(flags, 4) == 2
    assert first_rise(np.array(flags), 3) == 0


@pytest.mark.parametrize("flags, start", [([0, 0, 0], 0), ([1, 0, 0], 1), ([0, 2, 1], 0),
                                          ([0, 1], 2), ([], 0), ([[0, 1]], 0)])
def test_first_rise_without_a_rise_or_with_garbled_flags_raises(flags, start):
    with pytest.raises(MeasurementError):
        first_rise(flags, start)


def test_settle_counts_to_the_last_excursion():
    errors = [math.inf, 4.0, 2.5, 1.9, 0.4, 2.2, 1.7, 0.6, 1.0, 1.2]
    # centre 1, limit 1: 2.2 at index 5 is the last one outside
    assert settle_cycles(errors, 1.0, 1.0, 0, 4) == 6
    assert settle_cycles(errors, 1.0, 1.0, 2, 4) == 4
    # a limit half as wide or a centre of the other sign settles elsewhere
    assert settle_cycles(errors, 1.0, 0.5, 0, 3) == 7
    with pytest.raises(MeasurementError):
        settle_cycles(errors, -1.0, 1.0, 0, 1)


def test_settle_needs_the_hold_before_the_record_ends():
    errors = [3.0, 0.1, 0.2, 0.1]
    assert settle_cycles(errors, 0.0, 0.5, 0, 3) == 1
    with pytest.raises(NotSettled) as raised:
        settle_cycles(errors, 0.0, 0.5, 0, 4)
    assert raised.value.bound == 1

    # never inside: settling needs more than the record less the hold
    errors = [3.0, 2.0, 1.5, 1.0, 0.9, 0.8]
    with pytest.raises(NotSettled) as raised:
        settle_cycles(errors, 0.0, 0.5, 1, 2)
    assert raised.value.bound == 4


@pytest.mark.parametrize("errors, centre, limit", [([0.1, math.nan, 0.1], 0.0, 1.0),
                                                   ([], 0.0, 1.0),
                                                   ([[0.1, 0.1]], 0.0, 1.0),
                                                   ([0.1, 0.1], 0.0, 0.0),
                                                   ([0.1, 0.1], math.nan, 1.0)])
def test_settle_with_garbled_input_raises(errors, centre, limit):
    with pytest.raises(MeasurementError) as raised:
        settle_cycles(errors, centre, limit, 0, 1)
    assert not isinstance(raised.value, NotSettled)


def test_drops_count_falls_only():
    assert count_drops([1, 1, 0, 1, 0, 0, 1]) == 2
    assert count_drops([0, 1, 1, 1]) == 0
    assert count_drops(np.ones(5, dtype=int)) == 0


@pytest.mark.parametrize("flags", [[], [1, 2, 0], [[1, 0]], [1.0, 0.5]])
def test_drops_with_garbled_flags_raise(flags):
    with pytest.raises(MeasurementError):
        count_drops(flags)


def test_worst_case_takes_the_largest_in_either_order():
    assert worst_case({"a": 1.5, "b": 3.0}) == ("b", 3.0)
    assert worst_case({"b": 3.0, "a": 1.5}) == ("b", 3.0)
    assert worst_case({(20, 1): 2.0, (-20, -1): 0.5}) == ((20, 1), 2.0)
    assert worst_case({(-20, -1): 0.5, (20, 1): 2.0}) == ((20, 1), 2.0)


@pytest.mark.parametrize("results", [{}, {"a": math.inf}, {"a": 1.0, "b": math.nan}])
def test_worst_case_with_nothing_usable_raises(results):
    with pytest.raises(MeasurementError):
        worst_case(results)


def test_loop_worst_takes_the_least_margin_and_the_highest_peaking_in_either_order():
    limits = (0.7, 2.5, 1.5)
    cases = {"lock point": (1.6, 0.8), "cold": (2.3, 0.6), "hot": (0.95, 1.1)}
    for order in (list(cases), list(cases)[::-1]):
        picked = loop_worst({case: cases[case] for case in order}, limits)
        assert picked == (("cold", 2.3), ("hot", 1.1))
    # 0.85 lies 0.15 above its limit and 2.4 0.1 below its own
    assert loop_worst({"a": (0.85, 0.2), "b": (2.4, 0.1)}, limits)[0] == ("b", 2.4)
    assert loop_worst({"b": (2.4, 0.1), "a": (0.78, 0.2)}, limits)[0] == ("a", 0.78)


def test_loop_worst_takes_a_value_beyond_either_limit():
    limits = (0.7, 2.5, 1.5)
    assert loop_worst({"a": (1.6, 0.8), "b": (0.6, 0.5), "c": (2.45, 0.4)}, limits)[0] == ("b", 0.6)
    assert loop_worst({"c": (0.75, 0.4), "a": (1.6, 0.8), "b": (2.7, 0.5)}, limits)[0] == ("b", 2.7)
    assert loop_worst({"a": (1.6, 1.9), "b": (1.5, 1.2)}, limits)[1] == ("a", 1.9)
    assert loop_worst({"b": (1.5, 1.2), "a": (1.6, 1.9)}, limits)[1] == ("a", 1.9)


@pytest.mark.parametrize("cases", [
    {},
    {"a": (1.6, 0.8), "b": None},
    {"a": (1.6, 0.8), "b": (math.nan, 0.8)},
    {"a": (1.6, math.nan)},
    {"a": (1.6,)},
    {"a": ("fast", 0.8)},
])
def test_loop_worst_with_a_missing_or_garbled_case_raises(cases):
    with pytest.raises(MeasurementError):
        loop_worst(cases, (0.7, 2.5, 1.5))


def test_spread_of_known_gains_in_either_order():
    # mean 16, deviations -2, 0, 0, +2: rms sqrt(2) of 16
    assert spread([14, 16, 16, 18]) == pytest.approx((14, 16, 18, 100 * math.sqrt(2) / 16))
    assert spread([18, 16, 16, 14]) == pytest.approx((14, 16, 18, 100 * math.sqrt(2) / 16))
    assert spread([15, 15, 15]) == (15, 15, 15, 0.0)


@pytest.mark.parametrize("values", [[], [12], [12, math.nan], [-3, 1], [[12, 13]]])
def test_spread_of_garbled_values_raises(values):
    with pytest.raises(MeasurementError):
        spread(values)


# ---------------------------------------------------------------- TDC mismatch record

CASES = Path(__file__).resolve().parent / "cases"


def draw_runs(folder, names):
    folder.mkdir(exist_ok=True)
    for name in names:
        (folder / name).mkdir()
        (folder / name / "tdc_sweep.txt").write_text("time\n")
    return folder


def test_draw_lines_read_each_run_and_skip_other_lines():
    rows = draw_results((CASES / "model_draws.log").read_text())
    assert list(rows) == ["ff", "ff_sample_1", "ff_sample_2"]
    assert rows["ff_sample_2"] == {"step_ps": 6.075, "inl_lsb": 0.25, "zero_ps": 4.42, "kp_num": 11,
                                   "ki_shift": 10, "bandwidth_mhz": 1.55, "peaking_db": 1.62}


@pytest.mark.parametrize("text", [
    "bandwidth_mhz = 1.7\n",
    "tdc draw ff: step 6.3 ps, INL 0.2 LSB, zero 5.0 ps, Kp 12/64, Ki 2^-9, bandwidth MHz, peaking 0.9 dB\n",
    "tdc draw ff: step 6.3 ps, INL 0.2 LSB, zero 5.0 ps, Kp 12/64, Ki 2^-9, bandwidth 1.7 MHz, peaking 0.9 dB\n" * 2,
])
def test_missing_garbled_or_repeated_draw_lines_raise(text):
    with pytest.raises(MeasurementError):
        draw_results(text)


def test_own_figures_are_read_once_each():
    assert own_figures("bandwidth_mhz = 1.72\npeaking_db = 0.93\n") == (1.72, 0.93)
    for text in ("bandwidth_mhz = 1.72\n", "bandwidth_mhz = 1.72\npeaking_db = 0.93\npeaking_db = 0.9\n",
                 "bandwidth_mhz = x\npeaking_db = 0.93\n"):
        with pytest.raises(MeasurementError):
            own_figures(text)


def test_limits_come_from_the_locked_rows(tmp_path):
    assert loop_limits() == (0.7, 2.5, 1.5)
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "loop_bandwidth"\nmin = 0.7\n')
    with pytest.raises(MeasurementError):
        loop_limits(garbled)


def test_record_names_each_draw_that_misses_a_limit_in_either_order():
    rows = draw_results((CASES / "model_draws.log").read_text())
    for order in (["ff", "ff_sample_1", "ff_sample_2"], ["ff_sample_2", "ff_sample_1", "ff"]):
        record, missed = draws_record(rows, order, (0.7, 2.5, 1.5), "test", (1.72, 0.93))
        assert sorted(missed) == ["ff_sample_1", "ff_sample_2"]
        assert "1.550 to 2.610 MHz over the 3 runs" in record
        assert "gives 1.720 MHz and 0.93 dB in its rows" in record
    record, missed = draws_record(rows, ["ff"], (0.7, 2.5, 1.5), "test", (1.72, 0.93))
    assert missed == [] and "Every draw meets them." in record and "   * - ff\n" in record
    with pytest.raises(MeasurementError, match="ff_sample_3"):
        draws_record(rows, ["ff", "ff_sample_3"], (0.7, 2.5, 1.5), "test", (1.72, 0.93))


def test_record_main_needs_a_result_for_every_tdc_run(tmp_path):
    log = CASES / "model_draws.log"
    output = tmp_path / "record.rst"
    runs = draw_runs(tmp_path / "runs", ["ff", "ff_sample_1", "ff_sample_2"])
    assert model_main([str(log), str(runs), str(output)]) == 1
    assert "ff_sample_2" in output.read_text()
    draw_runs(runs, ["ff_sample_3"])
    with pytest.raises(MeasurementError, match="ff_sample_3"):
        model_main([str(log), str(runs), str(output)])
    with pytest.raises(MeasurementError, match="usage"):
        model_main([str(log)])
