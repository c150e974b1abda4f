# ----------------------------------------------------------------------------
# test_xfmr.py -- transformer model against the resonator calculation
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import resonator

XFMR = Path(__file__).resolve().parents[1] / "spice" / "xfmr.sp"

# The check runs ngspice on the coil model alone, without the PDK.
DECK = """xfmr check
.param qcoil={qcoil}
.include "{xfmr}"

Xl  lp1 0 lp2 ls1 0 ls2 0 xfmr
Il  lp2 lp1 dc 0 ac 1

Xs  sp1 0 sp2 ss1 0 ss2 0 xfmr
Is  ss2 ss1 dc 0 ac 1

Xt  tp1 0 tp2 ts1 0 ts2 0 xfmr
It  tp2 tp1 dc 0 ac 1
C1  tp1 tp2 1.414p
C2  ts1 ts2 0.707p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 100meg 100meg
wrdata coils.txt real(v(lp1,lp2)) imag(v(lp1,lp2)) imag(v(ss1,ss2)) imag(v(ls1,ls2))
ac lin 6001 2.5g 9.5g
wrdata tank.txt real(v(tp1,tp2)) imag(v(tp1,tp2)) real(v(ts1,ts2)) imag(v(ts1,ts2))
.endc
.end
"""


def run_xfmr(folder, qcoil):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    (folder / "check.sp").write_text(DECK.format(qcoil=qcoil, xfmr=XFMR))
    result = subprocess.run([ngspice, "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log

    return read_rows(folder / "coils.txt", 1)[0], read_rows(folder / "tank.txt", 6001)


def read_rows(path, rows):
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape != (rows, 5) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {rows} finite rows of 5 columns, got {table.shape}")
    return table


def resonance(tank, low, high):
    """Peak of the port-1 impedance between low and high, and V2 / V1 there."""
    frequency = tank[:, 0]
    z11 = tank[:, 1] + 1j * tank[:, 2]
    v21 = tank[:, 3] + 1j * tank[:, 4]
    inside = (frequency > low) & (frequency < high)
    i = np.argmax(np.where(inside, abs(z11), 0))
    assert inside[i - 1] and inside[i + 1]
    return frequency[i], abs(z11[i]), (v21[i] / z11[i]).real


@pytest.fixture(scope="module", params=[10, 12])
def simulated(request, tmp_path_factory):
    qcoil = request.param
    return qcoil, *run_xfmr(tmp_path_factory.mktemp(f"xfmr_q{qcoil}"), qcoil)


def test_winding_inductances(simulated):
    qcoil, coils, _ = simulated
    omega = 2 * math.pi * coils[0]
    L1 = coils[2] / omega
    L2 = coils[3] / omega
    M = coils[4] / omega
    assert L1 == pytest.approx(1e-9, rel=0.002)
    assert L2 == pytest.approx(2e-9, rel=0.002)
    assert M / math.sqrt(L1 * L2) == pytest.approx(0.75, rel=0.002)
    assert coils[1] == pytest.approx(2 * math.pi * 3.2e9 * 1e-9 / qcoil, rel=0.002)


def test_lower_mode_matches_calculation(simulated):
    qcoil, _, tank = simulated
    transformer = resonator.Transformer(
        resonator.Coil.from_q(1e-9, qcoil, 3.2e9),
        resonator.Coil.from_q(2e-9, qcoil, 3.2e9),
        0.75,
    )
    lower = resonator.equivalent(resonator.Tank(transformer, 1.414e-12, 0.707e-12), "lower")
    frequency, Req, Av21 = resonance(tank, 2.5e9, 5e9)
    assert frequency == pytest.approx(3.2e9, rel=0.005)
    assert Req == pytest.approx(lower.Req, rel=0.02)
    assert Av21 == pytest.approx(math.sqrt(2), rel=0.02)


def test_upper_mode_inverts(simulated):
    _, _, tank = simulated
    frequency, _, Av21 = resonance(tank, 5e9, 9.4e9)
    assert frequency == pytest.approx(8.47e9, rel=0.02)
    assert Av21 < -1.0


def test_tank_follows_full_network(simulated):
    qcoil, _, tank = simulated
    transformer = resonator.Transformer(
        resonator.Coil.from_q(1e-9, qcoil, 3.2e9),
        resonator.Coil.from_q(2e-9, qcoil, 3.2e9),
        0.75,
    )
    z11, _ = resonator.impedances(resonator.Tank(transformer, 1.414e-12, 0.707e-12), 2 * np.pi * tank[:, 0])
    simulated_z11 = tank[:, 1] + 1j * tank[:, 2]
    assert tank[np.argmax(abs(simulated_z11)), 0] == pytest.approx(tank[np.argmax(abs(z11)), 0], rel=0.003)
    assert np.max(abs(simulated_z11)) == pytest.approx(np.max(abs(z11)), rel=0.02)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["f a b c d\n1e9 1 2 3 nan\n", "f a b c d\n1e9 1 2 3\n", "f a b c d\n"])
def test_garbled_output_fails(tmp_path, text):
    (tmp_path / "coils.txt").write_text(text)
    with pytest.raises(ValueError):
        read_rows(tmp_path / "coils.txt", 1)
