# ----------------------------------------------------------------------------
# model.py -- block decks, fits and the edge-by-edge loop model
# ----------------------------------------------------------------------------
import dataclasses
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.model import (NotSettled, bandwidth_and_peaking, count_drops, first_rise, fit_loop_gain,
                           integrated_jitter, integrated_rms, linear_bandwidth_and_peaking, log_interpolate,
                           loop_limits, loop_worst, settle_cycles, spectrum, spread, step_from_square,
                           tone_response, worst_case)
from measure.tdc import OUTPUTS as TDC_OUTPUTS, cycle_codes, thresholds as tdc_thresholds
from measure.waveform import MeasurementError, cpu_seconds, crossings, emit, read_table
from model.blocks import (FINE_CODES, Blocks, DcoPoint, DcoTable, Divider, FitError, PhaseNoise, Tdc,
                          budget_noise, fit_dco, fit_lines, fit_thresholds, fit_uniform)
from model import drift
from model.controller import LFSR_SEED, LOCK, Gains, lfsr_next
from model.loop import (CODE_DELAY, F_TARGET, REFERENCE_PERIOD, LoopModel, phase_noise_cycles,
                        reference_tone)
from model.sequence_runs import (STANDBY_CYCLES, SequenceError, cold_start, locked_and_measured,
                                 measure_limit, preset_start, ramp, ramp_temperatures, reseeded, resume)
from model.sequencer import Parameters, measure_offsets
from benches.tail_cal import MID_BAND, calibration, corner_header

ROOT           = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- DCO decks
TEMPERATURES   = (-40.0, 27.0, 125.0)
FIRST_BAND     = 13
LOCATE_FINE    = (16, 48)      # fine codes of the deck that finds the lock band
# The band is found again at its own calibrated code, so the first deck runs
# a code from the middle of those that the calibration picks (9 to 16).
LOCATE_TAIL    = 12
# A line through fine codes 16 and 48 drifted 1.43 ps a cycle at code 23 (tt)
# where the transistors drift 0.37, so the fit is taken about the lock code.
# The fine lines do not weigh 1 : 2 : 4 : 8 on transistors, so each is toggled there.
FIT_SPAN       = 4             # fine codes from the deck's base code to the lock code, at most
BAND_SPREAD    = 2             # bands either side of the lock band, at the base fine code
THERMOMETER    = 8             # fine codes a thermometer line
# Code modulus and remainder below a step where line 0, 1 or 2, or a thermometer line, turns on
BOUNDARIES     = ((2, 0), (4, 1), (8, 3), (8, 7))
BAND_ATTEMPTS  = 3
RISE_TIME      = 6e-9          # kick to a settled swing, before the first segment
SEGMENT        = 7e-9
WINDOW         = 4e-9          # frequency read over the end of each segment
# At tt (model bench, schematic) the frequency took about 5 ns to settle after
# a tail step and then crept by 0.2 to 0.35 MHz over the next 7 ns, so the
# tail steps get longer segments than the codes.
PUSH_SEGMENT   = 12e-9
DCO_STEP       = 1 / F_TARGET / 50

# ---------------------------------------------------------------- divider deck
RELEASE        = 7e-9
COUNTED_EDGE   = 30            # fb first rises on the 30th clock after release

# ---------------------------------------------------------------- TDC decks
TDC_FIRST      = 7e-9
TDC_LEAD       = 59e-12        # fb path delay less the ref path's at tt, centres the sweep there
SWEEP_START    = -70e-12
SWEEP_SLIP     = 2.5e-12
SWEEP_CYCLES   = 57
DITHER_CYCLES  = 16            # after the sweep, with the controller's dither
OFFSET_NODE    = "v(xdut.rt0)"  # output of the offset cell, which the dither loads
SAMPLE_DELAY   = 5e-9          # controller samples on the ref falling edge
PAIR_WINDOW    = 1e-9

# ---------------------------------------------------------------- loop runs
GAINS          = Gains()
START_ERROR    = 20e-12
LOCK_CYCLES    = 3000
SETTLE_CYCLES  = 3000
TONE_CYCLES    = 1 << 18
TONE_RECORDS   = 24            # at most, each of TONE_CYCLES
TONE_SPREAD    = 0.01          # noise of a response, relative, that ends its records
TONE_AMPLITUDE = 0.8e-12
TONE_SWEEP     = np.geomspace(0.1e6, 12e6, 12)
REFINE_POINTS  = 3
JITTER_CYCLES  = 1 << 20
JITTER_SEGMENT = 1 << 16
JITTER_BAND    = (10e3, 50e6)
LOCK_FRACTIONS = (0.1, 0.3, 0.5, 0.7, 0.9)
SEED           = 1
JITTER_CORNERS = ("ss",)       # where the jitter row is judged and the lock fraction swept

# ---------------------------------------------------------------- sequence runs
START_PHASES   = 8             # first feedback edge over a reference period
COLD_LIMIT     = 6000
SPREAD_SEEDS   = 5             # loaded gains printed over these, the rows' own run first
# make model-gain-spread sets more seeds through this variable.
SPREAD_VARIABLE = "FOSCHOLDER_MODEL_SPREAD_SEEDS"
# Out of CI, the loop is also run with the thresholds of each tdc bench run
# (nominal and mismatch samples) found under the folder this names.
TDC_DRAWS      = "FOSCHOLDER_MODEL_TDC_DRAWS"
SETTLE_GAINS   = 500           # cycles in the measured gains before standby or the ramp
RESUME_SHIFTS  = (20.0, -20.0)
RESUME_PHASES  = 9             # release moved by up to one DCO period plus the divider latency either way
RESUME_CYCLES  = 1000
RESUME_HOLD    = 200
RAMP_CYCLES    = 1_000_000     # each way, 10 ms
RATIO_FACTORS  = (0.85, 1.0, 1.15)
RAMP_STARTS    = (-40.0, 125.0)
# Phase noise record of a controller twin run: a cold start, the gain
# measurement, the settling in the loaded gains and a resume.
TWIN_CYCLES    = 1 << (COLD_LIMIT + measure_limit() + SETTLE_GAINS + STANDBY_CYCLES
                       + RESUME_CYCLES - 1).bit_length()

# ---------------------------------------------------------------- temperature moves in lock
# The die moves at the ramp's rate, 165 C in 10 ms.
MOVE_RATE      = (TEMPERATURES[-1] - TEMPERATURES[0]) / RAMP_CYCLES
PATH_GRID      = 1.0           # C between the lock codes that bracket each stop
BISECTIONS     = 50
# The screen steps the reference phase by the tone sweep's amplitude, well
# under a TDC step, so that both read the TDC's small-signal gain. At ff two
# TDC steps read 1.03 MHz where the sweep read 1.52 MHz.
SCREEN_STEP    = TONE_AMPLITUDE
SCREEN_HALF    = 256           # cycles after each step up and each step down
SCREEN_PERIODS = 4096


# ---------------------------------------------------------------- decks

# The line of every deck that copies its CPU time, renamed for each deck as it starts
STAT_COMMAND   = "shell cp /proc/$$/stat ngspice_stat.txt"


def header(environment, folder, temperature):
    """The corner's header with its temperature set to temperature."""
    return corner_header(environment, folder, temperature)


def deck_top(title, environment, folder, temperature, includes=()):
    lines = [title,
             f".include {header(environment, folder, temperature)}",
             f".include {environment['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT}/spice/{name}.sp" for name in includes]
    return lines + ["vsupply vdd 0 {vdd}", ""]


def driven(line, levels, changes, edge=100e-12):
    """A control line through 2 kOhm, about a small standard-cell driver, stepping at changes."""
    if len(set(levels)) == 1:
        source = f"v_{line} s_{line} 0 {'{vdd}' if levels[0] else '0'}"
    else:
        points = [f"0 {'{vdd}' if levels[0] else '0'}"]
        for when, before, after in zip(changes, levels[:-1], levels[1:]):
            if before != after:
                points.append(f"{when:.4e} {'{vdd}' if before else '0'}")
                points.append(f"{when + edge:.4e} {'{vdd}' if after else '0'}")
        source = f"v_{line} s_{line} 0 pwl({' '.join(points)})"
    return [source, f"r_{line} s_{line} {line} 2k"]


def code_lines(band, fine, tail):
    coarse = [1 if bit < band else 0 for bit in range(31)]
    segments = [(fine >> bit) & 1 for bit in range(3)] + [1 if line < fine >> 3 else 0 for line in range(7)]
    return ([(f"coarse_th{bit}", level) for bit, level in enumerate(coarse)]
            + [(f"fine_seg{bit}", level) for bit, level in enumerate(segments)]
            + [(f"tail{bit}", (tail >> bit) & 1) for bit in range(5)])


def schedule_sources(codes, changes):
    """Every code line stepping through codes (band, fine, tail) at the change times."""
    per_line = [code_lines(*setting) for setting in codes]
    lines = []
    for index, (name, _) in enumerate(per_line[0]):
        lines += driven(name, [setting[index][1] for setting in per_line], changes)
    return lines


def save_line(written, stop_when=None):
    """save of the vectors that the table and the stop condition read.

    Without it ngspice keeps every node of the deck at every point, about 3,900
    vectors and 4.7 GB for the 92 cycles of the whole loop at tt (loop bench).
    """
    names = re.findall(r"[vi]\([^()]+\)", " ".join(list(written) + ([stop_when] if stop_when else [])))
    if not names:
        raise ValueError("a run that writes no vector")
    return "save " + " ".join(dict.fromkeys(names))


def control(stop, step, saved, table, maximum=None):
    return [f".tran {step:.4e} {stop:.4e} 0 {maximum or step:.4e}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            save_line(saved),
            "run",
            f"wrdata {table} {' '.join(saved)}",
            STAT_COMMAND,
            ".endc",
            ".end",
            ""]


OSCILLATOR     = """\
xbias   iref_tail iref_cml vg bias_en vdd 0 bias
xxfmr   p1 vdd p2 s1 vg s2 0 xfmr
xcore   p1 p2 s1 s2 tail 0 dco_core
xcoarse p1 p2 s1 s2
+ coarse_th0 coarse_th1 coarse_th2 coarse_th3 coarse_th4 coarse_th5 coarse_th6 coarse_th7
+ coarse_th8 coarse_th9 coarse_th10 coarse_th11 coarse_th12 coarse_th13 coarse_th14 coarse_th15
+ coarse_th16 coarse_th17 coarse_th18 coarse_th19 coarse_th20 coarse_th21 coarse_th22 coarse_th23
+ coarse_th24 coarse_th25 coarse_th26 coarse_th27 coarse_th28 coarse_th29 coarse_th30
+ vdd 0 coarse_bank
xfine   p1 p2 fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7
+ fine_seg8 fine_seg9 vdd 0 fine_bank
xtail   tail iref_tail dco_en tail_fast tail0 tail1 tail2 tail3 tail4 0 tail_dac
cwvg    vg        0 5f     $ route to the centre tap
cwitail iref_tail 0 5f     $ reference route to the tail mirror
cwicml  iref_cml  0 5f     $ reference route to the buffer
cwtail  tail      0 10f    $ common-source strap
xamp    p1 p2 dco_en amp_ok vdd 0 amp_detect
cwamp   amp_ok    0 10f    $ route to the controller
xcml    p1 p2 cml_p cml_n iref_cml dco_en vdd 0 cml_buffer
cwcmlp  cml_p 0 5f
cwcmln  cml_n 0 5f
xconv   cml_p cml_n clk3200 dco_en vdd 0 cml2cmos
cwclk   clk3200 0 5f
cdiv    clk3200 0 5f       $ first divider stage input
"""

CLOCK_PATH     = """\
xclock fb p1 p2 clk1600 clk800
+ coarse_th0 coarse_th1 coarse_th2 coarse_th3 coarse_th4 coarse_th5 coarse_th6 coarse_th7
+ coarse_th8 coarse_th9 coarse_th10 coarse_th11 coarse_th12 coarse_th13 coarse_th14 coarse_th15
+ coarse_th16 coarse_th17 coarse_th18 coarse_th19 coarse_th20 coarse_th21 coarse_th22 coarse_th23
+ coarse_th24 coarse_th25 coarse_th26 coarse_th27 coarse_th28 coarse_th29 coarse_th30
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7 fine_seg8 fine_seg9
+ tail0 tail1 tail2 tail3 tail4 tail_fast bias_en dco_en div_rst out_en amp_ok vdd 0 clock_path
ctree1600 clk1600 0 200f
ctree800  clk800  0 200f
cwfbtdc   fb      0 5f     $ TDC input cell
"""

# Devices are silent in a transient, so a small differential charge starts the tank.
KICK           = "ikick p1 p2 pulse(0 200u 0.3n 20p 20p 30p 1)"


def band_spread(band, fine, others, tail):
    """Bands about band at fine code fine, then band at each of the other fine codes, all at one tail code."""
    bands = [band + offset for offset in range(-BAND_SPREAD, BAND_SPREAD + 1)]
    codes = [(value, fine, tail) for value in bands if 0 <= value <= 31]
    at = codes.index((band, fine, tail)) + 1
    codes[at:at] = [(band, other, tail) for other in others]
    return codes


def locate_codes(band, tail):
    """The locating deck's codes: two fine codes, which can't tell the lines apart."""
    low, high = LOCATE_FINE
    return band_spread(band, low, [high], tail)


def toggled(base):
    """base with line 0, 1 and 2 each flipped, then with one thermometer line more, or fewer at the top."""
    thermometer = base + THERMOMETER if base >> 3 < 7 else base - THERMOMETER
    return [base ^ (1 << bit) for bit in range(3)] + [thermometer]


def dco_codes(band, base, tail):
    """Band spread at the base fine code, and the lock band with each fine line toggled from it.

    The base code is read again after the toggles, so that the drift of the
    running tank over them can be taken out (drift_corrected).
    """
    return band_spread(band, base, toggled(base) + [base], tail)


def drift_corrected(codes, frequencies):
    """Codes and frequencies with the segments between two reads of one code corrected for drift.

    The tank's frequency still creeps down after the start (about 0.08 fine
    LSB over the first 7 ns segment at ff and -40 C, model bench, schematic),
    which reads as weight moved from the lines toggled first to those
    toggled last. The drift between the two reads is taken as linear over the
    segments between them, and the second read is dropped. Codes read once
    are left as they are.
    """
    codes, frequencies = list(codes), [float(value) for value in frequencies]
    if len(codes) != len(frequencies):
        raise MeasurementError(f"{len(frequencies)} frequencies for {len(codes)} codes")
    repeated = [index for index, code in enumerate(codes) if code in codes[:index]]
    if not repeated:
        return codes, frequencies
    if len(repeated) > 1:
        raise MeasurementError(f"more than one code is read twice in {codes}")
    last = repeated[0]
    first = codes.index(codes[last])
    rate = (frequencies[last] - frequencies[first]) / (last - first)
    for index in range(first + 1, last):
        frequencies[index] -= rate * (index - first)
    return codes[:last] + codes[last + 1:], frequencies[:last] + frequencies[last + 1:]


def base_code(fine):
    """Lock code rounded into the bank."""
    return min(max(int(round(fine)), 0), FINE_CODES - 1)


def dco_deck(environment, folder, temperature, codes, what="codes", segment=SEGMENT):
    changes = [RISE_TIME + segment * (index + 1) for index in range(len(codes) - 1)]
    stop = RISE_TIME + segment * len(codes)
    enables = []
    for line in ("bias_en", "dco_en", "tail_fast"):
        enables += driven(line, [1], [])
    return "\n".join(deck_top(f"foscholder model: DCO {what} at {temperature:g} C",
                              environment, folder, temperature)
                     + schedule_sources(codes, changes) + enables
                     + [OSCILLATOR, KICK, ".options method=trap"]
                     + control(stop, DCO_STEP, ["v(p1)-v(p2)"], "dco_codes.txt"))


def divider_deck(environment, folder, temperature, band, fine, tail):
    stop = RELEASE + 33 / F_TARGET + 1e-9
    lines = schedule_sources([(band, fine, tail)], [])
    for line in ("bias_en", "dco_en", "out_en", "tail_fast"):
        lines += driven(line, [1], [])
    lines += driven("div_rst", [1, 0], [RELEASE])
    return "\n".join(deck_top(f"foscholder model: divider release at {temperature:g} C",
                              environment, folder, temperature, ["divider", "clock_path"])
                     + lines + [CLOCK_PATH, KICK, ".options method=trap klu"]
                     + control(stop, DCO_STEP, ["v(p1)-v(p2)", "v(div_rst)", "v(fb)"],
                               "divider_release.txt"))


def dither_sequence(cycles):
    """The controller's dither at each reference edge after reset, from its LFSR."""
    values, lfsr = [0], LFSR_SEED
    for _ in range(cycles - 1):
        lfsr = int(lfsr_next(lfsr))
        values.append(lfsr & 3)
    return values


def dither_source(bit, sequence, tref):
    """One dither line stepping half a cycle before each reference edge, as the controller's."""
    points = ["0 0"]
    for edge, (before, after) in enumerate(zip(sequence[:-1], sequence[1:]), start=1):
        low, high = (before >> bit) & 1, (after >> bit) & 1
        if low != high:
            when = TDC_FIRST + (edge - 0.5) * tref
            points += [f"{when:.4e} {'{vdd}' if low else '0'}", f"{when + 100e-12:.4e} {'{vdd}' if high else '0'}"]
    return f"vd{bit}    sd{bit}    0 pwl({' '.join(points)})" if len(points) > 1 else f"vd{bit}    sd{bit}    0 0"


def tdc_deck(environment, folder, temperature, start, slip, cycles, dither, table):
    """The TDC bench's drive: ref through the reference buffer, fb from a divider stage.

    dither holds the dither at each reference edge, or is None for none.
    """
    tref = REFERENCE_PERIOD
    tclk = (tref + slip) / 2
    stop = TDC_FIRST + (cycles - 1) * tref + 6e-9     # reference edges 0 to cycles - 1 sampled
    sequence = dither or [0] * cycles
    bits = [f"v(q{bit})" for bit in range(8)]
    body = f"""\
.subckt tb_inv in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={{wn}} l=0.15 ad={{0.29*wn}} as={{0.29*wn}} pd={{2*wn+0.58}} ps={{2*wn+0.58}}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={{wp}} l=0.15 ad={{0.29*wp}} as={{0.29*wp}} pd={{2*wp+0.58}} ps={{2*wp+0.58}}
.ends tb_inv
vsref  sref   0 pulse(0 {{vdd}} {TDC_FIRST:.4e} 30p 30p {tref / 2 - 30e-12:.4e} {tref:.4e})
rsref  sref   ref_in 200
cwin   ref_in 0 5f     $ pin to buffer
ven    sen    0 {{vdd}}
ren    sen    en 1k
xrb    ref_in en ref vdd 0 ref_buffer
cwref  ref    0 20f    $ route to the TDC and the controller
cclk   ref    0 5f     $ the controller's clk_ref pin
vsclk  sclk   0 pulse({{vdd}} 0 {TDC_FIRST + start - TDC_LEAD - tclk:.5e} 50p 50p {tclk / 2 - 50e-12:.5e} {tclk:.5e})
rsclk  sclk   gclk 200
xclk   gclk   clk vdd 0 tb_inv wn=1.5 wp=3
cwclk  clk    0 3f     $ stage to stage
vrst   srst   0 pulse({{vdd}} 0 1n 50p 50p 1 2)
rrst   srst   rst 1k
xdiv   clk    rst fb fbb vdd 0 tspc_div2
cwfb   fb     0 15f    $ feedback route to the TDC
cwfbb  fbb    0 0.5f   $ unused complement
varm   sarm   0 {{vdd}}
rarm   sarm   arm  1k
{dither_source(0, sequence, tref)}
rd0    sd0    dither0 1k
{dither_source(1, sequence, tref)}
rd1    sd1    dither1 1k
xdut ref fb arm dither0 dither1 q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 tdc
"""
    loads = []
    for bit in range(8):
        loads += [f"xl{bit} q{bit} l{bit} vdd 0 tb_inv wn=0.42 wp=0.84", f"cw{bit} q{bit} 0 5f"]
    # Edge timing needs trtol=1, as in the TDC bench.
    return "\n".join(deck_top(f"foscholder model: TDC at {temperature:g} C"
                              + (", LFSR dither" if dither else ""),
                              environment, folder, temperature)
                     + [body] + loads + [".options method=trap trtol=1"]
                     + control(stop, 10e-12, ["v(vdd)", "v(ref)", "v(fb)", OFFSET_NODE] + bits, table, 100e-12))


# ---------------------------------------------------------------- runs

def launch(folder, name, text):
    """Write a deck and start ngspice on it; the bench goes on while it runs.

    Each deck copies its CPU time to its own NAME_stat.txt, so that decks
    running side by side in one folder never read each other's.
    """
    if text.count(STAT_COMMAND) != 1:
        raise MeasurementError(f"deck {name} does not copy its CPU time exactly once")
    deck = folder / f"{name}.sp"
    stat = folder / f"{name}_stat.txt"
    deck.write_text(text.replace(STAT_COMMAND, f"shell cp /proc/$$/stat {stat.name}"))
    stat.unlink(missing_ok=True)
    return subprocess.Popen(["ngspice", "-b", deck.name, "-o", f"{name}.log"], cwd=folder,
                            stdout=subprocess.DEVNULL)


def finish(folder, name, process, show=True):
    """CPU time of a launched deck once it ends, or an error if ngspice failed."""
    status = process.wait()
    log = folder / f"{name}.log"
    output = log.read_text(errors="replace") if log.exists() else ""
    if status != 0 or "error" in output.lower().replace("reltol", ""):
        tail = "\n".join(output.splitlines()[-20:])
        raise MeasurementError(f"ngspice failed on {name}.sp (exit {status}):\n{tail}")
    cpu = cpu_seconds(folder / f"{name}_stat.txt")
    if show:
        print(f"{name}: {cpu:.1f} CPU-s")
    return cpu


def ngspice(folder, name, text):
    return finish(folder, name, launch(folder, name, text))


def stop(process):
    """End a launched deck that is still running, as when the bench fails before reading it."""
    if process.poll() is None:
        process.kill()
        process.wait()


def segment_frequencies(table, count, segment=SEGMENT):
    time_axis = table["time"]
    edges = crossings(time_axis, table["v(p1)-v(p2)"], 0.0, "rise")
    result = []
    for index in range(count):
        stop = RISE_TIME + segment * (index + 1)
        inside = edges[(edges > stop - WINDOW) & (edges <= stop)]
        if len(inside) < 8:
            raise MeasurementError(f"the DCO did not oscillate in segment {index}")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return result


class TailCodes:
    """Tail codes of the amplitude calibration, each run in its own deck when first asked for.

    Called with a band and a temperature it gives the lowest tail code at
    which amp_ok rises there, as the controller's calibration finds it. A
    deck runs the mid-band phase only at the temperatures where the twin
    starts cold and only until that temperature has a mid-band code.
    """

    def __init__(self, environment, folder, cold_temperatures):
        self.environment = environment
        self.folder = folder
        self.cold_temperatures = {float(value) for value in cold_temperatures}
        self.found = {}
        self.mid = {}
        self.cpu = 0.0
        self.started = {}
        self.mid_carriers = {}

    def needs_mid(self, temperature):
        return (temperature in self.cold_temperatures and temperature not in self.mid
                and temperature not in self.mid_carriers)

    def start(self, keys):
        """Start the decks of these bands and temperatures side by side, before they are asked for.

        A started deck takes the mid-band phase just as it would if asked for
        in this order, so its code is the same either way.
        """
        # The pool is not kept, so that the codes can be copied with the runs that hold them
        pool = ThreadPoolExecutor(len(TEMPERATURES))
        for band, temperature in keys:
            key = (int(band), float(temperature))
            if key in self.found or key in self.started:
                continue
            mid = self.needs_mid(key[1])
            if mid:
                self.mid_carriers[key[1]] = key
            self.started[key] = pool.submit(calibration, self.environment, self.folder, key[0], key[1], mid)
        pool.shutdown(wait=False)

    def calibrated(self, band, temperature, mid=False):
        key = (int(band), float(temperature))
        if key not in self.found:
            if key in self.started:
                result = self.started.pop(key).result()
            else:
                mid = mid or self.needs_mid(key[1])
                result = calibration(self.environment, self.folder, key[0], key[1], mid)
            self.found[key] = result
            self.cpu += result.cpu_s
            if result.mid_code is not None:
                self.mid[key[1]] = result.mid_code
            print(f"setting: tail code {result.code} in band {band} at {temperature:+.0f} C "
                  f"(calibration deck, {result.swing:.3f} V primary peak"
                  + (f", {result.mid_code} at mid band)" if result.mid_code is not None else ")"))
        return self.found[key]

    def __call__(self, band, temperature):
        if band == MID_BAND:
            temperature = float(temperature)
            if temperature not in self.mid:
                if temperature in self.mid_carriers:
                    self.calibrated(*self.mid_carriers[temperature])
                else:
                    self.calibrated(MID_BAND, temperature, mid=True)
            return self.mid[temperature]
        return self.calibrated(band, temperature).code


def dco_points(environment, folder, temperature, codes, label):
    cpu = ngspice(folder, f"dco_{temperature:+.0f}_{label}", dco_deck(environment, folder, temperature, codes))
    table = read_table(folder / "dco_codes.txt", ["time", "v(p1)-v(p2)"])
    codes, frequencies = drift_corrected(codes, segment_frequencies(table, len(codes)))
    points = [DcoPoint(temperature, band, fine, frequency) for (band, fine, _), frequency in zip(codes, frequencies)]
    for point, (_, _, tail) in zip(points, codes):
        print(f"dco: {temperature:+4.0f} C, band {point.band:2d}, fine {point.fine:2d}, tail {tail:2d}: "
              f"{point.frequency / 1e9:.5f} GHz")
    return points, cpu


def lock_band(points, temperature, lines=True):
    """Band that puts the target nearest mid fine range, and its fine code, from a fit at one temperature.

    With lines False the fine lines are taken as 1, 2, 4 and 8 units, for
    the locating deck, whose two fine codes can't resolve them.
    """
    try:
        row = fit_lines(points) if lines else fit_uniform(points)
    except FitError as error:
        raise MeasurementError(str(error)) from error
    table = DcoTable(np.column_stack([row, np.zeros(len(row)), np.zeros(len(row))]), (temperature,), 0.0)
    if not table.falls(temperature):
        raise MeasurementError(f"the DCO frequency does not fall as a code rises at {temperature:g} C")
    a, b = row[:2]
    middle = table.mean_slope(temperature) * (FINE_CODES - 1) / 2
    band = min(max(int(round((1 / F_TARGET ** 2 - a - middle) / b)), 0), 31)
    return band, float(table.fine_code(band, F_TARGET, temperature))


def measure_dco(environment, folder, corner_temperature, tail_codes):
    """DCO points about the lock code at each temperature, at the lock band's calibrated tail code.

    The lock band is found at the corner's temperature first, and its tail
    code moves the frequency by a few fine codes, so the band is found again
    at its own code until it holds.
    """
    if corner_temperature not in TEMPERATURES:
        raise MeasurementError(f"the corner's temperature {corner_temperature:g} C is not one of the fit's")
    points, cpu = dco_points(environment, folder, corner_temperature,
                             locate_codes(FIRST_BAND, LOCATE_TAIL), "locate")
    band, fine = lock_band(points, corner_temperature, lines=False)
    for _ in range(BAND_ATTEMPTS):
        tail = tail_codes(band, corner_temperature)
        base = base_code(fine)
        codes = dco_codes(band, base, tail)
        points, more = dco_points(environment, folder, corner_temperature, codes, f"b{band}_f{base}")
        cpu += more
        found, fine = lock_band(points, corner_temperature)
        if found == band and abs(fine - base) <= FIT_SPAN:
            break
        band = found
    else:
        raise MeasurementError(f"the lock band or its fine code moved out of the fitted span on each of "
                               f"{BAND_ATTEMPTS} decks at the band's calibrated tail code")
    print(f"setting: lock band {band} at {corner_temperature:+.0f} C, fit about fine code {base}")
    others = [temperature for temperature in TEMPERATURES if temperature != corner_temperature]
    tail_codes.start([(band, temperature) for temperature in others])
    for temperature in others:
        codes = dco_codes(band, base, tail_codes(band, temperature))
        more_points, more = dco_points(environment, folder, temperature, codes, f"b{band}_f{base}")
        points += more_points
        cpu += more
    table = fit_dco(points)
    for temperature in TEMPERATURES:
        show_lines(table, band, temperature)
    return table, cpu


def boundary_codes(fine):
    """Code nearest fine below each kind of step, in the order of BOUNDARIES."""
    return [min((code for code in range(FINE_CODES - 1) if code % modulo == rest),
                key=lambda code: abs(code + 0.5 - fine)) for modulo, rest in BOUNDARIES]


def show_lines(table, band, temperature):
    """Each line's weight in mean steps, and the step at each kind of code boundary near the lock code."""
    fine = table.fine_code(band, F_TARGET, temperature)
    mean = table.fine_lsb(band, fine, temperature)
    weights = table.line_weights(temperature)
    print(f"dco lines at {temperature:+.0f} C: " + " ".join(f"{value:.3f}" for value in weights)
          + f" mean LSB (fine_seg0 to fine_seg2, one thermometer line), mean LSB {mean / 1e6:.4f} MHz "
          f"in band {band}")
    steps = []
    for code in boundary_codes(fine):
        step = table.fine_step(band, code, temperature)
        steps.append(f"{code}->{code + 1} {step / 1e6:.4f} MHz ({step / mean:.3f} LSB)")
    print(f"dco steps at {temperature:+.0f} C in band {band} about fine {fine:.2f}: " + ", ".join(steps))


def measure_pushing(environment, folder, temperature, band, fine, tail):
    """Frequency moved by one tail code either side of the calibrated code, in the lock band (Hz)."""
    if not 0 < tail < 31:
        raise MeasurementError(f"tail code {tail} leaves no code on either side")
    codes = [(band, fine, tail), (band, fine, tail + 1), (band, fine, tail - 1)]
    cpu = ngspice(folder, "dco_pushing", dco_deck(environment, folder, temperature, codes, "tail pushing",
                                                  PUSH_SEGMENT))
    table = read_table(folder / "dco_codes.txt", ["time", "v(p1)-v(p2)"])
    base, up, down = segment_frequencies(table, len(codes), PUSH_SEGMENT)
    pushing = {1: up - base, -1: down - base}
    print(f"dco pushing: band {band}, fine {fine}, tail {tail} at {base / 1e9:.5f} GHz, "
          f"{pushing[1] / 1e6:+.3f} MHz at tail {tail + 1}, "
          f"{pushing[-1] / 1e6:+.3f} MHz at tail {tail - 1}")
    return pushing, cpu


def launch_divider(environment, folder, temperature, band, fine, tail):
    return launch(folder, "divider_release", divider_deck(environment, folder, temperature, band, fine, tail))


def measure_divider(environment, folder, temperature, band, fine, tail, process=None):
    """Release delay and latency of the divider; process is its deck if already launched."""
    if process is None:
        process = launch_divider(environment, folder, temperature, band, fine, tail)
    cpu = finish(folder, "divider_release", process)
    table = read_table(folder / "divider_release.txt", ["time", "v(p1)-v(p2)", "v(div_rst)", "v(fb)"])
    vdd = float(environment["SIGNOFF_VDD"])
    falls = crossings(table["time"], table["v(div_rst)"], vdd / 2, "fall")
    if len(falls) != 1:
        raise MeasurementError(f"div_rst falls {len(falls)} times, expected once")
    release = falls[0]
    feedback = crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    feedback = feedback[feedback > release]
    oscillator = crossings(table["time"], table["v(p1)-v(p2)"], 0.0, "rise")
    oscillator = oscillator[oscillator > release]
    if len(feedback) == 0 or len(oscillator) < COUNTED_EDGE:
        raise MeasurementError("no feedback edge after the divider's release")
    divider = Divider(float(feedback[0] - release), float(feedback[0] - oscillator[COUNTED_EDGE - 1]))
    print(f"divider: first feedback edge {divider.release_delay * 1e9:.4f} ns after release, "
          f"{divider.latency * 1e12:.1f} ps after DCO edge {COUNTED_EDGE}")
    return divider, cpu


def ref_path_delays(table, count):
    """Delay from each sampled reference edge to the offset cell's output, which the dither loads."""
    time_axis = table["time"]
    level = 0.5 * float(np.median(table["v(vdd)"]))
    ref = crossings(time_axis, table["v(ref)"], level, "rise")[1:]
    ref = ref[ref + SAMPLE_DELAY < time_axis[-1]]
    if len(ref) != count:
        raise MeasurementError(f"{len(ref)} sampled reference edges, {count} expected")
    offset = crossings(time_axis, table[OFFSET_NODE], level, "both")
    delays = []
    for edge in ref:
        after = offset[(offset > edge) & (offset < edge + PAIR_WINDOW)]
        if len(after) == 0:
            raise MeasurementError(f"the offset cell does not switch within 1 ns of the ref edge at {edge:.4e} s")
        delays.append(after[0] - edge)
    return np.array(delays)


def sweep_sequence():
    """Dither of each cycle of the TDC sweep: none through the sweep, then the controller's."""
    return [0] * (SWEEP_CYCLES + 1) + dither_sequence(DITHER_CYCLES + 1)[1:]


def launch_tdc(environment, folder, temperature):
    sequence = sweep_sequence()
    return launch(folder, "tdc_sweep", tdc_deck(environment, folder, temperature, SWEEP_START,
                                                SWEEP_SLIP, len(sequence), sequence, "tdc_sweep.txt"))


def measure_tdc(environment, folder, temperature, process=None):
    """Thresholds from a sweep without dither, then the dither step under the controller's sequence.

    The dither loads the offset cell, so its step is read each cycle as the
    delay change at that cell's output, against the dither of the cycle.
    process is the sweep's deck if already launched.
    """
    outputs = [f"v(q{bit})" for bit in range(8)]
    sequence = sweep_sequence()
    if process is None:
        process = launch_tdc(environment, folder, temperature)
    cpu = finish(folder, "tdc_sweep", process)
    table = read_table(folder / "tdc_sweep.txt", ["time", "v(vdd)", "v(ref)", "v(fb)", OFFSET_NODE] + outputs)
    errors, codes, _ = cycle_codes(table, outputs)
    if len(errors) != len(sequence) - 1:
        raise MeasurementError(f"the sweep read {len(errors)} cycles, not {len(sequence) - 1}")
    thresholds = fit_thresholds(errors[:SWEEP_CYCLES], codes[:SWEEP_CYCLES])

    dither = np.array(sequence[1 + SWEEP_CYCLES:])
    delays = ref_path_delays(table, len(errors))[SWEEP_CYCLES:]
    if set(dither) != {0, 1, 2, 3}:
        raise MeasurementError("the dither run does not hold every dither value")
    slope, intercept = np.polyfit(dither, delays, 1)
    spread = float(np.std(delays - intercept - slope * dither))
    tdc = Tdc(thresholds, float(slope))
    means = [float(np.mean(delays[dither == value])) for value in range(4)]
    print("tdc: offset cell output delay by dither " + " ".join(f"{value * 1e12:.2f}" for value in means)
          + f" ps, {spread * 1e12:.2f} ps rms off the line")
    print("tdc: thresholds " + " ".join(f"{value * 1e12:.2f}" for value in thresholds)
          + f" ps, step {tdc.step * 1e12:.3f} ps, INL {tdc.inl:.3f} LSB, "
          f"dither {tdc.dither_step * 1e12:.3f} ps a unit")
    return tdc, cpu


def measure_noise(environment, folder, band, fine, tail):
    """DCO phase noise from the impulse sensitivity function and .noise, in the lock band.

    Returns the noise, its level at 1 MHz (dBc/Hz) and the CPU time.
    """
    from benches.dco_noise import measure_dco_noise
    noise = measure_dco_noise(environment, folder / "dco_noise", band, fine, tail)
    if not (np.isfinite(noise.white) and noise.white > 0 and np.isfinite(noise.flicker) and noise.flicker >= 0):
        raise MeasurementError(f"DCO noise white {noise.white} and flicker {noise.flicker} are not usable")
    source = f"impulse sensitivity function and .noise at tail code {tail} (schematic)"
    return (PhaseNoise(float(noise.white), float(noise.flicker), source), float(noise.dbc(1e6)),
            float(noise.cpu_s))


# ---------------------------------------------------------------- loop model

def locked_state(model, band, fine, noise, quiet=False):
    preset = int(np.floor(fine))
    fraction = int(round((fine - preset) * 4096)) % 4096
    state = model.start(band, preset, fraction, START_ERROR)
    trace = model.step(state, LOCK_CYCLES, noise=phase_noise_cycles(noise, LOCK_CYCLES, SEED))
    first = np.nonzero(trace.lock)[0]
    if len(first) == 0 or not trace.lock[-1]:
        raise MeasurementError(f"the model did not lock within {LOCK_CYCLES} cycles")
    if not quiet:
        print(f"model: locked at cycle {first[0]}, fine code {trace.fine[-200:].mean():.2f}, "
              f"codes {np.bincount(trace.ones[-1000:], minlength=9).tolist()} over the last 1000 cycles")
    return state


def tone_run(model, locked, noise, frequency, seed):
    """Response to one reference tone, read over records until its noise is low enough."""
    state = locked.copy()
    bins = max(1, round(frequency * TONE_CYCLES * REFERENCE_PERIOD))
    frequency = bins / (TONE_CYCLES * REFERENCE_PERIOD)
    ref = reference_tone(SETTLE_CYCLES, TONE_AMPLITUDE, frequency, first=state.cycle)
    model.step(state, SETTLE_CYCLES, noise=phase_noise_cycles(noise, SETTLE_CYCLES, [seed, 0]), ref_times=ref)

    responses, spreads = [], []
    for record in range(1, TONE_RECORDS + 1):
        ref = reference_tone(TONE_CYCLES, TONE_AMPLITUDE, frequency, first=state.cycle)
        ideal = (state.cycle + np.arange(TONE_CYCLES)) * REFERENCE_PERIOD
        trace = model.step(state, TONE_CYCLES, noise=phase_noise_cycles(noise, TONE_CYCLES, [seed, record]),
                           ref_times=ref)
        response, spread = tone_response(trace.ref - ideal, trace.errors + trace.ref - ideal,
                                         frequency, REFERENCE_PERIOD)
        responses.append(response)
        spreads.append(spread)
        if np.sqrt(np.mean(np.square(spreads)) / record) < TONE_SPREAD:
            break
    return frequency, complex(np.mean(responses)), float(np.sqrt(np.mean(np.square(spreads)) / len(spreads)))


def tone_sweep(model, locked, noise, show=True):
    results = {}
    for index, frequency in enumerate(TONE_SWEEP):
        tone, response, spread = tone_run(model, locked, noise, frequency, SEED + 1 + index)
        results[tone] = (response, spread)

    # More tones about the -3 dB crossing and the highest point
    frequencies = np.array(sorted(results))
    gains = np.array([abs(results[value][0]) for value in frequencies])
    crossing = int(np.nonzero(gains < 10 ** (-3 / 20))[0][0]) if np.any(gains < 10 ** (-3 / 20)) else len(gains) - 1
    highest = int(np.argmax(gains))
    extra = []
    for centre in {crossing, highest}:
        low = frequencies[max(centre - 1, 0)]
        high = frequencies[min(centre + 1, len(frequencies) - 1)]
        extra += list(np.geomspace(low, high, REFINE_POINTS + 2)[1:-1])
    for index, frequency in enumerate(extra):
        if np.min(np.abs(np.array(sorted(results)) / frequency - 1)) < 0.02:
            continue
        tone, response, spread = tone_run(model, locked, noise, frequency, SEED + 100 + index)
        results.setdefault(tone, (response, spread))

    frequencies = np.array(sorted(results))
    responses = np.array([results[value][0] for value in frequencies])
    spreads = np.array([results[value][1] for value in frequencies])
    if show:
        for frequency, response, noise_level in zip(frequencies, responses, spreads):
            print(f"tone {frequency / 1e6:8.4f} MHz: {20 * np.log10(abs(response)):+7.3f} dB, "
                  f"{np.degrees(np.angle(response)):+7.1f} deg, noise {noise_level:.3f}")
    return frequencies, responses, spreads


def jitter_run(model, locked, noise, dither=True, offsets=None):
    """Time error of the feedback edges and the TDC's own error, one a cycle, with no tone.

    offsets is the gain measurement's perturb of each cycle, none by default.
    """
    state = locked.copy()
    trace = model.step(state, JITTER_CYCLES, noise=phase_noise_cycles(noise, JITTER_CYCLES, SEED + 500),
                       dither=dither, offsets=offsets)
    tdc = model.blocks.tdc
    decoded = tdc.zero + (trace.ones - 3.5) * tdc.step
    return trace.errors, decoded - trace.errors, trace.ones


def at_fraction(blocks, fraction):
    """The same blocks with the lock code's fraction in the lock band moved, by an offset on 1/f^2.

    The offset is the local step of the lock code, so the code keeps its
    integer part, whichever lines it toggles.
    """
    temperature = blocks.temperature
    _, fine = blocks.dco.lock_codes(F_TARGET, temperature)
    coefficients = blocks.dco.coefficients.copy()
    slope = blocks.dco.code_slope(fine, temperature)
    coefficients[0, 0] -= slope * (np.floor(fine) + fraction - fine)
    dco = DcoTable(coefficients, blocks.dco.temperatures, blocks.dco.residual)
    return Blocks(dco, blocks.divider, blocks.tdc, temperature)


def fraction_sweep(blocks, gains, noise):
    """Integrated jitter with the lock code's fraction swept, as the sigma-delta pattern follows it."""
    low, high = JITTER_BAND
    results = {}
    band, _ = blocks.dco.lock_codes(F_TARGET, blocks.temperature)
    for fraction in LOCK_FRACTIONS:
        shifted = at_fraction(blocks, fraction)
        model = LoopModel(shifted, gains, measured=True)
        fine = shifted.dco.fine_code(band, F_TARGET, shifted.temperature)
        output, _, ones = jitter_run(model, locked_state(model, band, fine, noise, quiet=True), noise)
        results[fraction] = integrated_jitter(output, REFERENCE_PERIOD, low, high, JITTER_SEGMENT)
        print(f"jitter at lock fraction {fine % 1:.2f}: {results[fraction] * 1e12:.3f} ps rms (estimate), "
              f"codes {np.bincount(ones, minlength=9).tolist()}")
    return results


def measurement_gains():
    """Kp and Ki in force while the gain is measured, the register defaults."""
    parameters = Parameters()
    return dataclasses.replace(GAINS, kp_num=parameters.kp_num, ki_shift=parameters.ki_shift)


def measuring_jitter(blocks, noise, fractions=()):
    """Integrated jitter while the gain is measured, at the lock fraction and each of fractions.

    The loop runs in normal gear in the default gains, with the measurement's
    perturb through the core's offset input. One measurement is shorter than
    a segment of the jitter record, so its sequence is repeated from its
    first count over the whole record.
    """
    low, high = JITTER_BAND
    offsets = np.resize(measure_offsets(), JITTER_CYCLES)
    band, _ = blocks.dco.lock_codes(F_TARGET, blocks.temperature)
    results = {}
    for fraction in (None, *fractions):
        shifted = blocks if fraction is None else at_fraction(blocks, fraction)
        model = LoopModel(shifted, measurement_gains())
        fine = shifted.dco.fine_code(band, F_TARGET, shifted.temperature)
        output, _, _ = jitter_run(model, locked_state(model, band, fine, noise, quiet=True), noise,
                                  offsets=offsets)
        results[fine % 1] = integrated_jitter(output, REFERENCE_PERIOD, low, high, JITTER_SEGMENT)
        print(f"jitter while measuring at lock fraction {fine % 1:.2f}: {results[fine % 1] * 1e12:.3f} ps rms "
              "(estimate)")
    return results


def by_source(frequencies, responses, spreads, noise, output, quantisation):
    """Phase noise of the output and the share of each source, rad^2/Hz at the carrier.

    The sources are shaped by the measured tone responses. The error
    response 1 - H is used only where it stands three times clear of its
    noise, and falls as f^2 below that, as in any type-2 loop.
    """
    scale = (2 * np.pi * F_TARGET) ** 2
    grid, total = spectrum(output, REFERENCE_PERIOD, JITTER_SEGMENT)
    _, tdc_input = spectrum(quantisation, REFERENCE_PERIOD, JITTER_SEGMENT)
    grid, total, tdc_input = grid[1:], total[1:] * scale, tdc_input[1:] * scale
    passed = log_interpolate(grid, frequencies, np.abs(responses) ** 2, 0.0, -2.0)
    clear = np.abs(1 - responses) > 3 * spreads
    if np.count_nonzero(clear) < 2:
        raise MeasurementError("the error response stands clear of its noise at fewer than two tones")
    first = np.nonzero(clear)[0][0]
    rejected = log_interpolate(grid, frequencies[first:][clear[first:]],
                               np.abs(1 - responses[first:][clear[first:]]) ** 2, 4.0, 0.0)
    return grid, {"total": total, "DCO": noise.psd(grid) * rejected,
                  "TDC quantisation": tdc_input * passed, "DCO free running": noise.psd(grid)}


def plot(path, grid, curves, corner, jitter, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    styles = {"total": "-", "DCO": "--", "TDC quantisation": "-.", "DCO free running": ":"}
    for name, curve in curves.items():
        axis.semilogx(grid, 10 * np.log10(curve / 2), styles[name], label=name, linewidth=1)
    low, high = JITTER_BAND
    axis.axvspan(low, high, color="0.9", zorder=0)
    axis.set_xlim(grid[0], grid[-1])
    top = 10 * np.log10(np.max(curves["total"]) / 2)
    axis.set_ylim(top - 60, top + 20)
    axis.set_xlabel("offset from 3.2 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"loop model at {corner}, {jitter * 1e12:.2f} ps rms 10 kHz to 50 MHz (estimate)\n"
                   f"DCO noise: {source}", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ---------------------------------------------------------------- temperature moves in lock

def lock_code(dco, band, temperature):
    return float(dco.fine_code(band, F_TARGET, temperature))


def level_temperature(dco, band, level, start, stop):
    """Temperature between start and stop at which the lock code in band equals level, by bisection."""
    offset = lock_code(dco, band, start) - level
    if offset * (lock_code(dco, band, stop) - level) > 0:
        raise MeasurementError(f"the lock code does not pass {level:g} between {start:+.2f} and {stop:+.2f} C")
    for _ in range(BISECTIONS):
        middle = 0.5 * (start + stop)
        here = lock_code(dco, band, middle) - level
        if here == 0:
            return float(middle)
        if (here > 0) == (offset > 0):
            start, offset = middle, here
        else:
            stop = middle
    return float(0.5 * (start + stop))


def move_path(dco, band, start, end, window):
    """Stops at the lock codes k + 0.5 met from start toward end (C), and the end of the move.

    The move ends where the lock code reaches fine_low or fine_high (window),
    beyond which drift tracking swaps the band, or at end. Returns the stops
    as (temperature, code) in their order and the end as (temperature, code,
    reason).
    """
    low, high = window
    if not low < lock_code(dco, band, start) < high:
        raise MeasurementError(f"the lock code {lock_code(dco, band, start):.2f} at {start:+.0f} C lies outside "
                               f"the tracking window {low} to {high}")
    levels = [code + 0.5 for code in range(low, high)] + [low, high]
    grid = np.linspace(start, end, max(1, math.ceil(abs(end - start) / PATH_GRID)) + 1)
    stops = []
    for before, after in zip(grid[:-1], grid[1:]):
        first, last = lock_code(dco, band, before), lock_code(dco, band, after)
        if last >= first:
            crossed = sorted(level for level in levels if first < level <= last)
        else:
            crossed = sorted((level for level in levels if last <= level < first), reverse=True)
        for level in crossed:
            temperature = level_temperature(dco, band, level, before, after)
            if level in window:
                return stops, (temperature, level, "tracking window's edge")
            stops.append((temperature, level))
    return stops, (float(end), lock_code(dco, band, end), "end of the temperature range")


def held_model(model, gains, temperature):
    """The loop model in the measured gains with its temperature held at temperature."""
    return LoopModel(dataclasses.replace(model.blocks, temperature=temperature), gains, measured=True)


def move(model, state, start, stop, noise, seed):
    """Step state from start to stop (C) at MOVE_RATE. Returns the lock flag of each cycle."""
    cycles = max(1, math.ceil(abs(stop - start) / MOVE_RATE))
    temperatures = np.linspace(start, stop, cycles + 1)[1:]
    return model.step(state, cycles, temperatures=temperatures,
                      noise=phase_noise_cycles(noise, cycles, seed)).lock


def screen(model, gains, state, band, code, noise, seed):
    """Loop gain over its nominal, bandwidth (Hz) and peaking (dB) of the held loop, screened.

    The screen steps the reference phase up by SCREEN_STEP and back down
    again, SCREEN_PERIODS times, averages the output phase over the steps
    and fits the linear model of the falling-edge core in the loaded Kp and
    Ki, with the loop gain free. Its figures are those of the fitted linear
    model and only choose where the full tone sweeps run. Returns the lock
    flags of the screen's cycles too.
    """
    blocks = model.blocks
    step = SCREEN_STEP
    drive = np.tile(np.concatenate([np.full(SCREEN_HALF, step), np.zeros(SCREEN_HALF)]), SCREEN_PERIODS)
    run = state.copy()
    ref = (run.cycle + np.arange(len(drive) + 1)) * REFERENCE_PERIOD + np.append(drive, step)
    trace = model.step(run, len(drive), noise=phase_noise_cycles(noise, len(drive), seed), ref_times=ref)
    response = step_from_square(trace.errors + drive, step, SCREEN_HALF)

    kp, ki = gains.kp_num / 64, 2.0 ** -gains.ki_shift
    share = (REFERENCE_PERIOD / 2 + CODE_DELAY + blocks.divider.latency) / REFERENCE_PERIOD
    nominal = (blocks.dco.fine_lsb(band, math.floor(code), blocks.temperature) * REFERENCE_PERIOD
               / (F_TARGET * blocks.tdc.step))
    gain = fit_loop_gain(response, nominal, kp, ki, share)
    bandwidth, peaking = linear_bandwidth_and_peaking(gain, kp, ki, share, REFERENCE_PERIOD)
    return gain / nominal, bandwidth, peaking, trace.lock


def temperature_moves(model, gains, locked, band, code, noise):
    """Bandwidth and peaking after the die moves in lock from the corner's temperature toward each end.

    The loop stops at every lock code k + 0.5 on its way, so that every kind
    of fine code boundary is visited, and is screened there. The full tone
    sweep runs at the stops that screen with the highest and the lowest
    bandwidth and the highest peaking. Returns their (bandwidth MHz,
    peaking dB) by stop.
    """
    blocks = model.blocks
    parameters = Parameters()
    window = (parameters.fine_low, parameters.fine_high)
    start = blocks.temperature
    factor, bandwidth, peaking, flags = screen(model, gains, locked, band, code, noise, SEED + 1000)
    print(f"move: lock point {start:+.2f} C, code {code:.2f}: screened loop gain x{factor:.3f}, "
          f"{bandwidth / 1e6:.3f} MHz, {peaking:.2f} dB, lock {'held' if np.all(flags) else 'dropped'}")

    stops = []
    for index, end in enumerate(value for value in (TEMPERATURES[0], TEMPERATURES[-1]) if value != start):
        path, (last, last_code, reason) = move_path(blocks.dco, band, start, end, window)
        print(f"move toward {end:+.0f} C: {len(path)} stops, the lock code reaches {last_code:.2f} at "
              f"{last:+.2f} C ({reason}), {MOVE_RATE / REFERENCE_PERIOD / 1e3:.1f} C a ms")
        state, here, total = locked.copy(), start, 0
        for number, (temperature, level) in enumerate(path):
            before = int(state.controller[LOCK])
            moved = move(model, state, here, temperature, noise, [SEED + 1020 + index, number])
            held = held_model(model, gains, temperature)
            settled = held.step(state, SETTLE_CYCLES,
                                noise=phase_noise_cycles(noise, SETTLE_CYCLES, [SEED + 1040 + index, number])).lock
            factor, bandwidth, peaking, flags = screen(held, gains, state, band, level, noise,
                                                       [SEED + 1060 + index, number])
            drops = count_drops(np.concatenate([[before], moved, settled]))
            print(f"move stop {temperature:+8.3f} C, code {level:4.1f}: screened loop gain x{factor:.3f}, "
                  f"{bandwidth / 1e6:.3f} MHz, {peaking:.2f} dB; {drops} lock drops on the way"
                  + ("" if np.all(flags) else ", lock dropped while screened"))
            if not (settled[-1] and np.all(flags)):
                raise MeasurementError(f"the loop is not locked at {temperature:+.2f} C, code {level:.1f}")
            stops.append((temperature, level, held, state.copy(), bandwidth, peaking))
            here, total = temperature, total + drops
        print(f"move toward {end:+.0f} C: {total} lock drops in all")
    if not stops:
        print("move: no stop, the lock point's figures stand alone")
        return {}

    # Full tone sweeps where the screen reads widest, narrowest and most peaked
    chosen = {max(range(len(stops)), key=lambda number: stops[number][4]),
              min(range(len(stops)), key=lambda number: stops[number][4]),
              max(range(len(stops)), key=lambda number: stops[number][5])}
    results = {}
    for number in sorted(chosen):
        temperature, level, held, state, screened_bandwidth, screened_peaking = stops[number]
        bandwidth, peaking = bandwidth_and_peaking(*tone_sweep(held, state, noise, show=False)[:2])
        case = f"{temperature:+.2f} C, code {level:.1f}"
        results[case] = (bandwidth / 1e6, peaking)
        print(f"move full sweep at {case}: {bandwidth / 1e6:.3f} MHz, {peaking:.2f} dB "
              f"(screened {screened_bandwidth / 1e6:.3f} MHz, {screened_peaking:.2f} dB)")
    return results


# ---------------------------------------------------------------- cold start, resume and ramp

def dither_mode():
    return "on from reset, in lock too" if Parameters().dither_en else "on only while the gain is measured"


def cold_starts(blocks, noise, tail_codes):
    """Cold start to lock with the first feedback edge swept over a reference period.

    Returns the worst time (s) and the run of each start phase, at lock.
    """
    print("cold start: amp_ok rises at the tail code that the calibration deck finds in each band; "
          f"TDC dither {dither_mode()} (register default)")
    times, locked = {}, []
    phase_noise = phase_noise_cycles(noise, TWIN_CYCLES, SEED + 600)
    for index in range(START_PHASES):
        offset = index * REFERENCE_PERIOD / START_PHASES
        run, first = cold_start(blocks, tail_codes, phase_noise, offset, COLD_LIMIT)
        cycles = first_rise(run.lock, first)
        times[offset] = cycles * REFERENCE_PERIOD
        controller = run.controller
        print(f"cold start, first feedback edge {offset * 1e9:+.2f} ns: lock after {cycles} cycles, "
              f"band {controller.band}, fine {controller.fine_code}, tail {controller.amplitude.tail_code}, "
              f"band count {controller.search.chosen_count}, flags {controller.registers.flags:#04x}")
        locked.append(run)
    offset, worst = worst_case(times)
    print(f"cold start: worst {worst * 1e6:.2f} us at {offset * 1e9:+.2f} ns of {START_PHASES} start phases")
    return worst, locked


def measured_loop(run, label):
    """The run carried on until its loop gain is measured and loaded, then settled in the new gains."""
    if not run.until(locked_and_measured, measure_limit()):
        raise MeasurementError(f"the loop gain was not measured within {measure_limit()} cycles of lock")
    for _ in range(SETTLE_GAINS):
        run.step()
    controller = run.controller
    print(f"{label}: gain measurement sum {controller.measure.gain}, Kp {controller.registers.kp_num}/64, "
          f"Ki 2^-{controller.registers.ki_shift}, lock {int(controller.core[LOCK])}")
    return run


def spread_seeds(environment):
    """Seeds of the gain spread, SPREAD_SEEDS unless the environment sets more."""
    text = environment.get(SPREAD_VARIABLE, "")
    if not text:
        return SPREAD_SEEDS
    if not text.isdigit() or not 2 <= int(text) <= 100:
        raise MeasurementError(f"{SPREAD_VARIABLE} = {text!r} is not a count of 2 to 100 seeds")
    return int(text)


def gain_spread(measured, locked, noise, seeds=SPREAD_SEEDS):
    """Gains that copies of the locked cold starts load, each measured on noise of its own seed.

    measured is the rows' own run, already measured, and counts as the first
    seed. Seed i continues the start phase i mod START_PHASES. Returns the
    (kp_num, ki_shift) of every seed.
    """
    registers = measured.controller.registers
    loaded = [(registers.kp_num, registers.ki_shift)]
    readings = [measured.controller.measure.gain]
    for seed in range(1, seeds):
        noise_record = phase_noise_cycles(noise, TWIN_CYCLES, SEED + 800 + seed)
        run = reseeded(locked[seed % len(locked)], noise_record)
        if not run.until(locked_and_measured, measure_limit()):
            raise MeasurementError(f"seed {seed}: the loop gain was not measured within {measure_limit()} "
                                   "cycles of lock")
        registers = run.controller.registers
        loaded.append((registers.kp_num, registers.ki_shift))
        readings.append(run.controller.measure.gain)

    least, median, greatest, rms = spread([kp for kp, _ in loaded])
    shifts = [ki for _, ki in loaded]
    print(f"gain spread: Kp {least:.0f}/64, {median:g}/64, {greatest:.0f}/64 (min, median, max) over "
          f"{len(loaded)} seeds, {rms:.1f} % rms of the mean; "
          + ", ".join(f"Ki 2^-{shift} in {shifts.count(shift)}" for shift in sorted(set(shifts))))
    least, median, greatest, rms = spread(readings)
    print(f"gain spread: gain register {least:.0f}, {median:g}, {greatest:.0f} (min, median, max), "
          f"{rms:.1f} % rms of the mean")
    print("gain spread: Kp/64 and Ki shift by seed " + " ".join(f"{kp}/{ki}" for kp, ki in loaded))
    return loaded


def spread_bandwidths(blocks, band, fine, noise, loaded):
    """Bandwidth and peaking at the lowest and highest Kp of the seeds, a print and not a figure."""
    for label, (kp, ki) in (("lowest", min(loaded)), ("highest", max(loaded))):
        model = LoopModel(blocks, dataclasses.replace(GAINS, kp_num=kp, ki_shift=ki), measured=True)
        locked = locked_state(model, band, fine, noise, quiet=True)
        bandwidth, peaking = bandwidth_and_peaking(*tone_sweep(model, locked, noise, show=False)[:2])
        print(f"gain spread: {label} Kp {kp}/64, Ki 2^-{ki}: bandwidth {bandwidth / 1e6:.3f} MHz, "
              f"peaking {peaking:.2f} dB (not a figure)")


def tdc_draws(folder):
    """Thresholds of each tdc bench run under folder, by run name, samples in their order."""
    def order(path):
        number = re.search(r"(\d+)$", path.name)
        return (int(number[1]) if number else -1, path.name)

    runs = sorted((sweep.parent for sweep in Path(folder).glob("*/tdc_sweep.txt")), key=order)
    if not runs:
        raise MeasurementError(f"no tdc bench sweep (*/tdc_sweep.txt) under {folder}")
    draws = {}
    for run in runs:
        table = read_table(run / "tdc_sweep.txt", ["time", "v(vdd)", "v(ref)", "v(fb)"] + TDC_OUTPUTS)
        errors, codes, _ = cycle_codes(table, TDC_OUTPUTS)
        draws[run.name] = tdc_thresholds(errors, codes, TDC_OUTPUTS)
    return draws


def draw_loops(blocks, noise, tail_codes, band, fine, draws):
    """Cold start, loaded gains, bandwidth and peaking with the TDC thresholds of each draw.

    Only the thresholds change. The dither step stays the one of the bench's
    own TDC deck, and every other block and the noise stay the corner's.
    Returns the message of each draw that could not be measured.
    """
    failed = []
    for name, thresholds in draws.items():
        drawn = dataclasses.replace(blocks, tdc=Tdc(thresholds, blocks.tdc.dither_step))
        try:
            run, first = cold_start(drawn, tail_codes, phase_noise_cycles(noise, TWIN_CYCLES, SEED + 600), 0.0,
                                    COLD_LIMIT)
            first_rise(run.lock, first)
            registers = measured_loop(run, f"gains with tdc draw {name}").controller.registers
            gains = dataclasses.replace(GAINS, kp_num=registers.kp_num, ki_shift=registers.ki_shift)
            model = LoopModel(drawn, gains, measured=True)
            locked = locked_state(model, band, fine, noise, quiet=True)
            bandwidth, peaking = bandwidth_and_peaking(*tone_sweep(model, locked, noise, show=False)[:2])
        except (MeasurementError, SequenceError, drift.HandoverError) as error:
            failed.append(f"tdc draw {name}: {error}")
            print(f"model: tdc draw {name}: {error}", file=sys.stderr)
            continue
        print(f"tdc draw {name}: step {drawn.tdc.step * 1e12:.3f} ps, INL {drawn.tdc.inl:.3f} LSB, "
              f"zero {drawn.tdc.zero * 1e12:.2f} ps, Kp {registers.kp_num}/64, Ki 2^-{registers.ki_shift}, "
              f"bandwidth {bandwidth / 1e6:.4f} MHz, peaking {peaking:.3f} dB")
    return failed


def resumes(blocks, base, pushing):
    """Resume from standby after a 20 C shift and a one-code tail push, start phase swept.

    base is a locked run in its measured gains. Returns the worst time (s)
    to within 2 TDC steps.
    """
    tdc = blocks.tdc
    shifts = [shift for shift in RESUME_SHIFTS if TEMPERATURES[0] <= blocks.temperature + shift <= TEMPERATURES[-1]]
    span = 1 / F_TARGET + blocks.divider.latency
    settled, locked = {}, {}
    for shift in shifts:
        for tail_step, push in sorted(pushing.items()):
            for index in range(RESUME_PHASES):
                offset = (2 * index / (RESUME_PHASES - 1) - 1) * span
                case = (shift, tail_step, offset)
                resumed, first = resume(base, shift, push, offset, RESUME_CYCLES)
                label = (f"resume, {shift:+.0f} C, tail {tail_step:+d} ({push / 1e6:+.2f} MHz), release "
                         f"{(blocks.divider.release_delay + offset) * 1e9:.3f} ns")

                # A case that never settles takes at least the record less the
                # hold, 8 us, so it enters the worst case as that bound.
                try:
                    settled[case] = settle_cycles(resumed.errors, tdc.zero, 2 * tdc.step, first,
                                                  RESUME_HOLD) * REFERENCE_PERIOD
                except NotSettled as error:
                    settled[case] = error.bound * REFERENCE_PERIOD
                    print(f"{label}: not within 2 TDC steps by the end of the record, "
                          f"at least {settled[case] * 1e6:.2f} us")
                    continue
                locked[case] = first_rise(resumed.lock, first) * REFERENCE_PERIOD
                print(f"{label}: within 2 TDC steps after {settled[case] * 1e6:.2f} us, "
                      f"lock after {locked[case] * 1e6:.2f} us")
    case, worst = worst_case(settled)
    print(f"resume: worst {worst * 1e6:.2f} us to within 2 TDC steps ({case[0]:+.0f} C, tail {case[1]:+d}, "
          f"release {(blocks.divider.release_delay + case[2]) * 1e9:.3f} ns), "
          f"worst lock {worst_case(locked)[1] * 1e6 if locked else math.inf:.2f} us, {len(settled)} cases, "
          f"{len(settled) - len(locked)} not settled")
    return worst


def neighbour_codes(blocks, band, temperature):
    """The other band that reaches the target at temperature with its fine code inside the tracking window."""
    parameters = Parameters()
    found = []
    for other in (band - 1, band + 1):
        if 0 <= other <= 31:
            fine = float(blocks.dco.fine_code(other, F_TARGET, temperature))
            if parameters.fine_low <= fine <= parameters.fine_high:
                found.append((abs(fine - 32), other, fine))
    return min(found)[1:] if found else None


def ramp_starts(blocks, noise, tail_codes):
    """Locked runs at each end of the ramp: one from the band search, one from the neighbouring band.

    A ramp from the band search's codes may need no swap at all, so the
    neighbouring band, which does, is started from preset codes.
    """
    starts = []
    for index, temperature in enumerate(RAMP_STARTS):
        phase_noise = phase_noise_cycles(noise, TWIN_CYCLES, SEED + 650 + index)
        run, first = cold_start(blocks, tail_codes, phase_noise, 0.0, COLD_LIMIT, temperature)
        first_rise(run.lock, first)
        starts.append((temperature, "band search",
                       measured_loop(run, f"ramp from {temperature:+.0f} C, band search")))
        codes = neighbour_codes(blocks, run.controller.band, temperature)
        if codes is None:
            print(f"ramp from {temperature:+.0f} C: no band next to {run.controller.band} holds the target "
                  "inside the tracking window")
            continue
        phase_noise = phase_noise_cycles(noise, TWIN_CYCLES, SEED + 660 + index)
        # The preset keeps the code that the band search's calibration found, as
        # firmware would, and the model's DCO does not depend on it.
        tail = run.controller.amplitude.tail_code
        run, first = preset_start(blocks, tail_codes, phase_noise, codes[0], codes[1], tail, COLD_LIMIT,
                                  temperature)
        first_rise(run.lock, first)
        origin = f"preset band {codes[0]}, fine {codes[1]:.2f}"
        starts.append((temperature, origin, measured_loop(run, f"ramp from {temperature:+.0f} C, {origin}")))
    return starts


def temperature_ramps(blocks, noise, band, fine, tail_codes):
    """Lock flag drops over the ramp and back, the designed ratio scaled about the bench's own."""
    dco = blocks.dco
    own = dco.coarse_step(band, fine, blocks.temperature) / dco.fine_lsb(band, fine, blocks.temperature)
    drops = {}
    for index, (start, origin, base) in enumerate(ramp_starts(blocks, noise, tail_codes)):
        temperatures = ramp_temperatures(RAMP_CYCLES, start)
        phase_noise = phase_noise_cycles(noise, len(temperatures), SEED + 700 + index)
        for factor in RATIO_FACTORS:
            ratio = int(round(16 * factor * own))
            lock, bands, codes, track = ramp(base.copy(), ratio, phase_noise, temperatures)
            drops[start, origin, factor] = count_drops(lock)
            learned = f"{track[drift.STEP] / 16:.2f} LSB" if track[drift.STEP_VALID] else "none"
            print(f"ramp from {start:+.0f} C, {origin}, ratio {factor:.2f} x {own:.2f} LSB ({ratio}/16): "
                  f"{drops[start, origin, factor]} lock drops, {track[drift.SWAPS]} swaps, "
                  f"learned step {learned}, bands {bands.min()} to {bands.max()}, "
                  f"fine {codes.min()} to {codes.max()}, flags {track[drift.FLAGS]:#04x}, "
                  f"locked at the end {lock[-1]}")
    case, worst = worst_case(drops)
    print(f"ramp: worst {worst:.0f} lock drops (from {case[0]:+.0f} C, {case[1]}, ratio {case[2]:.2f}), "
          f"{len(drops)} runs")
    return int(worst)


# ---------------------------------------------------------------- main

def main():
    environment = os.environ
    corner = environment.get("SIGNOFF_CORNER")
    folder = Path(environment.get("SIGNOFF_DIR", ""))
    if not corner or not folder.is_dir():
        print("model: SIGNOFF_CORNER and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    temperature = float(environment["SIGNOFF_TEMP"])
    started = time.process_time()
    seeds = spread_seeds(environment)
    parameters = Parameters()
    print(f"setting: gain measurement over {parameters.measure_cycles} cycles, "
          f"{parameters.measure_cycles * REFERENCE_PERIOD * 1e6:.1f} us, Kp target {parameters.kp_target}, "
          f"spread over {seeds} seeds")

    # Blocks at the corner, at the calibrated tail code of the lock band
    # The TDC sweep needs no DCO code, so it runs beside the DCO decks.
    tail_codes = TailCodes(environment, folder, {temperature, *RAMP_STARTS})
    sweep = launch_tdc(environment, folder, temperature)
    try:
        dco, deck_cpu = measure_dco(environment, folder, temperature, tail_codes)
        band, fine = dco.lock_codes(F_TARGET, temperature)
        tail = tail_codes(band, temperature)
        print(f"dco fit: worst error {dco.residual * 1e6:.0f} ppm, lock band {band} at fine {fine:.2f}, "
              f"{dco.fine_lsb(band, fine, temperature) / 1e6:.3f} MHz a mean fine LSB, "
              f"{dco.coarse_step(band, fine, temperature) / 1e6:.2f} MHz a band")
        for other in TEMPERATURES:
            print(f"setting: tail code {tail_codes(band, other)} in the lock band {band} at {other:+.0f} C")
        for other in sorted(tail_codes.cold_temperatures):
            print(f"setting: tail code {tail_codes(MID_BAND, other)} at mid band at {other:+.0f} C")
        divider, cpu = measure_divider(environment, folder, temperature, band, int(round(fine)), tail)
        deck_cpu += cpu
        pushing, cpu = measure_pushing(environment, folder, temperature, band, int(round(fine)), tail)
        deck_cpu += cpu
        tdc, cpu = measure_tdc(environment, folder, temperature, sweep)
        deck_cpu += cpu
    finally:
        stop(sweep)
    blocks = Blocks(dco, divider, tdc, temperature)
    gain = dco.fine_lsb(band, fine, temperature) * REFERENCE_PERIOD / (F_TARGET * tdc.step)
    print(f"setting: TDC dither {dither_mode()} (register default), and on in every loop model run, "
          f"K {gain:.3f} codes a mean fine LSB")

    # DCO noise in the lock band at its calibrated tail code
    noise, noise_cpu, noise_error = budget_noise(), 0.0, None
    try:
        noise, level, noise_cpu = measure_noise(environment, folder, band, int(round(fine)), tail)
        emit("dco_noise_1mhz_dbc", level)
    except (ImportError, MeasurementError, subprocess.CalledProcessError, OSError) as error:
        print(f"model: DCO noise not measured: {error}", file=sys.stderr)
        noise_error = error
    print(f"setting: DCO noise white {noise.white:.4g} rad^2 Hz, flicker {noise.flicker:.4g} rad^2 Hz^2 "
          f"({noise.source})")

    # Cold start on the controller's twin, and the gains it measures and loads
    sequence_errors, gains, measured, loaded = [], None, None, None
    try:
        worst, locked_runs = cold_starts(blocks, noise, tail_codes)
        emit("cold_start_us", worst * 1e6)
        unmeasured = locked_runs[0].copy()
        measured = measured_loop(locked_runs[0], "loop gains")
        registers = measured.controller.registers
        gains = dataclasses.replace(GAINS, kp_num=registers.kp_num, ki_shift=registers.ki_shift)
        loaded = gain_spread(measured, [unmeasured] + locked_runs[1:], noise, seeds)
    except (MeasurementError, SequenceError, drift.HandoverError) as error:
        sequence_errors.append(f"cold start: {error}")
        print(f"model: cold start: {error}", file=sys.stderr)

    # Bandwidth, peaking and jitter in the measured gains
    # The chip runs in the gains its own measurement loads, never in the
    # register defaults, so with no measured gains nothing is given here.
    swept = {}
    if gains is not None:
        model = LoopModel(blocks, gains, measured=True)
        print(f"setting: Kp {gains.kp_num}/64, Ki 2^-{gains.ki_shift} as measured and loaded, "
              f"against defaults Kp {GAINS.kp_num}/64, Ki 2^-{GAINS.ki_shift}")
        locked = locked_state(model, band, fine, noise)
        frequencies, responses, spreads = tone_sweep(model, locked, noise)
        bandwidth, peaking = bandwidth_and_peaking(frequencies, responses)
        print(f"lock point {temperature:+.0f} C, code {fine:.2f}: {bandwidth / 1e6:.3f} MHz, {peaking:.2f} dB")

        # Bandwidth and peaking after the die's temperature moves in lock
        # Each row takes the worst of the lock point and the full sweeps after
        # the move, never of the screen.
        moving = time.process_time()
        try:
            cases = {"lock point": (bandwidth / 1e6, peaking),
                     **temperature_moves(model, gains, locked, band, fine, noise)}
            (narrow, worst_bandwidth), (peaked, worst_peaking) = loop_worst(cases, loop_limits())
            print(f"bandwidth: {worst_bandwidth:.3f} MHz at {narrow}, least margin of {len(cases)} full sweeps")
            print(f"peaking: {worst_peaking:.2f} dB at {peaked}, highest of {len(cases)} full sweeps")
            emit("bandwidth_mhz", worst_bandwidth)
            emit("peaking_db", worst_peaking)
        except MeasurementError as error:
            sequence_errors.append(f"temperature move: {error}")
            print(f"model: temperature move: {error}", file=sys.stderr)
        print(f"move: {time.process_time() - moving:.1f} CPU-s")
        if loaded is not None:
            spread_bandwidths(blocks, band, fine, noise, loaded)
        if environment.get(TDC_DRAWS):
            sequence_errors += draw_loops(blocks, noise, tail_codes, band, fine,
                                          tdc_draws(environment[TDC_DRAWS]))

        # Integrated jitter, an estimate from simulated sensitivities and device noise
        output, quantisation, ones = jitter_run(model, locked, noise)
        print(f"jitter run at lock fraction {fine % 1:.2f}: codes {np.bincount(ones, minlength=9).tolist()}")
        grid, curves = by_source(frequencies, responses, spreads, noise, output, quantisation)
        low, high = JITTER_BAND
        jitter = integrated_rms(grid, curves["total"], low, high) / (2 * np.pi * F_TARGET)
        for name in ("DCO", "TDC quantisation"):
            share = integrated_rms(grid, curves[name], low, high) / (2 * np.pi * F_TARGET)
            print(f"jitter from {name}: {share * 1e12:.3f} ps rms (estimate)")
        plot(folder / "phase_noise.png", grid, curves, corner, jitter, noise.source)
        undithered, _, _ = jitter_run(model, locked, noise, dither=False)
        print(f"jitter with the TDC dither off: "
              f"{integrated_jitter(undithered, REFERENCE_PERIOD, low, high, JITTER_SEGMENT) * 1e12:.3f} ps rms "
              "(estimate, not a figure)")
        if corner in JITTER_CORNERS and noise_error is None:
            swept = fraction_sweep(blocks, gains, noise)

    # Integrated jitter while the gain is measured, in the gains then in force
    measuring = {}
    try:
        measuring = measuring_jitter(blocks, noise, LOCK_FRACTIONS if corner in JITTER_CORNERS else ())
    except MeasurementError as error:
        sequence_errors.append(f"jitter while measuring: {error}")
        print(f"model: jitter while measuring: {error}", file=sys.stderr)
    emit("release_edge_ns", divider.release_delay * 1e9)

    # Resume and the temperature ramp, on the controller's twin
    if measured is not None:
        try:
            emit("resume_us", resumes(blocks, measured, pushing) * 1e6)
        except (MeasurementError, SequenceError, drift.HandoverError) as error:
            sequence_errors.append(f"resume: {error}")
            print(f"model: resume: {error}", file=sys.stderr)
    try:
        emit("ramp_drops", temperature_ramps(blocks, noise, band, fine, tail_codes))
    except (MeasurementError, SequenceError, drift.HandoverError) as error:
        sequence_errors.append(f"temperature ramp: {error}")
        print(f"model: temperature ramp: {error}", file=sys.stderr)
    own_cpu = time.process_time() - started
    emit("cpu_s", deck_cpu + tail_codes.cpu + noise_cpu + own_cpu)
    print(f"cpu: decks {deck_cpu:.1f} s, tail calibration {tail_codes.cpu:.1f} s "
          f"({len(tail_codes.found)} decks), noise {noise_cpu:.1f} s, model {own_cpu:.1f} s")
    if noise_error is not None:
        raise MeasurementError(f"the DCO noise could not be measured ({noise_error}), so jitter is not given")
    if measuring:
        cycles = parameters.measure_cycles
        print(f"jitter while measuring the gain, Kp {measurement_gains().kp_num}/64, "
              f"Ki 2^-{measurement_gains().ki_shift}, {cycles} cycles ({cycles * REFERENCE_PERIOD * 1e6:.1f} us): "
              f"{max(measuring.values()) * 1e12:.3f} ps rms, worst of {len(measuring)} lock fractions (estimate)")
        emit("jitter_measuring_ps", max(measuring.values()) * 1e12)
    if gains is not None:
        print(f"jitter at lock fraction {fine % 1:.2f}, all sources: {jitter * 1e12:.3f} ps rms (estimate)")
        if corner in JITTER_CORNERS:
            emit("jitter_ps", max([jitter] + list(swept.values())) * 1e12)
        else:
            print(f"jitter: not a figure here, the jitter row is judged at {' and '.join(JITTER_CORNERS)}")
    if sequence_errors:
        raise MeasurementError("; ".join(sequence_errors))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, FitError, subprocess.CalledProcessError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
