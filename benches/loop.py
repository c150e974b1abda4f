# ----------------------------------------------------------------------------
# loop.py -- closed loop on transistors with the controller in d_cosim
# ----------------------------------------------------------------------------
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.cosim.build import build
from measure.loop import average_power_mw, lock_summary, phase_errors
from measure.waveform import MeasurementError, crossings, emit, read_table

ROOT = Path(__file__).resolve().parents[1]

F_TARGET      = 3.2e9
REF_PERIOD    = 10e-9
REF_DELAY     = 5e-9
RESET_RELEASE = 12e-9
KICK_TIME     = 40e-9       # after dco_en rises, before the divider is released
DIV_RESET     = 16          # reference cycles for bias, vg and the DCO to settle
START_ERROR   = 25e-12      # first feedback edge after the reference edge
RACE_MARGIN   = 50e-12      # from the release to the first counted DCO edge
CYCLES        = 100
PILOT_CYCLES  = 10
LOCK_COUNT    = 64
TAIL_CODE     = 7
START_CYCLES  = 21          # reset and divider release before the first compared edge
FIT_BAND      = 13
FIT_FINE      = (16, 48)
FIT_TIME      = 36e-9
FIT_WINDOW    = 6e-9
COARSE_STEP   = 20e6        # design value, used only to pick the next band to try
TIME_STEP     = 1 / F_TARGET / 50

CODE_LINES = ([f"coarse_th{bit}" for bit in range(31)] + [f"fine_seg{bit}" for bit in range(10)]
              + [f"tail{bit}" for bit in range(5)] + ["dither0", "dither1"])
ENABLES = ["bias_en", "dco_en", "div_rst", "tdc_arm", "out_en"]
TDC_LINES = [f"q{bit}" for bit in range(8)]


# ---------------------------------------------------------------- codes

def coarse_lines(band):
    return [1 if bit < band else 0 for bit in range(31)]


def tail_lines():
    return [(TAIL_CODE >> bit) & 1 for bit in range(5)]


def fine_lines(code):
    binary = [(code >> bit) & 1 for bit in range(3)]
    thermometer = [1 if line < code >> 3 else 0 for line in range(7)]
    return binary + thermometer


# ---------------------------------------------------------------- decks

def header(title, environment):
    return "\n".join([
        title,
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/divider.sp",
        f".include {ROOT}/spice/foscholder_analog.sp",
        ".options method=trap klu",
        "vsupply vdd 0 {vdd}",
        "",
    ])


def analog_instance():
    nodes = (["ref", "fb", "p1", "p2", "clk1600", "clk800"] + CODE_LINES + TDC_LINES
             + ENABLES + ["vdd", "0"])
    lines = ["xanalog"]
    for start in range(0, len(nodes), 8):
        lines.append("+ " + " ".join(nodes[start:start + 8]))
    lines.append("+ foscholder_analog")
    return "\n".join(lines + [
        "ctree1600 clk1600 0 200f",
        "ctree800  clk800  0 200f",
        "",
    ])


def kick(time):
    # Devices are silent in a transient, so a small differential charge
    # starts the tank. Its time sets the DCO phase for the whole run.
    return f"ikick p1 p2 pulse(0 200u {time:.6e} 20p 20p 30p 1)\n"


def fit_deck(environment, band):
    """One run: the DCO at the first fit fine code for half the run, then at the second."""
    half = FIT_TIME / 2
    first, second = (dict(zip(CODE_LINES, coarse_lines(band) + fine_lines(fine) + tail_lines() + [0, 0]))
                     for fine in FIT_FINE)
    sources = []
    for line in CODE_LINES:
        low, high = ("{vdd}" if first[line] else "0"), ("{vdd}" if second[line] else "0")
        if low == high:
            sources.append(f"v_{line} s_{line} 0 {low}")
        else:
            sources.append(f"v_{line} s_{line} 0 pwl(0 {low} {half:.4e} {low} {half + 50e-12:.4e} {high})")
        sources.append(f"r_{line} s_{line} {line} 2k")
    for line, level in {"bias_en": 1, "dco_en": 1, "div_rst": 0, "tdc_arm": 1, "out_en": 1}.items():
        sources.append(f"v_{line} s_{line} 0 {'{vdd}' if level else 0}")
        sources.append(f"r_{line} s_{line} {line} 2k")
    return "\n".join([
        header(f"foscholder DCO fit at band {band}", environment),
        "vref ref_source 0 pulse(0 {vdd} 5n 30p 30p 4.97n 10n)",
        "rref ref_source ref 200",
        *sources,
        analog_instance(),
        kick(1e-9),
        f".tran {TIME_STEP:.4e} {FIT_TIME:.4e} 0 {TIME_STEP:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata fit.txt v(p1)-v(p2)",
        ".endc",
        ".end",
        "",
    ])


def loop_deck(environment, cycles, kick_time):
    controller = (["ref", "rst_n"] + TDC_LINES + CODE_LINES + ENABLES + ["lock"])
    lines = ["xcontroller"]
    for start in range(0, len(controller), 8):
        lines.append("+ " + " ".join(controller[start:start + 8]))
    lines.append("+ foscholder_ctrl_cosim")
    stop = REF_DELAY + (cycles + START_CYCLES) * REF_PERIOD
    saved = " ".join(["v(ref)", "v(fb)", "v(lock)", "v(dco_en)", "v(div_rst)", "v(xanalog.clk3200)",
                      "i(vsupply)"]
                     + [f"v(fine_seg{bit})" for bit in range(10)])
    return "\n".join([
        header(f"foscholder closed loop, {cycles} reference cycles", environment),
        f".include {ROOT}/benches/cosim/foscholder_ctrl_cosim.sp",
        f"vref ref_source 0 pulse(0 {{vdd}} {REF_DELAY:.4e} 30p 30p 4.97n 10n)",
        "rref ref_source ref 200",
        f"vreset rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {{vdd}})",
        *lines,
        "clock lock 0 10f",
        analog_instance(),
        kick(kick_time),
        f".tran {TIME_STEP:.4e} {stop:.4e} 0 {TIME_STEP:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata loop.txt {saved}",
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------- runs

def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        tail = "\n".join(text.splitlines()[-20:])
        raise MeasurementError(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")
    return cpu


def frequency(time, value, start, stop):
    edges = crossings(time, value, 0.0, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 10:
        raise MeasurementError(f"the DCO did not oscillate between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def fit_presets(folder, environment):
    """Band and fine code that put the DCO nearest 3.2 GHz, from one short run a band."""
    band = FIT_BAND
    for _ in range(3):
        ngspice(folder, f"fit_{band}", fit_deck(environment, band))
        table = read_table(folder / "fit.txt")
        time, value = table["time"], table[list(table)[1]]
        half = FIT_TIME / 2
        measured = [frequency(time, value, half - FIT_WINDOW, half),
                    frequency(time, value, FIT_TIME - FIT_WINDOW, FIT_TIME)]
        per_code = (measured[0] - measured[1]) / (FIT_FINE[1] - FIT_FINE[0])
        if per_code <= 0:
            raise MeasurementError("the DCO frequency does not fall as the fine code rises")
        fine = FIT_FINE[0] + (measured[0] - F_TARGET) / per_code
        print(f"fit: band {band}, f(fine {FIT_FINE[0]}) = {measured[0] / 1e9:.4f} GHz, "
              f"f(fine {FIT_FINE[1]}) = {measured[1] / 1e9:.4f} GHz, "
              f"{per_code / 1e6:.3f} MHz a fine LSB, 3.2 GHz at fine {fine:.1f}")
        if 12 <= fine <= 52:
            return band, int(round(fine)), per_code
        band += int(round((fine - 32) * per_code / COARSE_STEP)) or (1 if fine > 32 else -1)
        band = min(max(band, 0), 31)
    raise MeasurementError("no band puts 3.2 GHz inside fine codes 12 to 52")


def release_time(table, vdd):
    """Last fall of div_rst: the divider's release."""
    released = crossings(table["time"], table["v(div_rst)"], vdd / 2, "fall")
    if len(released) == 0:
        raise MeasurementError("the divider was never released")
    return released[-1]


def edges_and_errors(folder, vdd):
    """Reference and feedback edges after the divider's release, and their errors."""
    table = read_table(folder / "loop.txt")
    time = table["time"]
    released = release_time(table, vdd)
    ref = crossings(time, table["v(ref)"], vdd / 2, "rise")
    fb = crossings(time, table["v(fb)"], vdd / 2, "rise")
    ref, fb = ref[ref > released], fb[fb > released]
    return table, ref, fb, phase_errors(ref, fb, REF_PERIOD / 4)


def first_clock_after_release(table, vdd):
    """Delay from the divider's release to the converter's next rising edge."""
    released = release_time(table, vdd)
    clock = crossings(table["time"], table["v(xanalog.clk3200)"], vdd / 2, "rise")
    clock = clock[clock > released]
    if len(clock) == 0:
        raise MeasurementError("no DCO edge after the divider's release")
    return clock[0] - released


def first_error(errors):
    valid = np.nonzero(np.isfinite(errors))[0]
    if len(valid) == 0:
        raise MeasurementError("no feedback edge near any reference edge")
    return errors[valid[0]], valid[0]


# ---------------------------------------------------------------- plot

def plot(path, errors, fine, lock_cycle):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(len(errors))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(cycles, errors * 1e12, ".-", markersize=3)
    top.set_ylabel("fb - ref (ps)")
    top.grid(True, alpha=0.3)
    bottom.step(cycles, fine, where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, alpha=0.3)
    if lock_cycle is not None:
        for axis in (top, bottom):
            axis.axvline(lock_cycle, color="tab:red", linestyle="--", linewidth=1)
    top.set_title("closed loop on transistors, tt (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ---------------------------------------------------------------- main

def main():
    environment = os.environ
    corner = environment.get("SIGNOFF_CORNER")
    folder = Path(environment.get("SIGNOFF_DIR", ""))
    if not corner or not folder.is_dir():
        print("loop: SIGNOFF_CORNER and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    if corner != "tt":
        print(f"loop: at {corner} the settling run and the ten-cycle transistor run are not "
              "built yet", file=sys.stderr)
        return 2
    vdd = float(environment["SIGNOFF_VDD"])

    band, fine, per_code = fit_presets(folder, environment)
    emit("preset_band", band)
    emit("preset_fine", fine)
    build(folder / "build" / "cosim" / "foscholder_ctrl_cosim.vvp", PRESET_BAND=band,
          PRESET_FINE=fine, PRESET_TAIL=TAIL_CODE, LOCK_COUNT=LOCK_COUNT, DITHER_EN=0,
          DIV_RESET=DIV_RESET)

    # Pilot: the time of a short run, and the start error it gives
    pilot_cpu = ngspice(folder, "pilot", loop_deck(environment, PILOT_CYCLES, KICK_TIME))
    emit("pilot_cpu_s", pilot_cpu)
    table, _, _, errors = edges_and_errors(folder, vdd)
    enabled = crossings(table["time"], table["v(dco_en)"], vdd / 2, "rise")
    if len(enabled) == 0 or enabled[0] > KICK_TIME - 1e-9:
        raise MeasurementError("dco_en does not rise a nanosecond before the start kick")
    error, _ = first_error(errors)
    lead = first_clock_after_release(table, vdd)
    print(f"pilot: first feedback edge {error * 1e12:.1f} ps after the reference edge, "
          f"first DCO edge {lead * 1e12:.1f} ps after the release")

    # The kick sets the DCO phase, so shifting it moves every feedback edge
    # by the same time, as long as the first DCO edge after the release
    # stays the same one. The result is checked on the run itself.
    shift = np.clip(START_ERROR - error, -lead + RACE_MARGIN, 1 / F_TARGET - lead - RACE_MARGIN)
    kick_time = KICK_TIME + shift

    cpu = ngspice(folder, "loop", loop_deck(environment, CYCLES, kick_time))
    table, ref, fb, errors = edges_and_errors(folder, vdd)
    error, first = first_error(errors)
    emit("start_error_ps", abs(error) * 1e12)
    ref, errors = ref[first:], errors[first:]
    locked, lock_cycle = lock_summary(table["time"], table["v(lock)"], ref, vdd / 2)
    stop = table["time"][-1]
    power = average_power_mw(table["time"], table["i(vsupply)"], vdd,
                             stop - 50 * REF_PERIOD, stop)
    fine_code = np.zeros(len(ref))
    for bit, weight in enumerate([1, 2, 4] + [8] * 7):
        level = np.interp(ref, table["time"], table[f"v(fine_seg{bit})"])
        fine_code += weight * (level > vdd / 2)
    settled = errors[-20:]
    if np.any(~np.isfinite(settled)):
        raise MeasurementError("feedback edges missing in the last 20 cycles")

    emit("cycles", len(ref))
    emit("locked", locked)
    if lock_cycle is not None:
        emit("lock_cycle", lock_cycle)
    emit("final_error_ps", np.max(np.abs(settled)) * 1e12)
    emit("power_mw", power)
    emit("cpu_s", cpu)
    plot(folder / "lock_transient.png", errors, fine_code, lock_cycle)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, subprocess.CalledProcessError, OSError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
