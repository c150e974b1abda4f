# ----------------------------------------------------------------------------
# loop.py -- closed loop on transistors with the controller in d_cosim
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import loop_settle
from benches.cosim.build import build
from benches.cosim.deck import CODE_LINES, PORTS, controller_subckt, start_levels, start_parameters
from benches.model import (finish, launch, launch_divider, launch_tdc, measure_divider, measure_tdc,
                           save_line, stop)
from measure.loop import (average_power_mw, count_ok, fine_codes, in_loop_zero, in_steps,
                          lock_summary, periods_per_feedback, phase_errors, rise_time,
                          sampled_bits, settle_summary, sign_ok, start_aim, step_error_pct,
                          worst_figure, write_cycle_table, write_step_table)
from measure.waveform import MeasurementError, crossings, emit, read_table
from model import controller as ctrl
from model import sequencer as seq
from model.blocks import Blocks, DcoTable, FitError
from model.controller import Gains
from model.loop import LoopModel

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- run plan
F_TARGET      = 3.2e9
REF_PERIOD    = 10e-9
REF_DELAY     = 5e-9        # first reference edge at the pin
REF_EDGE      = 30e-12
REF_HIGH      = 4.97e-9
RESET_ASSERT  = 0.5e-9
RESET_RELEASE = 2e-9        # before the first reference edge
DIV_RESET     = 2           # divider released on the fifth reference edge
KICK_TIME     = 1e-9        # nominal, moved to set the DCO phase at the release
EDGE_BEFORE   = 40e-12      # the DCO edge ahead of the first counted one leads the release
START_STEPS   = 2.5         # first compared error, TDC steps above its cycle's dithered zero
CHECK_TRIES   = 3
START_CYCLES  = 6           # reference edges up to the first compared one
CYCLES        = int(os.environ.get("FOSCHOLDER_LOOP_CYCLES", 130))   # whole loop, at most
LOCK_HOLD     = loop_settle.HOLD_CYCLES   # the whole loop stops once lock has held this long
SHORT_CYCLES  = 10
POWER_CYCLES  = min(LOCK_HOLD, CYCLES // 2)
LOCK_COUNT    = 64
TAIL_GUESS    = 12          # band search only, the middle of the codes the calibration picks
SAMPLE_DELAY  = REF_PERIOD / 2
FINE_DELAY    = 3 * REF_PERIOD / 4   # the fine code of the falling edge, settled on its lines
FIT_BAND      = 13
FIT_FINE      = (16, 48)    # band search
FIT_SPAN      = 4           # final fit, fine codes either side of the lock code
FIT_RECENTRE  = 2           # final fit again when the lock code lands farther off its centre
FIT_SEGMENT   = 15e-9       # band and fine code held, then the next pair
FIT_WINDOW    = 6e-9        # measured at the end of each segment
FINE_RANGE    = (12, 52)    # lock codes the drift tracking keeps
COARSE_STEP   = 20e6        # design value, used only to pick the next band to try
TIME_STEP     = 1 / F_TARGET / 50
SETTLE_STEP   = 25e-12      # no transistor DCO in the settling run
FRACTION      = 4096
STEP_WINDOW   = 60          # whole-loop cycles compared with the model, at most
RUN_EDGES     = 20          # reference edges from reset to RUN in the twin, at most

# CPU-s a 10 ns reference cycle of simulated time, by deck, for the start
# lines. Read from a 10-cycle pilot at tt (schematic, tail code 7) while
# other runs shared the cores, so they may read high. ss and ff run up to
# 1.3 times longer.
DECK_COST = {
    "fit":       4.4,       # 20 CPU-s for 45 ns
    "start":     5.4,       # 31 CPU-s for 57.5 ns
    "settle":    1.2,       # 106 CPU-s for 93 cycles
    "loop":      9.9,       # 159 CPU-s for 16 cycles
    "tdc":       1.0,       # 73 CPU-s for 74 cycles
    "divider":   4.8,       # 8.7 CPU-s for 18 ns
    "tail_cal":  3.2,       # 44 CPU-s for 139 ns at ss
}
# The calibration climbs from code 4 at mid band and again in band, 139 ns
# to code 12 at ss
TAIL_CAL_CYCLES = 14

ENABLES = ["bias_en", "dco_en", "div_rst", "tdc_arm", "out_en"]
TDC_LINES = [f"q{bit}" for bit in range(8)]
DITHER_LINES = ["dither0", "dither1"]
CLOCK_TREE = ["ctree1600 clk1600 0 200f", "ctree800  clk800  0 200f"]
DCO_NODES = ["v(p1)", "v(p2)"]


# ---------------------------------------------------------------- decks

def reference_source(stop, shift=0.0, first=0):
    """The 100 MHz reference at the pin, its edges from edge number first on moved by shift.

    Moving only the edges after the divider's release sets the start phase
    error without touching the race between the release and the DCO.
    """
    if shift == 0.0:
        return (f"vref ref_source 0 pulse(0 {{vdd}} {REF_DELAY:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} "
                f"{REF_HIGH:.4e} {REF_PERIOD:.4e})")
    if first < 1:
        raise ValueError(f"reference edge {first} can't be moved, the release needs an edge before it")
    points = ["0 0"]
    for edge in range(int((stop - REF_DELAY) / REF_PERIOD) + 1):
        rise = REF_DELAY + edge * REF_PERIOD + (shift if edge >= first else 0.0)
        fall = rise + REF_EDGE + REF_HIGH
        points += [f"{rise:.6e} 0", f"{rise + REF_EDGE:.6e} {{vdd}}",
                   f"{fall:.6e} {{vdd}}", f"{fall + REF_EDGE:.6e} 0"]
    lines = ["vref ref_source 0 pwl("]
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[start:start + 4]))
    return "\n".join(lines + ["+ )"])


def header(title, environment, reference):
    return "\n".join([
        title,
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/divider.sp",
        f".include {ROOT}/spice/clock_path.sp",
        f".include {ROOT}/spice/foscholder_analog.sp",
        ".options method=trap klu",
        "vsupply vdd 0 {vdd}",
        reference,
        "rref ref_source ref_pin 200",
        "",
    ])


def instance(name, nodes, subckt):
    lines = [name]
    for start in range(0, len(nodes), 8):
        lines.append("+ " + " ".join(nodes[start:start + 8]))
    return "\n".join(lines + [f"+ {subckt}"])


def clock_path_instance():
    nodes = (["fb", "p1", "p2", "clk1600", "clk800"] + CODE_LINES
             + ["tail_fast", "bias_en", "dco_en", "div_rst", "out_en", "amp_ok", "vdd", "0"])
    return instance("xclock", nodes, "clock_path")


def analog_instance():
    nodes = (["ref_pin", "clk_ref", "fb", "p1", "p2", "clk1600", "clk800"] + CODE_LINES
             + ["tail_fast"] + DITHER_LINES + TDC_LINES + ENABLES + ["amp_ok", "vdd", "0"])
    return instance("xanalog", nodes, "foscholder_analog")


def controller_instance(levels):
    return "\n".join([
        controller_subckt(levels),
        # Icarus takes a low rst_n at time zero as no edge, so reset is
        # asserted by a falling edge once the run has started.
        f"vreset rst_n 0 pwl(0 {{vdd}} {RESET_ASSERT:.4e} {{vdd}} {RESET_ASSERT + 100e-12:.4e} 0"
        f" {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {{vdd}})",
        instance("xcontroller", PORTS, "foscholder_ctrl_cosim"),
        "clock lock 0 10f",
        "cclkpin clk_ref 0 5f",    # the controller's clock pin
    ])


def kick(time):
    # Devices are silent in a transient, so a small differential charge
    # starts the tank. Its time sets the DCO phase for the whole run.
    return f"ikick p1 p2 pulse(0 200u {time:.6e} 20p 20p 30p 1)"


def control(stop, saved, table, stop_when=None):
    return "\n".join([
        f".tran {TIME_STEP:.4e} {stop:.4e} 0 {TIME_STEP:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        save_line(saved, stop_when),
        *([stop_when] if stop_when else []),
        "run",
        f"wrdata {table} {' '.join(saved)}",
        "shell cp /proc/$$/stat ngspice_stat.txt",
        ".endc",
        ".end",
        "",
    ])


def fit_segments(band, fine_codes):
    """Band and fine code of each fit segment: two fine codes, then the next band."""
    neighbour = band + 1 if band < 31 else band - 1
    low, high = fine_codes
    return [(band, low), (band, high), (neighbour, high)]


def fit_deck(environment, band, fine_codes, tail):
    """The clock path alone, stepping through the fit segments."""
    segments = fit_segments(band, fine_codes)
    levels = [start_levels(code_band, fine, tail) for code_band, fine in segments]
    sources = []
    for line in CODE_LINES:
        values = ["{vdd}" if level[line] else "0" for level in levels]
        if len(set(values)) == 1:
            sources.append(f"v_{line} s_{line} 0 {values[0]}")
        else:
            points = [f"0 {values[0]}"]
            for index in range(1, len(values)):
                step = index * FIT_SEGMENT
                points.append(f"{step:.4e} {values[index - 1]} {step + 50e-12:.4e} {values[index]}")
            sources.append(f"v_{line} s_{line} 0 pwl({' '.join(points)})")
        sources.append(f"r_{line} s_{line} {line} 2k")
    for line in ("bias_en", "dco_en", "div_rst", "out_en", "tail_fast"):
        sources.append(f"v_{line} s_{line} 0 {{vdd}}")
        sources.append(f"r_{line} s_{line} {line} 2k")
    stop = len(segments) * FIT_SEGMENT
    return "\n".join([
        header(f"foscholder DCO fit at band {band}, fine {fine_codes[0]} and {fine_codes[1]}, "
               f"tail {tail}", environment, reference_source(stop)),
        *sources,
        clock_path_instance(),
        *CLOCK_TREE,
        kick(KICK_TIME),
        control(stop, ["v(p1)-v(p2)"], "fit.txt"),
    ])


def start_deck(environment, levels, kick_time, shift=0.0, first=0):
    """The loop without its TDC, up to the first feedback edge after the release.

    The reference buffer and the controller start exactly as in the loop, and
    the TDC's own input cells load clk_ref and fb.
    """
    stop = REF_DELAY + START_CYCLES * REF_PERIOD - REF_PERIOD / 4
    quiet = [f"v_{line} {line} 0 0" for line in TDC_LINES]
    return "\n".join([
        header("foscholder start phase, the loop without its TDC", environment,
               reference_source(stop, shift, first)),
        "xrefbuf ref_pin vdd clk_ref vdd 0 ref_buffer",
        "cwref clk_ref 0 20f",
        "xinref clk_ref 0 line_ref vdd 0 tdc_input",
        "xinfb  fb      0 line_fb  vdd 0 tdc_input",
        "cline_ref line_ref 0 5f",
        "cline_fb  line_fb  0 5f",
        *quiet,
        controller_instance(levels),
        clock_path_instance(),
        *CLOCK_TREE,
        kick(kick_time),
        control(stop, ["v(clk_ref)", "v(fb)", "v(div_rst)", "v(xclock.clk3200)"]
                + [f"v({line})" for line in DITHER_LINES], "start.txt"),
    ])


def loop_deck(environment, levels, cycles, phase, extra=(), table="loop.txt", hold=None):
    """The closed loop for cycles reference cycles, or until lock has held hold cycles."""
    stop = REF_DELAY + (cycles + START_CYCLES) * REF_PERIOD
    saved = (["v(clk_ref)", "v(fb)", "v(lock)", "v(div_rst)", "v(xanalog.xclock.clk3200)",
              "i(vsupply)"]
             + [f"v(fine_seg{bit})" for bit in range(10)]
             + [f"v({line})" for line in TDC_LINES + DITHER_LINES] + list(extra))
    return "\n".join([
        header(f"foscholder closed loop, {cycles} reference cycles", environment,
               reference_source(stop, phase["shift"], phase["first"])),
        controller_instance(levels),
        analog_instance(),
        *CLOCK_TREE,
        kick(phase["kick"]),
        *(loop_settle.lock_monitor() if hold else []),
        control(stop, saved, table, loop_settle.stop_line(hold) if hold else None),
    ])


# ---------------------------------------------------------------- runs

def announce(name, kind, cycles):
    """One line as a deck starts, with its CPU time expected from its length."""
    cost = DECK_COST[kind]
    print(f"deck {name}: started, about {cycles * cost:.0f} CPU-s expected ({cycles:.1f} "
          f"reference cycles at {cost:g} CPU-s each)", flush=True)


def launch_deck(folder, name, text, kind, cycles):
    """Start a deck that runs beside the bench's next ones."""
    announce(name, kind, cycles)
    return launch(folder, name, text)


def finish_deck(folder, name, process):
    cpu = finish(folder, name, process, show=False)
    print(f"deck {name}: {cpu:.0f} CPU-s", flush=True)
    return cpu


def ngspice(folder, name, text, kind, cycles):
    return finish_deck(folder, name, launch_deck(folder, name, text, kind, cycles))


def frequency(time, value, start, stop):
    edges = crossings(time, value, 0.0, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 10:
        raise MeasurementError(f"the DCO did not oscillate between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def fit_run(folder, environment, band, fine_codes, tail, name):
    """Frequencies of the fit segments, the slopes and the fine code of 3.2 GHz.

    The slopes are signed, per fine code and per band.
    """
    segments = fit_segments(band, fine_codes)
    cpu = ngspice(folder, name, fit_deck(environment, band, fine_codes, tail), "fit",
                  len(segments) * FIT_SEGMENT / REF_PERIOD)
    table = read_table(folder / "fit.txt")
    time, value = table["time"], table[list(table)[1]]
    ends = [(index + 1) * FIT_SEGMENT for index in range(len(segments))]
    measured = [frequency(time, value, end - FIT_WINDOW, end) for end in ends]
    low, high = fine_codes
    per_code = (measured[0] - measured[1]) / (high - low)
    if per_code <= 0:
        raise MeasurementError("the DCO frequency does not fall as the fine code rises")
    per_band = (measured[2] - measured[1]) / (segments[2][0] - band)
    fine = low + (measured[0] - F_TARGET) / per_code
    print(f"fit: band {band}, tail {tail}, f(fine {low}) = {measured[0] / 1e9:.5f} GHz, "
          f"f(fine {high}) = {measured[1] / 1e9:.5f} GHz, {per_code / 1e6:.3f} MHz a fine LSB, "
          f"3.2 GHz at fine {fine:.2f}, f(band {segments[2][0]}, fine {high}) = "
          f"{measured[2] / 1e9:.5f} GHz, {per_band / 1e6:+.2f} MHz a band")
    points = [(code_band, code_fine, value)
              for (code_band, code_fine), value in zip(segments, measured)]
    return {"band": band, "fine": low, "f_hz": measured[0], "hz_per_fine": -per_code,
            "hz_per_band": per_band, "lock_fine": fine, "points": points}, cpu


def next_band(fit):
    """The band that brings the lock code nearest mid range, and the lock code expected there."""
    move = int(round((fit["lock_fine"] - 32) * -fit["hz_per_fine"] / COARSE_STEP))
    band = fit["band"] + (move or (1 if fit["lock_fine"] > 32 else -1))
    band = min(max(band, 0), 31)
    expected = fit["lock_fine"] - (band - fit["band"]) * fit["hz_per_band"] / fit["hz_per_fine"]
    return band, float(expected)


def near_codes(lock_fine):
    centre = int(np.clip(round(lock_fine), FIT_SPAN, 63 - FIT_SPAN))
    return centre, (centre - FIT_SPAN, centre + FIT_SPAN)


def in_fine_range(fine):
    return FINE_RANGE[0] <= fine <= FINE_RANGE[1]


def fit_presets(folder, environment):
    """Band, calibrated tail code and the DCO fitted around the lock code.

    The band is searched with fine codes 16 and 48 at a guessed tail code.
    The tail code is then calibrated in that band, and the final fit steps
    the fine code FIT_SPAN either side of the lock code. The fine bank bends
    enough that a line through 16 and 48 put 3.2 GHz 0.35 codes low at tt
    (schematic), and the model's phase error integrates that at about 1 ps a
    reference cycle. Every segment is read 9 to 15 ns after a start or a code
    step, as the loop sees its DCO. Held 30 ns longer, the first pair read a
    settled frequency (0.8 MHz lower at ff), and at ff the model then set the
    same codes as the transistors but drifted 1 to 2 ps a cycle behind them.
    """
    from benches.tail_cal import calibrate_tail

    band, cpu = FIT_BAND, 0.0
    for _ in range(3):
        fit, more = fit_run(folder, environment, band, FIT_FINE, TAIL_GUESS, f"fit_{band}")
        cpu += more
        if in_fine_range(fit["lock_fine"]):
            break
        band, _ = next_band(fit)
    else:
        raise MeasurementError(f"no band puts 3.2 GHz inside fine codes {FINE_RANGE[0]} to "
                               f"{FINE_RANGE[1]} at tail {TAIL_GUESS}")

    tails, expected = {}, fit["lock_fine"]
    for _ in range(4):
        if band not in tails:
            announce(f"tail_cal_b{band}", "tail_cal", TAIL_CAL_CYCLES)
            tails[band], more = calibrate_tail(environment, folder, band)
            cpu += more
            print(f"tail calibration: band {band}, tail code {tails[band]}, {more:.0f} CPU-s",
                  flush=True)
        centre, codes = near_codes(expected)
        fit, more = fit_run(folder, environment, band, codes, tails[band],
                            f"fit_{band}_{centre}")
        cpu += more
        expected = fit["lock_fine"]
        if not in_fine_range(expected):
            band, expected = next_band(fit)
        elif abs(expected - centre) <= FIT_RECENTRE:
            return fit, tails[band], cpu
    raise MeasurementError("the fit around the lock code did not settle on a band and code")


def release_time(table, vdd):
    """Last fall of div_rst: the divider's release."""
    released = crossings(table["time"], table["v(div_rst)"], vdd / 2, "fall")
    if len(released) == 0:
        raise MeasurementError("the divider was never released")
    return released[-1]


def edges_and_errors(table, vdd):
    """Reference and feedback edges at the TDC pins after the release, and their errors."""
    time = table["time"]
    released = release_time(table, vdd)
    ref = crossings(time, table["v(clk_ref)"], vdd / 2, "rise")
    fb = crossings(time, table["v(fb)"], vdd / 2, "rise")
    ref, fb = ref[ref > released], fb[fb > released]
    return ref, phase_errors(ref, fb, REF_PERIOD / 4)


def release_lag(table, vdd):
    """From the reference edge at the TDC pin to the divider's release."""
    released = release_time(table, vdd)
    ref = crossings(table["time"], table["v(clk_ref)"], vdd / 2, "rise")
    ref = ref[ref < released]
    if len(ref) == 0:
        raise MeasurementError("no reference edge before the release")
    return released - ref[-1]


def first_error(errors):
    valid = np.nonzero(np.isfinite(errors))[0]
    if len(valid) == 0:
        raise MeasurementError("no feedback edge near any reference edge")
    return errors[valid[0]], valid[0]


def first_moved_edge(ref_edge, released):
    """Number of the source edge behind the first compared reference edge.

    That edge and every later one may move. The one before it releases the
    divider and stays put.
    """
    edge = int(round((ref_edge - REF_DELAY) / REF_PERIOD))
    before = REF_DELAY + (edge - 1) * REF_PERIOD
    if edge < 1 or not before < released < before + REF_PERIOD / 2:
        raise MeasurementError(f"the release at {released:.4e} s does not follow the reference "
                               f"edge before the first compared one at {ref_edge:.4e} s")
    return edge


def start_phase(folder, environment, levels, vdd):
    """First error, DCO lead, release-to-edge delay and fb edge of the loop without its TDC."""
    cpu = ngspice(folder, "start", start_deck(environment, levels, KICK_TIME), "start",
                  START_CYCLES - 0.25)
    table = read_table(folder / "start.txt")
    ref, errors = edges_and_errors(table, vdd)
    error, first = first_error(errors)
    released = release_time(table, vdd)
    clock = crossings(table["time"], table["v(xclock.clk3200)"], vdd / 2, "rise")
    clock = clock[clock > released]
    if len(clock) == 0:
        raise MeasurementError("no DCO edge after the divider's release")
    lead = clock[0] - released
    edge = ref[first] + error
    start = {"error": error, "lead": lead, "delay": edge - released,
             "lag": release_lag(table, vdd),
             "rise": rise_time(table["time"], table["v(fb)"], 0.1 * vdd, 0.9 * vdd, edge),
             "first": first_moved_edge(ref[first], released),
             "dither": int((sampled_bits(table, DITHER_LINES, ref[first:first + 1], vdd / 2)
                            @ np.array([1, 2]))[0]),
             "cpu": cpu}
    print(f"start: first feedback edge {error * 1e12:.1f} ps after the reference edge, "
          f"{start['delay'] * 1e9:.4f} ns after the release, {start['rise'] * 1e12:.1f} ps "
          f"from 10 to 90 %, first DCO edge {lead * 1e12:.1f} ps after the release, "
          f"first compared reference edge {start['first']} with dither {start['dither']}")
    return start


def checked_start(folder, environment, levels, vdd, start, period, aim):
    """Kick and reference shift that start the compared cycles at aim, checked by a start run.

    The divider counts DCO edges only once its reset has let go, some time
    after div_rst crosses half supply. Edges 90 and 130 ps after the
    crossing were missed at ss and one 170 ps after it at ss and -40 C
    (schematic), so the kick puts the DCO edge before the first counted one
    EDGE_BEFORE ahead of the crossing, as far from that race as the period
    allows. The reference edges from the first compared one on then move to
    bring the first error to aim, which leaves the release alone.
    """
    move = period - EDGE_BEFORE - start["lead"]
    kick_time = KICK_TIME + move
    shift = start["error"] + move - aim
    cpu = 0.0
    for _ in range(CHECK_TRIES):
        cpu += ngspice(folder, "start_check",
                       start_deck(environment, levels, kick_time, shift, start["first"]),
                       "start", START_CYCLES - 0.25)
        _, errors = edges_and_errors(read_table(folder / "start.txt"), vdd)
        error, _ = first_error(errors)
        print(f"start check: kick moved {move * 1e12:.1f} ps, first DCO edge "
              f"{(start['lead'] + move) * 1e12:.1f} ps after the release, reference moved "
              f"{shift * 1e12:.1f} ps from edge {start['first']}, first error "
              f"{error * 1e12:.2f} ps against {aim * 1e12:.2f} ps aimed", flush=True)
        # A moved reference edge moves the error by exactly as much, so a small
        # rest is taken up without another run. An error a DCO period off means
        # the divider counted another first edge than in the start run.
        shift += error - aim
        if abs(error - aim) < period / 4:
            return {"kick": kick_time, "shift": shift, "first": start["first"]}, cpu
    raise MeasurementError("the start checks did not reach the aimed first error")


# ---------------------------------------------------------------- settling run

def settle_deck(environment, levels, fit, delay, rise, cycles=loop_settle.SETTLE_LIMIT,
                table="settle.txt"):
    stop = REF_DELAY + (START_CYCLES + cycles) * REF_PERIOD
    saved = ["v(clk_ref)", "v(fb)", "v(lock)", "v(div_rst)"]
    return "\n".join([
        header("foscholder settling run, fitted DCO and divider, TDC on transistors", environment,
               reference_source(stop)),
        "xrefbuf ref_pin vdd clk_ref vdd 0 ref_buffer",
        "cwref clk_ref 0 20f",
        instance("xtdc", ["clk_ref", "fb", "tdc_arm"] + DITHER_LINES + TDC_LINES + ["vdd", "0"],
                 "tdc"),
        controller_instance(levels),
        *loop_settle.line_loads(),
        loop_settle.dco_divider(fit, delay, rise, F_TARGET),
        instance("xdco", CODE_LINES + ["dco_en", "div_rst", "fb", "vdd", "0"],
                 "dco_divider_fitted"),
        f"cwfb fb 0 {loop_settle.FB_LOAD}",
        *loop_settle.lock_monitor(),
        f".tran {SETTLE_STEP:.4e} {stop:.4e} 0 {SETTLE_STEP:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        save_line(saved, loop_settle.stop_line()),
        loop_settle.stop_line(),
        "run",
        f"wrdata {table} {' '.join(saved)}",
        "shell cp /proc/$$/stat ngspice_stat.txt",
        ".endc",
        ".end",
        "",
    ])


def start_settling(folder, environment, levels, fit, start, vdd, aim):
    """The settling run's release deck, then its main deck, launched to run beside the next ones.

    Returns the launched deck and the release deck's CPU time.
    """
    # The fitted divider has no race with the DCO at its release, so it takes
    # the delay that gives the aimed start error whatever the kick could reach.
    # The release itself comes at another time than in the start run (14.5 ps
    # early at ff, 125 C, 1.71 V with 20 fF on div_rst, schematic), so a run
    # up to the release measures it first.
    delay = start["delay"] + aim - start["error"]
    cpu = ngspice(folder, "settle_release", settle_deck(environment, levels, fit, delay,
                                                        start["rise"], 0, "release.txt"),
                  "settle", START_CYCLES)
    lag = release_lag(read_table(folder / "release.txt"), vdd)
    delay += start["lag"] - lag
    print(f"settle: release {lag * 1e12:.1f} ps after the reference edge, "
          f"{start['lag'] * 1e12:.1f} ps in the start run")
    print(f"settle: fitted divider, first feedback edge {delay * 1e9:.4f} ns after the release, "
          f"{start['rise'] * 1e12:.1f} ps edge, {fit['hz_per_fine'] / 1e6:.3f} MHz a fine code, "
          f"{fit['hz_per_band'] / 1e6:.2f} MHz a band, lock must hold "
          f"{loop_settle.HOLD_CYCLES} cycles")
    # The run stops once lock has held, a few cycles after the lock count
    expected = START_CYCLES + LOCK_COUNT + 3 + loop_settle.HOLD_CYCLES
    return launch_deck(folder, "settle", settle_deck(environment, levels, fit, delay, start["rise"]),
                       "settle", expected), cpu


def settling_figures(folder, process, vdd):
    """settled, from the settling run once it ends; its CPU time."""
    cpu = finish_deck(folder, "settle", process)
    table = read_table(folder / "settle.txt")
    ref, errors = edges_and_errors(table, vdd)
    start_error, first = first_error(errors)
    ref = ref[first:]
    settled, lock_cycle = settle_summary(table["time"], table["v(lock)"], ref, vdd / 2,
                                         loop_settle.HOLD_CYCLES, REF_PERIOD)
    emit("settle_start_error_ps", start_error * 1e12)
    emit("settled", settled)
    if lock_cycle is not None:
        emit("settle_lock_cycle", lock_cycle)
    print(f"settle: {len(ref)} reference cycles simulated")
    return cpu


# ---------------------------------------------------------------- ten cycles in lock

def ten_cycles(folder, environment, levels, phase):
    cpu = ngspice(folder, "short", loop_deck(environment, levels, SHORT_CYCLES, phase,
                                             DCO_NODES, "short.txt"),
                  "loop", SHORT_CYCLES + START_CYCLES)
    return cpu, read_table(folder / "short.txt")


def ten_cycle_figures(folder, table, vdd, fit, tdc):
    """count_ok and sign_ok from the first ten cycles after the first compared edge."""
    time = table["time"]
    ref, errors = edges_and_errors(table, vdd)
    start_error, first = first_error(errors)
    ref, errors = ref[first:first + SHORT_CYCLES + 1], errors[first:first + SHORT_CYCLES + 1]
    emit("ten_start_error_ps", start_error * 1e12)

    # DCO periods in every feedback period
    dco = crossings(time, table["v(p1)"] - table["v(p2)"], 0.0, "rise")
    fb = crossings(time, table["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > ref[0] - REF_PERIOD / 4][:SHORT_CYCLES + 1]
    counts = periods_per_feedback(dco, fb)
    print(f"ten cycles: DCO periods a feedback period {' '.join(str(count) for count in counts)}")
    emit("count_ok", count_ok(counts, ratio=32, least=SHORT_CYCLES))

    # Each code is answered on the next falling edge but one, after the
    # edge's own, and read once its lines have settled
    codes = sampled_bits(table, TDC_LINES, ref + SAMPLE_DELAY, vdd / 2).sum(axis=1)
    dither = sampled_bits(table, DITHER_LINES, ref, vdd / 2) @ np.array([1, 2])
    zero = tdc.zero + dither[0] * tdc.dither_step
    print(f"ten cycles: start {in_steps(start_error, tdc.zero, tdc.step):.2f} TDC steps above "
          f"its zero, dither {dither[0]} moves the zero to {zero * 1e12:.2f} ps")
    emit("ten_start_steps", in_steps(start_error, zero, tdc.step))
    emit("ten_first_code", codes[0])
    answered = ref + REF_PERIOD + FINE_DELAY
    inside = answered < time[-1]
    fine_set = np.full(len(ref), np.nan)
    fine_set[inside] = fine_codes(table, answered[inside], vdd / 2)
    emit("sign_ok", sign_ok(codes, fine_set, fit["hz_per_fine"]))

    write_cycle_table(folder / "ten_cycles.csv", {
        "cycle": np.arange(len(ref)), "error_ps": errors * 1e12, "tdc_code": codes,
        "dither": dither, "fine_set": fine_set})
    print(f"cycle  error_ps  code  dither  fine_set (lock code {fit['lock_fine']:.2f})")
    for index in range(len(ref)):
        print(f"{index:5d} {errors[index] * 1e12:9.2f} {codes[index]:5d} {dither[index]:7d} "
              f"{fine_set[index]:9.0f}")


# ---------------------------------------------------------------- whole loop

def whole_loop(folder, environment, levels, phase, vdd, corner, dither_step):
    # The run stops once lock has held LOCK_HOLD cycles, or after CYCLES
    # without that. Lock comes at the lock count at the earliest.
    expected = min(CYCLES, LOCK_COUNT + 5 + LOCK_HOLD) + START_CYCLES
    cpu = ngspice(folder, "loop", loop_deck(environment, levels, CYCLES, phase, DCO_NODES,
                                            hold=LOCK_HOLD), "loop", expected)
    table = read_table(folder / "loop.txt")
    whole_loop_figures(folder, table, cpu, vdd, corner, dither_step)
    return cpu, table


def whole_loop_figures(folder, table, cpu, vdd, corner, dither_step):
    """Lock, errors, codes and power of a whole-loop run, from its table."""
    stop = table["time"][-1]
    simulated = (stop - REF_DELAY) / REF_PERIOD
    print(f"loop: {simulated:.1f} reference cycles simulated, at most {CYCLES + START_CYCLES}")
    ref, errors = edges_and_errors(table, vdd)
    start_error, first = first_error(errors)
    ref, errors = ref[first:], errors[first:]
    # A run that the lock monitor stopped ends inside a cycle whose code is not sampled yet
    complete = ref + SAMPLE_DELAY <= stop
    ref, errors = ref[complete], errors[complete]
    emit("start_error_ps", start_error * 1e12)
    locked, lock_cycle = settle_summary(table["time"], table["v(lock)"], ref, vdd / 2,
                                        LOCK_HOLD, REF_PERIOD)
    codes = sampled_bits(table, TDC_LINES, ref + SAMPLE_DELAY, vdd / 2).sum(axis=1)
    dither = sampled_bits(table, DITHER_LINES, ref, vdd / 2) @ np.array([1, 2])
    fine_code = fine_codes(table, ref, vdd / 2)
    settled = errors[-20:]
    if np.any(~np.isfinite(settled)):
        raise MeasurementError("feedback edges missing in the last 20 cycles")
    power = average_power_mw(table["time"], table["i(vsupply)"], vdd,
                             stop - POWER_CYCLES * REF_PERIOD, stop)

    emit("locked", locked)
    if lock_cycle is not None:
        emit("lock_cycle", lock_cycle)
        print(f"loop: lock held {len(ref) - lock_cycle} compared cycles to the end of the run")
    emit("final_error_ps", np.max(np.abs(settled)) * 1e12)
    # A dither unit reads as the threshold moved up one dither step, so every
    # cycle counts once its error is taken back by that much. The locked loop
    # may cross the threshold only in dithered cycles.
    # A pilot shorter than the lock count may not straddle the threshold yet.
    try:
        emit("in_loop_zero_ps", in_loop_zero(errors - dither * dither_step, codes) * 1e12)
    except MeasurementError as reason:
        if CYCLES >= LOCK_COUNT:
            raise
        print(f"in-loop zero not measured in a {CYCLES}-cycle run: {reason}")
    emit("power_mw", power)
    emit("cpu_per_cycle_s", cpu / simulated)
    print("cycle  error_ps  code  dither  fine")
    for index in range(len(ref)):
        print(f"{index:5d} {errors[index] * 1e12:9.2f} {codes[index]:5d} {dither[index]:7d} "
              f"{fine_code[index]:5.0f}")
    plot(folder / "lock_transient.png", corner, errors, codes, fine_code, lock_cycle)


# ---------------------------------------------------------------- model against transistors

def fitted_dco(points, temperature):
    """DCO table through the three fit points, 1/f^2 linear in band and fine code.

    Three points can't resolve the fine lines, so they weigh 1, 2, 4 and 8.
    """
    design = np.array([[1.0, band, fine] for band, fine, _ in points])
    target = np.array([1.0 / value ** 2 for _, _, value in points])
    if design.shape != (3, 3) or abs(np.linalg.det(design)) < 1e-9:
        raise MeasurementError("the DCO fit needs three points that vary both codes")
    a, b, c = np.linalg.solve(design, target)
    if b <= 0 or c <= 0:
        raise MeasurementError("the fitted DCO frequency does not fall as a code rises")
    coefficients = np.array([[a, 0.0, 0.0], [b, 0.0, 0.0], [c, 0.0, 0.0]])
    return DcoTable.uniform(coefficients, (float(temperature),))


def lfsr_start(dither):
    """Dither LFSR state whose sequence of low two bits is dither, one value a cycle."""
    dither = [int(value) for value in dither]
    if any(value not in (0, 1, 2, 3) for value in dither):
        raise MeasurementError(f"dither values {dither} are not two-bit")
    matches = []
    for seed in range(1, ctrl.LFSR_MASK + 1):
        lfsr, agrees = seed, True
        for value in dither:
            if lfsr & 3 != value:
                agrees = False
                break
            lfsr = int(ctrl.lfsr_next(lfsr))
        if agrees:
            matches.append(seed)
    if len(matches) != 1:
        raise MeasurementError(f"{len(matches)} LFSR states give the dither {dither}, one needed")
    return matches[0]


def launch_corner_tdc(folder, environment, temperature):
    """The model bench's TDC sweep deck at the corner, which needs no DCO code."""
    from benches.model import DITHER_CYCLES, SWEEP_CYCLES
    announce("tdc_sweep", "tdc", SWEEP_CYCLES + DITHER_CYCLES + 1)
    return launch_tdc(environment, folder, temperature)


def corner_tdc(folder, environment, temperature, process):
    """TDC thresholds and dither step from the launched sweep deck."""
    try:
        return measure_tdc(environment, folder, temperature, process)
    except FitError as error:
        raise MeasurementError(f"TDC at the corner: {error}") from error


def launch_model_divider(folder, environment, fit, preset, temperature):
    announce("divider_release", "divider", 2)
    return launch_divider(environment, folder, temperature, fit["band"], preset, fit["tail"])


def model_blocks(folder, environment, fit, preset, tdc, temperature, divider_run):
    """Loop model blocks at the corner: the bench's own DCO fit and TDC, the launched divider run."""
    dco = fitted_dco(fit["points"], temperature)
    try:
        divider, cpu = measure_divider(environment, folder, temperature, fit["band"], preset, fit["tail"],
                                       divider_run)
    except FitError as error:
        raise MeasurementError(f"model blocks: {error}") from error
    return Blocks(dco, divider, tdc, temperature), cpu


def transistor_cycles(table, vdd, count):
    """Error, TDC code and dither of each of count reference edges, and the fine code of its falling edge."""
    ref, errors = edges_and_errors(table, vdd)
    _, first = first_error(errors)
    ref, errors = ref[first:first + count], errors[first:first + count]
    if len(ref) < count:
        raise MeasurementError(f"{len(ref)} compared reference edges, {count} needed")
    return {"errors": errors,
            "codes": sampled_bits(table, TDC_LINES, ref + SAMPLE_DELAY, vdd / 2).sum(axis=1),
            "dither": sampled_bits(table, DITHER_LINES, ref, vdd / 2) @ np.array([1, 2]),
            "fine": fine_codes(table, ref + FINE_DELAY, vdd / 2)}


def released_core(band, preset, fraction):
    """The controller's loop core on the reference edge where run rises, from the twin.

    The twin runs from reset in preset mode as the cosim wrapper sets it, so
    the sigma-delta's fraction sums and the pipeline stand as in the RTL.
    """
    parameters = seq.Parameters(preset_mode=1, preset_band=band, preset_fine=preset,
                                preset_fraction=fraction, lock_count=LOCK_COUNT,
                                div_reset_cycles=DIV_RESET, gain_measure=0, drift_track=0, dither_en=1)
    twin = seq.Controller(parameters)
    for _ in range(RUN_EDGES):
        twin.edge()
        if twin.state == seq.RUN:
            core = twin.core.copy()
            core[ctrl.BAND] = twin.band
            return core
        twin.drive(seq.Inputs())
        twin.fall()
    raise MeasurementError(f"the twin did not reach RUN within {RUN_EDGES} reference edges")


def model_cycles(blocks, band, preset, fraction, transistors):
    """The loop model run from the transistor run's codes, phase step and dither.

    The first compared edge is the one where run rises, so its falling edge
    still applies the preset and the next one answers the TDC. The twin's
    dither LFSR must stand where the transistor run's dither puts it.
    """
    model = LoopModel(blocks, Gains(lock_count=LOCK_COUNT))
    state = model.start(band, preset, fraction, float(transistors["errors"][0]), gear="high")
    state.controller = released_core(band, preset, fraction)
    seed = lfsr_start(transistors["dither"])
    if state.controller[ctrl.LFSR] != seed:
        raise MeasurementError(f"the twin's dither LFSR stands at {state.controller[ctrl.LFSR]} on the "
                               f"first compared edge, the transistor run's at {seed}")
    trace = model.step(state, len(transistors["errors"]))
    return {"errors": trace.errors, "codes": trace.ones, "fine": trace.fine}


def write_comparison(path, transistors, model):
    write_step_table(path, {
        "cycle": np.arange(len(transistors["errors"])),
        "transistor_ps": transistors["errors"] * 1e12, "model_ps": model["errors"] * 1e12,
        "difference_ps": (model["errors"] - transistors["errors"]) * 1e12,
        "transistor_code": transistors["codes"], "model_code": model["codes"],
        "transistor_fine": transistors["fine"], "model_fine": model["fine"],
        "dither": transistors["dither"]})
    print("cycle  transistor_ps  model_ps  code  model  fine  model  dither")
    for index in range(len(transistors["errors"])):
        print(f"{index:5d} {transistors['errors'][index] * 1e12:14.2f} "
              f"{model['errors'][index] * 1e12:9.2f} {transistors['codes'][index]:5d} "
              f"{model['codes'][index]:6d} {transistors['fine'][index]:5.0f} "
              f"{model['fine'][index]:6d} {transistors['dither'][index]:7d}")


def model_agreement(folder, environment, table, vdd, fit, preset, fraction, tdc, temperature,
                    corner, whole, divider_run):
    """step_error_pct: model against transistors after the same phase step.

    The figure is the RMS, over the cycles after the step, of the model's
    phase error less the transistors', in percent of the step (the
    transistors' error on the first compared edge). At tt the whole loop is
    compared up to its lock cycle, at most STEP_WINDOW cycles, and over its
    first ten cycles, and the worse is taken. Elsewhere the ten cycles are.
    """
    blocks, cpu = model_blocks(folder, environment, fit, preset, tdc, temperature, divider_run)
    print(f"model: {blocks.dco.frequency(fit['band'], preset, temperature) / 1e9:.5f} GHz at fine "
          f"{preset}, divider latency {blocks.divider.latency * 1e12:.1f} ps, TDC zero "
          f"{tdc.zero * 1e12:.2f} ps, step {tdc.step * 1e12:.3f} ps, dither "
          f"{tdc.dither_step * 1e12:.3f} ps a unit")

    count = SHORT_CYCLES + 1
    if whole:
        ref, errors = edges_and_errors(table, vdd)
        _, first = first_error(errors)
        _, lock_cycle = lock_summary(table["time"], table["v(lock)"], ref[first:], vdd / 2)
        count = max(count, min(lock_cycle or STEP_WINDOW, STEP_WINDOW, CYCLES) + 1)
    transistors = transistor_cycles(table, vdd, count)
    model = model_cycles(blocks, fit["band"], preset, fraction, transistors)
    write_comparison(folder / "step_cycles.csv", transistors, model)

    ten = SHORT_CYCLES + 1
    figures = {"ten cycles": step_error_pct(model["errors"][:ten], transistors["errors"][:ten])}
    if whole:
        figures[f"{count - 1} cycles"] = step_error_pct(model["errors"], transistors["errors"])
        plot_step(folder / "step_overlay.png", corner, transistors, model)
    for name, value in figures.items():
        print(f"model against transistors over {name}: {value:.2f} % of the step")
    _, worst = worst_figure(figures)
    emit("step_error_pct", worst)
    return cpu


# ---------------------------------------------------------------- plot

def plot_step(path, corner, transistors, model):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(len(transistors["errors"]))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(cycles, transistors["errors"] * 1e12, ".-", markersize=3, label="transistors")
    top.plot(cycles, model["errors"] * 1e12, ".--", markersize=3, label="model")
    top.set_ylabel("fb - ref (ps)")
    top.legend(fontsize=8)
    bottom.step(cycles, transistors["fine"], where="post", label="transistors")
    bottom.step(cycles, model["fine"], where="post", linestyle="--", label="model")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycle")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title(f"phase step, model against transistors, {corner} (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot(path, corner, errors, codes, fine, lock_cycle):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(len(errors))
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    top.plot(cycles, errors * 1e12, ".-", markersize=3)
    top.set_ylabel("fb - ref (ps)")
    middle.step(cycles, codes, where="post")
    middle.set_ylabel("TDC code")
    middle.set_ylim(-0.5, 8.5)
    bottom.step(cycles, fine, where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycle")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
        if lock_cycle is not None:
            axis.axvline(lock_cycle, color="tab:red", linestyle="--", linewidth=1)
    if lock_cycle is not None:
        top.annotate("lock", (lock_cycle, 0.9), xycoords=("data", "axes fraction"),
                     xytext=(3, 0), textcoords="offset points", color="tab:red", fontsize=8)
    top.set_title(f"closed loop on transistors, {corner} (schematic)", fontsize=9)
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
    vdd = float(environment["SIGNOFF_VDD"])
    whole = environment.get("FOSCHOLDER_LOOP_WHOLE", "1" if corner == "tt" else "0") == "1"
    temperature = float(environment["SIGNOFF_TEMP"])

    # Decks that need nothing from the deck before them run beside it, each
    # in one ngspice process: the TDC sweep beside the DCO fits, the settling
    # run and the divider's release beside the start checks and the loop.
    running = []
    try:
        sweep = launch_corner_tdc(folder, environment, temperature)
        running.append(sweep)

        # Presets at the calibrated tail code
        fit, tail, cpu = fit_presets(folder, environment)
        fit["tail"] = tail
        preset = int(np.floor(fit["lock_fine"]))
        fraction = int(round((fit["lock_fine"] - preset) * FRACTION)) % FRACTION
        levels = start_levels(fit["band"], preset, tail)
        print(f"setting: band {fit['band']}, fine {preset} and {fraction}/{FRACTION}, "
              f"tail {tail}, lock count {LOCK_COUNT}, dither on, "
              f"whole loop {'on' if whole else 'off'} ({CYCLES} cycles)")
        build(folder / "build" / "cosim" / "foscholder_ctrl_cosim.vvp", PRESET_BAND=fit["band"],
              PRESET_FINE=preset, PRESET_FRACTION=fraction, PRESET_TAIL=tail,
              LOCK_COUNT=LOCK_COUNT, DITHER_EN=1, DIV_RESET=DIV_RESET,
              **start_parameters(fit["band"], preset, tail))

        # Start aim in the corner's own TDC steps, from the zero that the first
        # compared cycle's dither sets, so that the first code sits mid-bin
        tdc, more = corner_tdc(folder, environment, temperature, sweep)
        cpu += more
        start = start_phase(folder, environment, levels, vdd)
        cpu += start["cpu"]
        zero = tdc.zero + start["dither"] * tdc.dither_step
        aim = start_aim(zero, tdc.step, START_STEPS)
        print(f"start aim: {aim * 1e12:.2f} ps, {START_STEPS:g} TDC steps of {tdc.step * 1e12:.3f} ps "
              f"above the TDC zero at {tdc.zero * 1e12:.2f} ps, moved to {zero * 1e12:.2f} ps by "
              f"dither {start['dither']}", flush=True)

        settle, more = start_settling(folder, environment, levels, fit, start, vdd, aim)
        running.append(settle)
        cpu += more
        divider = launch_model_divider(folder, environment, fit, preset, temperature)
        running.append(divider)

        # The ten cycles are the first ten of the whole loop where that runs
        phase, check_cpu = checked_start(folder, environment, levels, vdd, start, 1 / F_TARGET, aim)
        cpu += check_cpu
        if whole:
            loop_cpu, table = whole_loop(folder, environment, levels, phase, vdd, corner,
                                         tdc.dither_step)
        else:
            loop_cpu, table = ten_cycles(folder, environment, levels, phase)
        cpu += loop_cpu
        cpu += settling_figures(folder, settle, vdd)
        ten_cycle_figures(folder, table, vdd, fit, tdc)

        # Model against transistors
        cpu += model_agreement(folder, environment, table, vdd, fit, preset, fraction, tdc,
                               temperature, corner, whole, divider)
    finally:
        for process in running:
            stop(process)
    emit("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, subprocess.CalledProcessError, OSError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
