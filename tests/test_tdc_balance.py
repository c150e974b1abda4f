# ----------------------------------------------------------------------------
# test_tdc_balance.py -- tap and mid capacitance of the extracted TDC
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from measure.tdc_balance import balance, main, net_capacitance
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PORTS = {"ref", "fb", "arm", "dither0", "dither1", "vdd", "vss"} | {f"q{k}" for k in range(8)}


def rows_of(name):
    return balance(net_capacitance((CASES / name).read_text()))


# ---------------------------------------------------------------- sums

def test_coupling_counts_on_both_nets():
    total = net_capacitance((CASES / "tdc_balance_fb_heavy.spice").read_text())
    assert total["ft0"] == pytest.approx(9.5e-15)
    assert total["rt0"] == pytest.approx(9.5e-15)
    assert total["fm0"] == pytest.approx(4.25e-15)
    assert total["ft2"] == pytest.approx(10.7e-15)
    assert total["xs2_qb"] == pytest.approx(1.2e-15)


# ---------------------------------------------------------------- worst pair, both orders

def test_fb_tap_heavier():
    rows = rows_of("tdc_balance_fb_heavy.spice")
    assert rows[2]["tap_diff"] == pytest.approx(1.2)
    assert rows[5]["mid_diff"] == pytest.approx(-0.8)
    assert all(row["tap_diff"] == pytest.approx(0.0) for row in rows if row["k"] != 2)


def test_ref_tap_heavier():
    rows = rows_of("tdc_balance_ref_heavy.spice")
    assert rows[6]["tap_diff"] == pytest.approx(-1.2)
    assert rows[1]["mid_diff"] == pytest.approx(0.8)


def test_worst_is_absolute(capsys):
    for name, tap, mid in (("tdc_balance_fb_heavy.spice", 1.2, 0.8),
                           ("tdc_balance_ref_heavy.spice", 1.2, 0.8)):
        main(["tdc_balance", str(CASES / name)])
        out = capsys.readouterr().out
        assert f"tap_imbalance_max_ff = {tap:g}" in out
        assert f"mid_imbalance_max_ff = {mid:g}" in out


# ---------------------------------------------------------------- bad input

def test_missing_net_fails():
    with pytest.raises(MeasurementError, match="rt5"):
        rows_of("tdc_balance_no_rt5.spice")


def test_garbled_value_fails():
    with pytest.raises(MeasurementError, match="four"):
        rows_of("tdc_balance_garbled.spice")


def test_missing_file_fails():
    with pytest.raises(MeasurementError):
        main(["tdc_balance", str(CASES / "tdc_balance_absent.spice")])


def test_no_capacitor_fails():
    with pytest.raises(MeasurementError):
        net_capacitance("* empty\n.subckt tdc a b\n.ends tdc\n")


# ---------------------------------------------------------------- layout script

def test_layout_has_every_port(tmp_path):
    out = tmp_path / "tdc.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "tdc.py"), str(out)], check=True,
                   capture_output=True)
    library = gdstk.read_gds(str(out))
    top = library.top_level()
    assert [cell.name for cell in top] == ["tdc"]
    metal_text = {(68, 5), (69, 5), (70, 5)}
    labels = {label.text for label in top[0].labels if (label.layer, label.texttype) in metal_text}
    assert labels == PORTS
