# ----------------------------------------------------------------------------
# test_model_loop.py -- edge-by-edge loop model
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model import controller as ctrl
from model.blocks import Blocks, DcoTable, Divider, PhaseNoise, Tdc, budget_noise
from model.controller import Gains
from model.loop import (CODE_DELAY, REFERENCE_PERIOD, LoopModel, dco_frequency, phase_noise_cycles,
                        reference_tone, run_from_codes)

F0 = 3.2e9
LSB = 0.8e6
STEP = 10e-12


def linear_table(lock_fine=32.0):
    """1/f^2 = a + c fine with 3.2 GHz at lock_fine and LSB Hz a code there; no band or temperature term."""
    c = 2 * LSB / F0 ** 3
    a = 1 / F0 ** 2 - c * lock_fine
    coefficients = np.array([[a, 0, 0], [1e-30, 0, 0], [c, 0, 0]])
    return DcoTable.uniform(coefficients, (-40.0, 27.0, 125.0))


def test_kernel_and_table_agree_at_every_code():
    # Lines 0 to 2 and the thermometer lines weigh 1 : 2.31 : 4.91 : 10.30, each drifting with temperature
    coefficients = np.array([[9.6e-20, 1.9e-23, 1e-27], [1.2e-21, 1e-25, 0], [5.3e-23, 0, 0],
                             [1.22e-22, 1e-26, 0], [2.60e-22, 5e-26, 0], [5.46e-22, 1.6e-25, 2e-29]])
    table = DcoTable(coefficients, (-40.0, 27.0, 125.0), 0.0)
    packed = table.packed()
    for temperature in (-40.0, 27.0, 61.5, 125.0):
        for band in (0, 13, 31):
            for fine in range(64):
                assert dco_frequency(packed, band, fine, temperature) == pytest.approx(
                    table.frequency(band, fine, temperature), rel=1e-14)
    step = [dco_frequency(packed, 13, code, 0.0) - dco_frequency(packed, 13, code + 1, 0.0) for code in (6, 7)]
    assert step[1] / step[0] == pytest.approx((5.46 - 2.60 - 1.22 - 0.53) / 0.53, rel=0.01)


def model(lock_fine=32.0, latency=0.7e-9, dither_step=STEP / 4):
    tdc = Tdc((np.arange(8) - 3) * STEP, dither_step)
    return LoopModel(Blocks(linear_table(lock_fine), Divider(10e-9, latency), tdc, 27.0), Gains())


# ---------------------------------------------------------------- open loop

@pytest.mark.parametrize("start", [-30e-12, 12e-12, 0.9e-9])
def test_held_code_moves_the_edge_by_its_frequency_error(start):
    loop = model(lock_fine=32.25)
    state = loop.start(13, 32, 0, start, run=False)
    trace = loop.step(state, 6, run=False, dither=False)
    drift = 32 / loop.frequency(13, 32, 27.0) - REFERENCE_PERIOD
    assert drift == pytest.approx(-0.25 * LSB / F0 * REFERENCE_PERIOD, rel=2e-3)   # fast DCO, early edge
    assert trace.errors == pytest.approx(start + drift * np.arange(6), abs=1e-17)
    assert np.all(trace.fine == 32)


def test_code_change_reaches_the_dco_one_code_delay_after_the_falling_edge():
    loop = model()
    state = loop.start(13, 32, 0, 0.0, gear="normal", sample=0xFF)   # error +9 half steps, code falls
    trace = loop.step(state, 3, dither=False)
    code = trace.fine[0]
    assert code < 32
    faster = loop.frequency(13, code, 27.0)
    change = REFERENCE_PERIOD / 2 + CODE_DELAY
    after = change + (32 - (change + 0.7e-9) * F0) / faster + 0.7e-9 - REFERENCE_PERIOD
    assert trace.errors[1] == pytest.approx(after, abs=1e-16)
    assert trace.errors[1] < -1e-12


# ---------------------------------------------------------------- closed loop

def test_loop_locks_from_a_late_edge_and_corrects_with_the_right_sign():
    loop = model(lock_fine=27.4)
    errors, fine = run_from_codes(loop, 13, 30, 0, 30e-12, 400, gear="high")
    assert errors[0] == pytest.approx(30e-12, abs=1e-18)
    assert fine[0] < 30                                  # late edge, slow DCO, fewer fine units
    assert abs(np.mean(errors[-100:])) < STEP
    assert abs(np.mean(fine[-100:]) - 27.4) < 0.3


def test_locked_loop_raises_lock_and_holds_it():
    loop = model(lock_fine=40.6)
    state = loop.start(13, 40, 2458, 5e-12, gear="high")
    trace = loop.step(state, 600)
    assert trace.lock[-1] == 1
    assert np.all(trace.lock[np.nonzero(trace.lock)[0][0]:] == 1)
    assert set(np.unique(trace.ones[-200:])) <= {2, 3, 4, 5}


def test_stepping_in_pieces_matches_one_run():
    loop = model(lock_fine=21.3)
    noise = phase_noise_cycles(budget_noise(), 300, 7)
    whole = loop.start(13, 21, 0, -15e-12)
    one = loop.step(whole, 300, noise=noise)
    pieces = loop.start(13, 21, 0, -15e-12)
    first = loop.step(pieces, 120, noise=noise[:120])
    second = loop.step(pieces, 180, noise=noise[120:])
    assert np.array_equal(np.concatenate([first.errors, second.errors]), one.errors)
    assert np.array_equal(np.concatenate([first.fine, second.fine]), one.fine)


def test_temperature_profile_and_reference_reach_the_dco():
    loop = model()
    state = loop.start(13, 32, 0, 0.0)
    with pytest.raises(ValueError):
        loop.step(state, 5, temperatures=np.zeros(4))
    with pytest.raises(ValueError):
        loop.step(state, 5, ref_times=np.zeros(5))
    with pytest.raises(ValueError):
        loop.step(state, 5, noise=np.full(5, np.nan))
    with pytest.raises(ValueError):
        loop.start(13, 32, 0, 0.0, gear="middle")
    shifted = reference_tone(4, 1e-12, 25e6)
    assert shifted == pytest.approx(np.arange(5) * REFERENCE_PERIOD + 1e-12 * np.sin(np.pi / 2 * np.arange(5)))


# ---------------------------------------------------------------- phase noise

def test_white_fm_steps_have_the_variance_of_their_psd():
    noise = PhaseNoise(1.6, 0.0, "test")
    steps = phase_noise_cycles(noise, 200000, 11)
    expected = 2 * np.pi ** 2 * 1.6 * REFERENCE_PERIOD / (2 * np.pi) ** 2
    assert np.var(steps) == pytest.approx(expected, rel=0.02)
    assert np.array_equal(steps, phase_noise_cycles(noise, 200000, 11))


def test_flicker_fm_phase_has_its_psd():
    noise = PhaseNoise(0.0, 1e6, "test")
    cycles = 1 << 18
    phase = np.cumsum(phase_noise_cycles(noise, cycles, 3)) * 2 * np.pi
    bins = np.fft.rfftfreq(cycles, REFERENCE_PERIOD)
    density = np.abs(np.fft.rfft(phase)) ** 2 * 2 * REFERENCE_PERIOD / cycles
    band = (bins > 1e5) & (bins < 1e6)
    ratio = np.mean(density[band] * bins[band] ** 3) / 1e6
    assert ratio == pytest.approx(1.0, rel=0.15)


# ---------------------------------------------------------------- gain measurement's offset

@pytest.mark.parametrize("offset", [1, -1])
def test_offset_moves_the_sum_half_an_lsb_two_edges_after_its_capture(offset):
    loop = model()
    plain = loop.start(13, 32, 0, 3e-12, gear="normal")
    offset_run = plain.copy()
    offsets = np.zeros(6, dtype=np.int64)
    offsets[2] = offset
    before = []
    for state, given in ((plain, None), (offset_run, offsets)):
        trace = loop.step(state, 5, offsets=None if given is None else given[:5], dither=False)
        before.append((trace.fine[:4].tolist(), int(state.controller[ctrl.INTEGRATOR]),
                       int(state.controller[ctrl.CODE]) << 12 | int(state.controller[ctrl.ACCUMULATOR])))

    # captured on the falling edge of cycle 2, in the table on cycle 3, in the sum on cycle 4
    assert before[0][0] == before[1][0] and before[0][1] == before[1][1]
    assert before[1][2] - before[0][2] == offset * 2048


@pytest.mark.parametrize("offsets", [np.zeros(4, dtype=np.int64), np.array([0, 2, 0, 0, 0]),
                                     np.array([0.5, 0, 0, 0, 0])])
def test_offsets_of_the_wrong_length_or_value_raise(offsets):
    loop = model()
    with pytest.raises(ValueError, match="offsets"):
        loop.step(loop.start(13, 32, 0, 0.0), 5, offsets=offsets)
