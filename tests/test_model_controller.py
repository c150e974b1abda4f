# ----------------------------------------------------------------------------
# test_model_controller.py -- controller twin against hand-worked cycles
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model import controller as ctrl

GAINS = ctrl.Gains().array()


def running(fine=32, fraction=0, gear="normal"):
    state = ctrl.preset_state(10, fine, fraction)
    if gear == "normal":
        state[ctrl.HIGH_GEAR] = 0
    elif gear == "low":
        state[ctrl.HIGH_GEAR], state[ctrl.LOW_GEAR] = 0, 1
    return state


def thermometer(ones):
    return (1 << ones) - 1


# ---------------------------------------------------------------- decode

@pytest.mark.parametrize("word, expected", [
    (thermometer(4), (1, True, True, False)),
    (thermometer(3), (-1, True, True, False)),
    (thermometer(5), (3, False, True, False)),
    (thermometer(2), (-3, False, True, False)),
    (thermometer(1), (-5, False, False, False)),
    (0, (-7, False, False, True)),
    (0xFF, (9, False, False, True)),
    (0b01010101, (1, True, True, False)),     # a bubble counts its ones
])
def test_decode_is_mid_rise_in_half_steps(word, expected):
    assert ctrl.tdc_decode(word) == expected


# ---------------------------------------------------------------- filter and sigma-delta

def test_two_normal_cycles_at_code_4_by_hand():
    # Ki term 1 << 2 = 4, Kp term 21 << 5 = 672, both subtracted
    state = running()
    state[ctrl.SAMPLE] = thermometer(4)
    assert ctrl.rising_edge(state, GAINS, True) == 31
    assert state[ctrl.INTEGRATOR] == 131068
    assert state[ctrl.ACCUMULATOR] == 3420          # 130396 - 31 * 4096
    assert ctrl.rising_edge(state, GAINS, True) == 32  # 3420 + 3416 carries
    assert state[ctrl.INTEGRATOR] == 131064
    assert state[ctrl.ACCUMULATOR] == 2740


def test_perturbation_moves_the_output_not_the_integrator():
    # The same cycle as above with the output pushed one LSB each way
    for perturb, code in ((1, 32), (-1, 30)):
        state = running()
        state[ctrl.SAMPLE] = thermometer(4)
        assert ctrl.rising_edge(state, GAINS, True, perturb=perturb) == code
        assert state[ctrl.INTEGRATOR] == 131068
        assert state[ctrl.ACCUMULATOR] == 3420


def test_negative_error_raises_the_code():
    state = running()
    state[ctrl.SAMPLE] = thermometer(3)
    assert ctrl.rising_edge(state, GAINS, True) == 32
    assert state[ctrl.INTEGRATOR] == 131076
    assert state[ctrl.ACCUMULATOR] == 676           # 131748 - 32 * 4096


def test_high_gear_saturated_low_by_hand():
    # error -7: Ki term -7 << 6 = -448, saturation step -512, Kp term -7 * 21 << 7 = -18816
    state = running(gear="high")
    state[ctrl.SAMPLE] = 0
    code = ctrl.rising_edge(state, GAINS, True)
    assert state[ctrl.INTEGRATOR] == 131072 + 448 + 512
    assert code == (131072 + 960 + 18816) >> 12


def test_low_gear_gains_by_hand():
    state = running(gear="low")
    state[ctrl.SAMPLE] = 0xFF                       # error +9, saturated
    ctrl.rising_edge(state, GAINS, True)
    assert state[ctrl.INTEGRATOR] == 131072 - (9 << 4) - 512


def test_gains_are_arguments():
    gains = ctrl.Gains(kp_num=42, ki_shift=8).array()
    state = running()
    state[ctrl.SAMPLE] = thermometer(4)
    ctrl.rising_edge(state, gains, True)
    assert state[ctrl.INTEGRATOR] == 131072 - 8
    assert state[ctrl.ACCUMULATOR] == (131072 - 8 - 1344) % 4096


def test_integrator_clamps_at_both_ends():
    low = running(fine=0)
    low[ctrl.SAMPLE] = 0xFF
    assert ctrl.rising_edge(low, GAINS, True) == 0
    assert low[ctrl.INTEGRATOR] == 0
    high = ctrl.preset_state(10, 63, 4095)
    high[ctrl.HIGH_GEAR] = 0
    high[ctrl.SAMPLE] = 0
    assert ctrl.rising_edge(high, GAINS, True) == 63
    assert high[ctrl.INTEGRATOR] == ctrl.FULL


def test_sigma_delta_holds_63_on_a_carry():
    assert ctrl.sigma_delta(4000, (63 << 12) | 200) == ((4200) & 4095, 63)
    assert ctrl.sigma_delta(100, (20 << 12) | 200) == (300, 20)


def test_run_low_holds_the_preset_and_hold_adds_the_offset():
    state = running(fine=20, fraction=2048)
    state[ctrl.SAMPLE] = 0
    assert ctrl.rising_edge(state, GAINS, False) == 20
    assert state[ctrl.INTEGRATOR] == (20 << 12) | 2048
    assert state[ctrl.HIGH_GEAR] == 1
    held = running(fine=20)
    held[ctrl.SAMPLE] = 0
    assert ctrl.rising_edge(held, GAINS, True, True, False, -2) == 18
    assert held[ctrl.INTEGRATOR] == 20 << 12


def test_run_low_loads_the_preset_on_every_edge():
    state = running(fine=20, fraction=2048)
    state[ctrl.SAMPLE] = 0
    preset = (40 << 12) | 1024
    # value is the integrator before the edge, the register takes the preset
    assert ctrl.rising_edge(state, GAINS, False, preset=preset) == 20
    assert state[ctrl.INTEGRATOR] == preset
    assert ctrl.rising_edge(state, GAINS, False, preset=preset) == 40
    assert state[ctrl.INTEGRATOR] == preset
    running_state = running(fine=20)
    running_state[ctrl.SAMPLE] = 0b0000_1111
    ctrl.rising_edge(running_state, GAINS, True, preset=preset)
    assert running_state[ctrl.INTEGRATOR] >> 12 in (19, 20)


# ---------------------------------------------------------------- gear

def test_gear_steps_down_after_16_cycles_near_zero():
    state = running(gear="high")
    state[ctrl.SAMPLE] = thermometer(3)
    gears = []
    for _ in range(33):
        ctrl.rising_edge(state, GAINS, True)
        gears.append((state[ctrl.HIGH_GEAR], state[ctrl.LOW_GEAR]))
    assert gears[14] == (1, 0) and gears[15] == (0, 1)
    assert gears[30] == (0, 1) and gears[31] == (0, 0) and gears[32] == (0, 0)


def test_gear_count_restarts_off_zero():
    state = running(gear="high")
    for cycle in range(20):
        state[ctrl.SAMPLE] = thermometer(5 if cycle == 10 else 4)
        ctrl.rising_edge(state, GAINS, True)
    assert state[ctrl.HIGH_GEAR] == 1 and state[ctrl.GEAR_COUNT] == 9
    assert ctrl.gear(0, 0, 0, True, True, True, 16) == (1, 0, 0)


# ---------------------------------------------------------------- lock

def test_lock_on_the_64th_cycle_in_window_and_loss_after_16_saturated():
    state = running()
    state[ctrl.SAMPLE] = thermometer(3)
    locks = []
    for _ in range(64):
        state[ctrl.INTEGRATOR] = 32 << 12               # steady integrator
        ctrl.rising_edge(state, GAINS, True)
        locks.append(state[ctrl.LOCK])
    assert locks[62] == 0 and locks[63] == 1
    state[ctrl.SAMPLE] = 0
    for cycle in range(16):
        ctrl.rising_edge(state, GAINS, True)
        assert state[ctrl.LOCK] == (1 if cycle < 15 else 0)


def test_lock_count_restarts_on_integrator_drift():
    state = running()
    state[ctrl.SAMPLE] = thermometer(3)
    for cycle in range(64):
        state[ctrl.INTEGRATOR] = (32 << 12) + (4096 if cycle >= 40 else 0)
        ctrl.rising_edge(state, GAINS, True)
    assert state[ctrl.LOCK] == 0
    assert state[ctrl.WINDOW_COUNT] == 24


def test_no_lock_at_a_rail():
    state = running(fine=0)
    state[ctrl.CODE] = 0
    state[ctrl.SAMPLE] = thermometer(4)
    for _ in range(80):
        state[ctrl.INTEGRATOR] = 0
        state[ctrl.CODE] = 0
        ctrl.lock_detect(state, True, True, False, GAINS)
    assert state[ctrl.LOCK] == 0


# ---------------------------------------------------------------- dither and codes

def test_dither_sequence_from_the_seed_by_hand():
    # 0x4b -> 0x17 -> 0x2e -> 0x5d
    state = ctrl.reset_state()
    values = []
    for _ in range(3):
        ctrl.falling_edge(state, 0, True)
        values.append((state[ctrl.LFSR], state[ctrl.DITHER]))
    assert values == [(0x17, 3), (0x2E, 2), (0x5D, 1)]
    ctrl.falling_edge(state, 0x0F, False)
    assert state[ctrl.DITHER] == 0 and state[ctrl.SAMPLE] == 0x0F


def test_lfsr_has_period_127():
    seen, lfsr = set(), ctrl.LFSR_SEED
    for _ in range(127):
        seen.add(lfsr)
        lfsr = ctrl.lfsr_next(lfsr)
    assert len(seen) == 127 and lfsr == ctrl.LFSR_SEED


def test_code_map_by_hand():
    assert ctrl.code_map(5, 27) == (0b11111, 0b111011)
    assert ctrl.code_map(0, 63) == (0, 0b1111111111)
    assert ctrl.code_map(31, 0) == ((1 << 31) - 1, 0)


@pytest.mark.parametrize("changes", [{"kp_num": 128}, {"ki_shift": 3}, {"ki_shift": 12},
                                     {"lock_count": 256}, {"loss_count": 33}])
def test_gains_out_of_range_raise(changes):
    with pytest.raises(ValueError):
        ctrl.Gains(**changes).array()


def test_preset_out_of_range_raises():
    with pytest.raises(ValueError):
        ctrl.preset_state(32, 0, 0)
    with pytest.raises(ValueError):
        ctrl.preset_state(0, 64, 0)
    assert np.array_equal(ctrl.preset_state(3, 1, 5)[[ctrl.INTEGRATOR, ctrl.BAND]], [4101, 3])
