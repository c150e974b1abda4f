# ----------------------------------------------------------------------------
# test_tail_cal.py -- reading the tail calibration run
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches.tail_cal import DECK, deck, read_calibration, tick_length, with_parameters
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
START = 4
VDD   = 1.8
TICK  = 1e-9


def test_codes_and_swing_of_a_finished_run():
    mid, code, swing = read_calibration(CASES / "tail_cal_done.txt", START, VDD, TICK)
    assert (mid, code) == (11, 11)
    # Each side swings 0.5 V before the last tick and 0.35 V in it
    assert swing == pytest.approx(0.7, rel=1e-3)


def test_start_code_is_added_to_the_count():
    _, code, _ = read_calibration(CASES / "tail_cal_done.txt", 6, VDD, TICK)
    assert code == 13


@pytest.mark.parametrize("name, message", [
    ("tail_cal_missed.txt", "code 31"),
    ("tail_cal_timed_out.txt", "phase 2"),
    ("tail_cal_between.txt", "between"),
    ("tail_cal_amp_low.txt", "amp_ok is low"),
    ("tail_cal_garbled.txt", "unparsed"),
    ("tail_cal_absent.txt", "cannot read"),
])
def test_unfinished_or_unreadable_runs_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_calibration(CASES / name, START, VDD, TICK)


def test_parameters_are_set_once_each():
    text = with_parameters(DECK.read_text(), {"band": 5, "startcode": 4})
    assert ".param band = 5\n" in text
    assert ".param startcode = 4\n" in text
    with pytest.raises(MeasurementError, match="0 times"):
        with_parameters(DECK.read_text(), {"no_such_parameter": 1})


def test_deck_includes_the_corner_after_its_title(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    lines = deck(environment, tmp_path, 7, -40.0).splitlines()
    assert lines[0].startswith("* DCO amplitude calibration")
    assert lines[1] == f".include {tmp_path / 'header_-40.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert ".temp -40" in (tmp_path / "header_-40.spice").read_text()
    assert ".param band = 7" in lines
    assert tick_length(DECK.read_text()) == pytest.approx(6e-9)


def test_header_with_two_temperatures_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.temp 125\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice"}
    with pytest.raises(MeasurementError, match="2 times"):
        deck(environment, tmp_path, 7, 125.0)
