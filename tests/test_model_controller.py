# ----------------------------------------------------------------------------
# test_model_controller.py -- controller twin against hand-worked cycles
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model import controller as ctrl

GAINS = ctrl.Gains().array()
MIDDLE = 32 << 12


def running(fine=32, fraction=0, gear="normal", gains=GAINS, measured=False):
    """A core primed to run, its first falling edge answering the sample it holds."""
    state = ctrl.preset_state(10, fine, fraction, gains=gains)
    if gear == "normal":
        state[ctrl.HIGH_GEAR] = 0
    elif gear == "low":
        state[ctrl.HIGH_GEAR], state[ctrl.LOW_GEAR] = 0, 1
    return ctrl.prime(state, gains, True, measured)


def thermometer(ones):
    return (1 << ones) - 1


def fall(state, gains=GAINS, word=None, **inputs):
    """One falling edge while running, the sample held unless a word is given."""
    word = state[ctrl.SAMPLE] if word is None else word
    arguments = dict(run=True, hold=False, restart=False, measured=False, adjust=0, offset=0,
                     preset=-1, band=-1)
    arguments.update(inputs)
    return ctrl.falling_edge(state, gains, word, False, arguments["run"], arguments["hold"],
                             arguments["restart"], arguments["measured"], arguments["adjust"],
                             arguments["offset"], arguments["preset"], arguments["band"])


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


# ---------------------------------------------------------------- table

@pytest.mark.parametrize("row, gear, measured, kp_factor, ki_shift, step", [
    (4, "normal", False, 1, 0, 0),
    (4, "low",    False, 2, 2, 0),
    (4, "high",   False, 3, 3, 0),
    (4, "high",   True,  4, 4, 0),
    (0, "normal", False, 4, 4, -1024),
    (8, "low",    False, 4, 4, 1024),
    (8, "high",   False, 4, 4, 1024),
    (0, "high",   True,  4, 4, -1024),
])
def test_table_row_by_gear(row, gear, measured, kp_factor, ki_shift, step):
    state = running(gear=gear, measured=measured)
    error = 2 * row - 7
    integrator_row = -(error << (2 + ki_shift)) - step
    assert state[ctrl.IROW + row] == integrator_row
    assert state[ctrl.CROW + row] == integrator_row - ((error * 21 * kp_factor) << 5)


def test_table_rows_stay_inside_21_bits():
    gains = ctrl.Gains(kp_num=127, ki_shift=4).array()
    state = running(gear="high", gains=gains, measured=True)
    state[ctrl.ADJUST_F], state[ctrl.OFFSET_F] = 767 << 8, 1
    ctrl.build_table(state, gains, 1, 0)
    rows = state[ctrl.IROW:ctrl.STATE_SIZE]
    assert np.max(np.abs(rows)) < 1 << 19
    assert state[ctrl.CROW + 8] == (-(9 << 11) - 1024 + (767 << 8) - ((9 * 127 * 4) << 5)
                                   + 2048)


# ---------------------------------------------------------------- update and sigma-delta

def test_two_normal_cycles_at_code_4_by_hand():
    # Ki term 1 << 2 = 4, Kp term 21 << 5 = 672, both subtracted
    state = running()
    state[ctrl.SAMPLE] = thermometer(4)
    assert fall(state) == 31
    assert state[ctrl.INTEGRATOR] == 131068
    assert state[ctrl.ACCUMULATOR] == 3420          # 130396 - 31 * 4096
    assert fall(state) == 32                        # 3420 + 3416 carries
    assert state[ctrl.INTEGRATOR] == 131064
    assert state[ctrl.ACCUMULATOR] == 2740


def test_offset_moves_the_code_half_an_lsb_two_edges_later_not_the_integrator():
    # Without the offset the third edge sums 131064 - 676 + 2740 = 133128,
    # code 32 with 2056 left. Half an LSB each way gives 33 with 8 left, or
    # 32 with 8 left.
    for offset, code, accumulator in ((0, 32, 2056), (1, 33, 8), (-1, 32, 8)):
        state = running()
        state[ctrl.SAMPLE] = thermometer(4)
        assert fall(state, offset=offset) == 31
        assert fall(state) == 32
        assert fall(state) == code
        assert state[ctrl.INTEGRATOR] == MIDDLE - 12
        assert state[ctrl.ACCUMULATOR] == accumulator


def test_negative_error_raises_the_code():
    state = running()
    state[ctrl.SAMPLE] = thermometer(3)
    assert fall(state) == 32
    assert state[ctrl.INTEGRATOR] == 131076
    assert state[ctrl.ACCUMULATOR] == 676           # 131748 - 32 * 4096


def test_high_gear_saturated_low_by_hand():
    # error -7: Ki term -7 << 6 = -448, saturation step -1024, Kp term -7 * 21 * 4 << 5 = -18816
    state = running(gear="high")
    state[ctrl.SAMPLE] = 0
    code = fall(state)
    assert state[ctrl.INTEGRATOR] == MIDDLE + 448 + 1024
    assert code == (MIDDLE + 1472 + 18816) >> 12


def test_low_gear_gains_by_hand():
    # error +5: Ki term 5 << 4 = 80, Kp term 5 * 21 * 2 << 5 = 6720
    state = running(gear="low")
    state[ctrl.SAMPLE] = thermometer(6)
    assert fall(state) == (MIDDLE - 80 - 6720) >> 12
    assert state[ctrl.INTEGRATOR] == MIDDLE - 80

    # error +9, saturated: the rows of every gear, Ki term 9 << 6 and the step
    state = running(gear="low")
    state[ctrl.SAMPLE] = 0xFF
    fall(state)
    assert state[ctrl.INTEGRATOR] == MIDDLE - (9 << 6) - 1024


def test_normal_gear_steps_on_a_saturated_code():
    state = running()
    state[ctrl.SAMPLE] = 0
    fall(state)
    assert state[ctrl.INTEGRATOR] == MIDDLE + (7 << 6) + 1024


def test_gains_are_arguments():
    gains = ctrl.Gains(kp_num=42, ki_shift=8).array()
    state = running(gains=gains)
    state[ctrl.SAMPLE] = thermometer(4)
    fall(state, gains)
    assert state[ctrl.INTEGRATOR] == MIDDLE - 8
    assert state[ctrl.ACCUMULATOR] == (MIDDLE - 8 - 1344) % 4096


def test_new_kp_reaches_the_update_on_the_third_edge_after_its_capture():
    # The boundary takes Kp 42 on the first edge, the products on the
    # second, the table on the third, and the fourth update uses it.
    faster = ctrl.Gains(kp_num=42).array()
    state = running()
    state[ctrl.SAMPLE] = thermometer(4)
    totals = []
    for _ in range(4):
        before = state[ctrl.INTEGRATOR] + state[ctrl.ACCUMULATOR]
        fall(state, faster)
        totals.append(before - 4 - ((state[ctrl.CODE] << 12) + state[ctrl.ACCUMULATOR]))
    assert totals == [672, 672, 672, 1344]


def test_adjust_acts_once_two_edges_after_its_capture():
    state = running()
    state[ctrl.SAMPLE] = thermometer(4)
    integrators = []
    for adjust in (-5000, 0, 0, 0):
        fall(state, adjust=adjust)
        integrators.append(int(state[ctrl.INTEGRATOR]))
    assert integrators == [MIDDLE - 4, MIDDLE - 8, MIDDLE - 12 - 5000, MIDDLE - 16 - 5000]


def test_integrator_clamps_at_both_ends():
    low = running(fine=0)
    low[ctrl.SAMPLE] = 0xFF
    assert fall(low) == 0
    assert low[ctrl.INTEGRATOR] == 0
    high = running(fine=63, fraction=4095)
    high[ctrl.SAMPLE] = 0
    assert fall(high) == 63
    assert high[ctrl.INTEGRATOR] == ctrl.FULL


def test_sigma_delta_holds_63_on_a_carry():
    state = ctrl.preset_state(10, 63, 200)
    state[ctrl.ACCUMULATOR] = 4000
    assert fall(state, run=False) == 63
    assert state[ctrl.ACCUMULATOR] == 4200 & 4095
    state = ctrl.preset_state(10, 20, 200)
    state[ctrl.ACCUMULATOR] = 100
    assert fall(state, run=False) == 20
    assert state[ctrl.ACCUMULATOR] == 300


def test_run_low_holds_the_preset_and_hold_keeps_the_integrator():
    state = ctrl.preset_state(10, 20, 2048)
    state[ctrl.SAMPLE] = 0
    assert fall(state, run=False) == 20
    assert state[ctrl.INTEGRATOR] == (20 << 12) | 2048
    assert state[ctrl.HIGH_GEAR] == 1
    held = running(fine=20)
    held[ctrl.SAMPLE], held[ctrl.HOLD_F] = 0, 1
    assert fall(held, hold=True) == 20
    assert held[ctrl.INTEGRATOR] == 20 << 12
    assert held[ctrl.HOLD_F] == 1

    # standby holds with run low too, and keeps the fraction
    standby = ctrl.preset_state(10, 20, 2048)
    standby[ctrl.HOLD_F] = 1
    assert fall(standby, run=False, hold=True, preset=40 << 12) == 20
    assert fall(standby, run=False, hold=True, preset=40 << 12) == 21
    assert standby[ctrl.INTEGRATOR] == (20 << 12) | 2048


def test_run_low_loads_the_preset_on_every_edge():
    state = ctrl.preset_state(10, 20, 2048)
    state[ctrl.SAMPLE] = 0
    preset = (40 << 12) | 1024
    # boundary on the first edge, integrator on the second, code on the
    # third; 20.5 summed twice carries once
    assert fall(state, run=False, preset=preset) == 20
    assert state[ctrl.INTEGRATOR] == (20 << 12) | 2048
    assert fall(state, run=False, preset=preset) == 21
    assert state[ctrl.INTEGRATOR] == preset
    assert fall(state, run=False, preset=preset) == 40
    running_state = running(fine=20)
    running_state[ctrl.SAMPLE] = 0b0000_1111
    fall(running_state, preset=preset)
    fall(running_state, preset=preset)
    assert running_state[ctrl.INTEGRATOR] >> 12 in (19, 20)


def test_code_lines_take_the_band_one_edge_after_the_boundary():
    state = running()
    fall(state, band=11)
    assert state[ctrl.LINE_BAND] == 10 and state[ctrl.BAND_F] == 11
    fall(state, band=11)
    assert state[ctrl.LINE_BAND] == 11


# ---------------------------------------------------------------- gear

def test_gear_steps_down_after_16_cycles_near_zero():
    state = running(gear="high")
    state[ctrl.SAMPLE] = thermometer(3)
    gears = []
    for _ in range(33):
        fall(state)
        gears.append((state[ctrl.HIGH_GEAR], state[ctrl.LOW_GEAR]))
    assert gears[14] == (1, 0) and gears[15] == (0, 1)
    assert gears[30] == (0, 1) and gears[31] == (0, 0) and gears[32] == (0, 0)


def test_gear_count_restarts_off_zero():
    state = running(gear="high")
    for cycle in range(20):
        state[ctrl.SAMPLE] = thermometer(5 if cycle == 10 else 4)
        fall(state, word=state[ctrl.SAMPLE])
    assert state[ctrl.HIGH_GEAR] == 1 and state[ctrl.GEAR_COUNT] == 9
    assert ctrl.gear(0, 0, 0, True, True, True, 16) == (1, 0, 0)


def test_restart_reaches_the_gear_one_edge_after_its_capture():
    state = running()
    fall(state, restart=True)
    assert state[ctrl.HIGH_GEAR] == 0 and state[ctrl.RESTART_F] == 1
    fall(state)
    assert state[ctrl.HIGH_GEAR] == 1


# ---------------------------------------------------------------- lock

def test_lock_on_the_64th_cycle_in_window_and_loss_after_16_saturated():
    state = running()
    state[ctrl.SAMPLE] = thermometer(3)
    locks = []
    for _ in range(64):
        state[ctrl.INTEGRATOR] = MIDDLE                 # steady integrator
        ctrl.rising_edge(state, GAINS, True)
        locks.append(state[ctrl.LOCK])
    assert locks[62] == 0 and locks[63] == 1
    state[ctrl.SAMPLE] = 0
    for cycle in range(16):
        ctrl.rising_edge(state, GAINS, True)
        assert state[ctrl.LOCK] == (1 if cycle < 15 else 0)


def test_lock_count_restarts_on_integrator_drift():
    # The lock detector reads the copy of the edge before, so the step at
    # cycle 40 restarts the count at cycle 41.
    state = running()
    state[ctrl.SAMPLE] = thermometer(3)
    for cycle in range(64):
        state[ctrl.INTEGRATOR] = MIDDLE + (4096 if cycle >= 40 else 0)
        ctrl.rising_edge(state, GAINS, True)
    assert state[ctrl.LOCK] == 0
    assert state[ctrl.WINDOW_COUNT] == 23


def test_rising_edge_copies_the_core():
    state = running()
    state[ctrl.INTEGRATOR], state[ctrl.CODE], state[ctrl.LOW_GEAR] = 12345, 7, 1
    ctrl.rising_edge(state, GAINS, True)
    copies = state[[ctrl.INTEGRATOR_R, ctrl.CODE_R, ctrl.HIGH_GEAR_R, ctrl.LOW_GEAR_R]]
    assert copies.tolist() == [12345, 7, 0, 1]


def test_no_lock_at_a_rail():
    state = running(fine=0)
    state[ctrl.SAMPLE] = thermometer(4)
    for _ in range(80):
        state[ctrl.INTEGRATOR_R] = 0
        state[ctrl.CODE_R] = 0
        ctrl.lock_detect(state, True, True, False, GAINS)
    assert state[ctrl.LOCK] == 0


# ---------------------------------------------------------------- dither and codes

def test_dither_sequence_from_the_seed_by_hand():
    # 0x4b -> 0x17 -> 0x2e -> 0x5d
    state = ctrl.reset_state()
    values = []
    for _ in range(3):
        ctrl.falling_edge(state, GAINS, 0, True, False)
        values.append((state[ctrl.LFSR], state[ctrl.DITHER]))
    assert values == [(0x17, 3), (0x2E, 2), (0x5D, 1)]
    ctrl.falling_edge(state, GAINS, 0x0F, False, False)
    assert state[ctrl.DITHER] == 0 and state[ctrl.SAMPLE] == 0x0F
    assert state[ctrl.DITHER_SAMPLE] == 1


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
                                     {"lock_count": 256}, {"loss_count": 33}, {"high_kp": 0},
                                     {"low_kp": 5}, {"sat_ki_shift": 5}, {"sat_step": 1 << 14}])
def test_gains_out_of_range_raise(changes):
    with pytest.raises(ValueError):
        ctrl.Gains(**changes).array()


def test_preset_out_of_range_raises():
    with pytest.raises(ValueError):
        ctrl.preset_state(32, 0, 0)
    with pytest.raises(ValueError):
        ctrl.preset_state(0, 64, 0)
    assert np.array_equal(ctrl.preset_state(3, 1, 5)[[ctrl.INTEGRATOR, ctrl.BAND]], [4101, 3])
