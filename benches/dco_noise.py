# ----------------------------------------------------------------------------
# dco_noise.py -- DCO phase noise from kicks and .noise
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.cosim.deck import CODE_LINES, start_levels
from benches.model import finish, launch, ngspice, save_line, stop as stop_deck
from benches.tail_cal import calibrate_tail
from measure.isf import device_density, flicker_sum, kick_shifts, read_noise_raw, sample_cycle
from measure.waveform import MeasurementError, read_table
from model.phase_noise import (BOLTZMANN, GRID, DcoNoise, Source, combine, gamma_dc, gamma_rms,
                               phase_noise_dbc, q_max, resonator_phase_noise, scaled_to, uniform)
from model.resonator import (F_DCO, K_DCO, L1_DCO, L2_DCO, QCOIL_DCO, XI_DCO, Coil, Tank,
                             Transformer, alpha, equivalent, tank_for_mode)

# ---------------------------------------------------------------- setting
F_CARRIER     = 3.2e9
BAND          = 13
FINE          = 22
START_KICK    = 1e-9
SETTLE        = 15e-9       # earliest kick
SAMPLE_CYCLES = 4           # settled cycles that give the period and the bias points
STEPS         = 100         # a DCO cycle, trap's own phase error cancels against the reference run

# ---------------------------------------------------------------- kicks
PHASES        = {"p1": 24, "tail": 12}
# 4 fC is 0.4 % of the 0.98 pC primary charge (standalone run at ss, schematic)
KICK_CHARGE   = {"p1": 4e-15, "tail": 8e-15}
KICK_WIDTH    = 8e-12       # sigma of the Gaussian
KICK_CYCLES   = 10          # between kicks
RECOVERY      = 1e-9        # edges left out of the fit after a kick
FIT_START     = 10e-9

# ---------------------------------------------------------------- .noise
F_LOW         = 1e6         # flicker read here
NOISE_POINTS  = 24
HELD          = ["p1", "p2", "s1", "s2", "tail"]
PAIR          = ("xcore.xm1", "xcore.xm2")
TANK_POINTS   = 5
PUSH_CURRENT  = {"tail": 50e-6, "vg": 1e-6}     # DC, for the pushing of each node

# ---------------------------------------------------------------- cross-check
TARGET_SWING  = 0.67        # V, differential peak the amplitude calibration aims at
GAMMA_CHANNEL = 1.0         # gamma of eq. 21, taken as 1 for short channels


# ---------------------------------------------------------------- decks

def header(title, environment):
    return [
        title,
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        "vsupply vdd 0 {vdd}",
    ]


def code_sources(band, fine, tail):
    levels = start_levels(band, fine, tail)
    lines = []
    for line in CODE_LINES + ["bias_en", "dco_en"]:
        lines.append(f"v_{line} s_{line} 0 {'{vdd}' if levels[line] else '0'}")
        lines.append(f"r_{line} s_{line} {line} 2k")
    lines += ["v_tail_fast s_tail_fast 0 0", "r_tail_fast s_tail_fast tail_fast 2k"]
    return lines


def wrapped(head, nodes, tail):
    lines = [head]
    for start in range(0, len(nodes), 8):
        lines.append("+ " + " ".join(nodes[start:start + 8]))
    return lines + [f"+ {tail}"]


def oscillator():
    """The oscillator of the clock path, with the buffer's input as its load."""
    coarse = [line for line in CODE_LINES if line.startswith("coarse")]
    fine = [line for line in CODE_LINES if line.startswith("fine")]
    tail = [line for line in CODE_LINES if line.startswith("tail")]
    return [
        "xbias    iref_tail iref_cml vg bias_en vdd 0 bias",
        "cw_vg    vg        0 5f",
        "cw_itail iref_tail 0 5f",
        "cw_icml  iref_cml  0 5f",
        "xxfmr    p1 vdd p2 s1 vg s2 0 xfmr",
        "xcore    p1 p2 s1 s2 tail 0 dco_core",
        *wrapped("xcoarse  p1 p2 s1 s2", coarse, "vdd 0 coarse_bank"),
        *wrapped("xfine    p1 p2", fine, "vdd 0 fine_bank"),
        *wrapped("xtail    tail iref_tail dco_en tail_fast", tail, "0 tail_dac"),
        "cw_tail  tail 0 10f",
        "xcml     p1 p2 cml_p cml_n iref_cml dco_en vdd 0 cml_buffer",
        "* route and the converter's coupled gate",
        "cw_cmlp  cml_p 0 15f",
        "cw_cmln  cml_n 0 15f",
        "* the swing detector loads the primary as in the chip",
        "xamp     p1 p2 dco_en amp_ok vdd 0 amp_detect",
        "cw_amp   amp_ok 0 10f",
    ]


def kick_train(name, node, kicks):
    """Gaussian charge kicks into node from a behavioural source.

    Smooth pulses set no breakpoints, so the kicked run keeps close to the
    time steps of its unkicked reference.
    """
    peak = 1 / (KICK_WIDTH * math.sqrt(2 * math.pi))
    terms = [f"{charge * peak:.6e}*exp(-0.5*((time-{time:.6e})/{KICK_WIDTH:.3e})^2)"
             for time, charge in kicks]
    lines = [f"{name} 0 {node} i = 0"]
    lines += [f"+ + {term}" for term in terms]
    return lines


def transient(period, stop, saved, table):
    step = period / STEPS
    return [
        ".options method=trap klu",
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        save_line(saved),
        "run",
        f"wrdata {table} {' '.join(saved)}",
        "shell cp /proc/$$/stat ngspice_stat.txt",
        ".endc",
        ".end",
        "",
    ]


def start_kick():
    return [f"ikick p1 p2 pulse(0 200u {START_KICK:.4e} 20p 20p 30p 1)"]


def settle_deck(environment, setting, period_guess, push=None, table="settle.txt"):
    """Settled cycles, with push = (node, current) a DC current into that node."""
    stop = SETTLE + SAMPLE_CYCLES * period_guess
    saved = ["v(p1)", "v(p2)", "v(s1)", "v(s2)", "v(tail)", "v(vg)"]
    extra = [f"ipush 0 {push[0]} dc {push[1]:.4e}"] if push else []
    return "\n".join(header("foscholder DCO settled cycles for the noise bias points", environment)
                     + code_sources(*setting) + oscillator() + start_kick() + extra
                     + transient(period_guess, stop, saved, table))


def isf_deck(environment, setting, period, kicks, stop, scale, table):
    """The kicked run, or with scale 0 its unkicked reference with the same sources."""
    lines = header("foscholder DCO charge kicks for the impulse sensitivity", environment)
    lines += code_sources(*setting) + oscillator() + start_kick()
    for node in KICK_CHARGE:
        lines += kick_train(f"bk_{node}", node, [(time, charge * scale) for time, where, charge in kicks
                                                 if where == node])
    return "\n".join(lines + transient(period, stop, ["v(p1)-v(p2)"], table))


def noise_deck(environment, setting, points, frequency):
    """The pair's and the tail's noise currents with every pair terminal held.

    Each hold source reads the current into its node through a unit
    transresistance. KLU is left off because it breaks .noise.
    """
    lines = header("foscholder DCO noise sources at the bias points of one cycle", environment)
    lines += code_sources(*setting) + oscillator()
    for node in HELD:
        lines += [f"vh_{node} {node} 0 dc {points[0][node]:.6f} ac 1",
                  f"hs_{node} sense_{node} 0 vh_{node} 1"]
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    plot = 1
    for index, point in enumerate(points):
        for node in HELD:
            lines.append(f"alter vh_{node} dc = {point[node]:.6f}")
        for output in ("p1", "tail"):
            lines += [f"noise v(sense_{output}) vh_{output} lin 2 {F_LOW:.4e} {frequency:.6e} 1",
                      f"setplot noise{plot}",
                      f"write noise_{output}_{index:02d}.raw all"]
            plot += 2
    lines += ["shell cp /proc/$$/stat ngspice_stat.txt", ".endc", ".end", ""]
    return "\n".join(lines)


def gate_bias_deck(environment, setting, level, frequency):
    """Noise current into the pair's gate bias, held at its running level.

    Below the carrier the secondary is a short, so vg, s1 and s2 move
    together and the current into vg alone is the Norton noise of the node.
    """
    lines = header("foscholder DCO gate bias noise", environment)
    lines += code_sources(*setting) + oscillator()
    lines += [f"vh_vg vg 0 dc {level:.6f} ac 1", "hs_vg sense_vg 0 vh_vg 1"]
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"noise v(sense_vg) vh_vg lin 2 {F_LOW:.4e} {frequency:.6e} 1",
              "setplot noise1", "write noise_vg.raw all",
              "shell cp /proc/$$/stat ngspice_stat.txt", ".endc", ".end", ""]
    return "\n".join(lines)


def tank_deck(environment, setting, frequency):
    """Thermal noise of the tank's losses as a current across the primary.

    The tail node is held at vdd, so the pair is off and its noise is left
    out. The input-referred noise of the unit current across p1 and p2 is
    then the tank's own Norton noise, 4 kT Re(Y11).
    """
    lines = header("foscholder DCO tank loss noise with the pair off", environment)
    lines += code_sources(*setting) + oscillator()
    lines += ["vh_tail tail 0 {vdd}", "iunit p2 p1 dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"noise v(p1,p2) iunit lin {TANK_POINTS} {0.9 * frequency:.6e} {1.1 * frequency:.6e} 1",
              "setplot noise1", "write noise_tank.raw all",
              "shell cp /proc/$$/stat ngspice_stat.txt", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs

def side_by_side(folder, decks):
    """Run decks, a dict of name and text, at once; their CPU time in all.

    Each deck writes its own table, which is read once all have ended.
    """
    processes = {}
    try:
        for name, text in decks.items():
            processes[name] = launch(folder, name, text)
        return sum(finish(folder, name, process) for name, process in processes.items())
    finally:
        for process in processes.values():
            stop_deck(process)


# ---------------------------------------------------------------- plan

def kick_plan(reference, period, first):
    """Kicks at evenly spread phases, the nodes taking turns.

    Returns (time, node, charge) in time order. reference is a rising zero
    crossing of v(p1) - v(p2), first the earliest time a kick may take.
    """
    order = []
    for node, count in PHASES.items():
        order += [(index / count, node) for index in range(count)]
    order.sort(key=lambda item: (item[0], item[1] != "p1"))
    cycle = math.ceil((first - reference) / period)
    kicks = []
    for number, (fraction, node) in enumerate(order):
        time = reference + (cycle + number * KICK_CYCLES + fraction + 0.5 / PHASES[node]) * period
        kicks.append((time, node, KICK_CHARGE[node]))
    return kicks


# ---------------------------------------------------------------- sources

def shifted(phases, values, offset):
    """values(phase + offset) on the grid, from periodic samples."""
    return uniform(np.asarray(phases) - offset, values)


def bias_points(folder, name="settle.txt"):
    table = read_table(folder / name)
    stop = table["time"][-1]
    phases = 2 * math.pi * (np.arange(NOISE_POINTS) + 0.5) / NOISE_POINTS
    columns = [f"v({node})" for node in HELD]
    period, reference, samples = sample_cycle(table, columns, phases, SETTLE - 2e-9, stop)
    window = table["time"] > stop - SAMPLE_CYCLES * period
    differential = table["v(p1)"][window] - table["v(p2)"][window]
    amplitude = 0.5 * (np.max(differential) - np.min(differential))
    points = [{node: sample[f"v({node})"] for node in HELD} for sample in samples]
    return period, reference, amplitude, phases, points


def left_out(label, tables):
    """Name the devices whose channel noise ngspice gave as non-finite in any of tables."""
    devices = sorted({device.split(".m")[0] for table in tables for device in table.left_out})
    if devices:
        print(f"noise: {label}: ngspice gave no finite channel noise for {len(devices)} devices at Vds = 0, "
              f"left out of the totals ({', '.join(devices[:4])}{', ...' if len(devices) > 4 else ''})")


def pair_and_tail(folder):
    """Densities of M1 and of the tail current at each bias point.

    Returns arrays of white near the carrier, white near DC and the 1/f K,
    for M1 (read at p1) and for the tail (read at tail, less the pair).
    """
    m1 = {"white": [], "low_white": [], "flicker": []}
    tail = {"white": [], "low_white": [], "flicker": []}
    tables = []
    for index in range(NOISE_POINTS):
        at_p1 = read_noise_raw(folder / f"noise_p1_{index:02d}.raw")
        at_tail = read_noise_raw(folder / f"noise_tail_{index:02d}.raw")
        tables += [at_p1, at_tail]
        for vectors in (at_p1, at_tail):
            if len(vectors.get("frequency", [])) != 2 or "onoise_spectrum" not in vectors:
                raise MeasurementError(f"noise table {index} lacks its two frequencies")
        whole, flicker = device_density(at_p1, PAIR[0])
        m1["white"].append(whole[1] - flicker[1])
        m1["low_white"].append(whole[0] - flicker[0])
        m1["flicker"].append(flicker[0] * F_LOW)

        total = at_tail["onoise_spectrum"] ** 2
        for device in PAIR:
            total = total - device_density(at_tail, device)[0]
        flicker = flicker_sum(at_tail, exclude=PAIR)
        tail["white"].append(total[1] - flicker[1])
        tail["low_white"].append(total[0] - flicker[0])
        tail["flicker"].append(flicker[0] * F_LOW)
    left_out("pair and tail", tables)
    return ({key: np.clip(values, 0, None) for key, values in m1.items()},
            {key: np.clip(values, 0, None) for key, values in tail.items()})


def tank_density(folder, frequency):
    vectors = read_noise_raw(folder / "noise_tank.raw")
    if "inoise_spectrum" not in vectors or "frequency" not in vectors:
        raise MeasurementError("the tank noise table has no input-referred noise")
    left_out("tank", [vectors])
    return float(np.interp(frequency, vectors["frequency"], vectors["inoise_spectrum"] ** 2))


def gate_bias_source(folder, pushing):
    """The gate bias, which reaches the phase only through its pushing.

    vg sits behind 1.9 pF, so only its noise well below the carrier moves
    the phase, through the DC pushing measured with a current into vg.
    """
    vectors = read_noise_raw(folder / "noise_vg.raw")
    if len(vectors.get("frequency", [])) != 2 or "onoise_spectrum" not in vectors:
        raise MeasurementError("the gate bias noise table lacks its two frequencies")
    left_out("gate bias", [vectors])
    flicker = flicker_sum(vectors)
    low_white = max(vectors["onoise_spectrum"][0] ** 2 - flicker[0], 0.0)
    grid = 2 * math.pi * np.arange(GRID) / GRID
    return Source("gate bias", grid, np.full(GRID, 2 * math.pi * pushing), np.zeros(GRID),
                  np.full(GRID, flicker[0] * F_LOW), np.full(GRID, low_white))


def noise_sources(fit_phases, sensitivity, bias_phases, m1, tail, tank):
    """The pair, the tail and the tank as sources on one phase grid.

    sensitivity maps a node to dphi/dq at its kick phases. The circuit is
    symmetric, so p2 and M2 are p1 and M1 half a cycle on.
    """
    grid = 2 * math.pi * np.arange(GRID) / GRID
    p1 = uniform(fit_phases["p1"], sensitivity["p1"])
    p2 = shifted(fit_phases["p1"], sensitivity["p1"], math.pi)
    node_tail = uniform(fit_phases["tail"], sensitivity["tail"])

    def on_grid(densities, offset=0.0):
        return np.clip(shifted(bias_phases, np.sqrt(densities), offset), 0, None) ** 2

    sources = [Source("tank", grid, p1 - p2, np.full(GRID, tank), np.zeros(GRID))]
    for name, drain, offset in (("pair M1", p1, 0.0), ("pair M2", p2, math.pi)):
        sources.append(Source(name, grid, node_tail - drain, on_grid(m1["white"], offset),
                              on_grid(m1["flicker"], offset), on_grid(m1["low_white"], offset)))
    sources.append(Source("tail", grid, -node_tail, on_grid(tail["white"]), on_grid(tail["flicker"]),
                          on_grid(tail["low_white"])))
    return sources, p1 - p2


# ---------------------------------------------------------------- measurement

def measure_dco_noise(environment, folder, band, fine, tail):
    """White and flicker FM of the DCO at one setting, stated at the 3.2 GHz carrier."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setting = (band, fine, tail)
    if not all(isinstance(value, (int, np.integer)) for value in setting):
        raise MeasurementError(f"band, fine and tail codes must be integers, got {setting}")
    temperature = float(environment.get("SIGNOFF_TEMP", 27)) + 273.15

    # Settled cycles
    cpu = ngspice(folder, "settle", settle_deck(environment, setting, 1 / F_CARRIER))
    period, reference, amplitude, bias_phases, points = bias_points(folder)
    frequency = 1 / period
    cpu += side_by_side(folder, {f"push_{node}": settle_deck(environment, setting, 1 / F_CARRIER,
                                                              (node, current), f"push_{node}.txt")
                                 for node, current in PUSH_CURRENT.items()})
    pushing_direct = {node: (1 / bias_points(folder, f"push_{node}.txt")[0] - frequency) / current
                      for node, current in PUSH_CURRENT.items()}
    print("pushing: " + ", ".join(f"{node} {value / 1e9:+.3f} MHz/mA"
                                  for node, value in pushing_direct.items()))
    settled = read_table(folder / "settle.txt")
    level = float(np.mean(settled["v(vg)"][settled["time"] > settled["time"][-1] - SAMPLE_CYCLES * period]))

    # Kicks
    kicks = kick_plan(reference, period, SETTLE)
    stop = kicks[-1][0] + KICK_CYCLES * period
    scales = {"isf_reference": 0.0, "isf": 1.0}
    cpu += side_by_side(folder, {name: isf_deck(environment, setting, period, kicks, stop, scale, f"{name}.txt")
                                 for name, scale in scales.items()})
    waves = []
    for name in scales:
        table = read_table(folder / f"{name}.txt")
        waves += [table["time"], table[[column for column in table if column != "time"][0]]]
    fit = kick_shifts(*waves[2:], *waves[:2], [kick[0] for kick in kicks], RECOVERY, FIT_START)
    fit_phases, sensitivity = {}, {}
    for node in PHASES:
        chosen = np.array([kick[1] == node for kick in kicks])
        charge = np.array([kick[2] for kick in kicks])[chosen]
        fit_phases[node] = fit.phases[chosen]
        sensitivity[node] = fit.phase_shifts[chosen] / charge

    # Sources
    cpu += ngspice(folder, "noise", noise_deck(environment, setting, points, frequency))
    cpu += ngspice(folder, "tank", tank_deck(environment, setting, frequency))
    cpu += ngspice(folder, "gate_bias", gate_bias_deck(environment, setting, level, frequency))
    m1, tail_density = pair_and_tail(folder)
    tank = tank_density(folder, frequency)
    sources, differential = noise_sources(fit_phases, sensitivity, bias_phases, m1, tail_density, tank)
    sources.append(gate_bias_source(folder, pushing_direct["vg"]))
    white, flicker, shares = combine(sources)
    white, flicker = scaled_to(white, flicker, frequency, F_CARRIER)
    shares = {name: scaled_to(*value, frequency, F_CARRIER) for name, value in shares.items()}

    # Sensitivities in Gamma units
    omega = 2 * math.pi * frequency
    capacitance = 1 / (omega ** 2 * alpha(XI_DCO, K_DCO, "lower") * L1_DCO)
    charge = q_max(capacitance, amplitude)
    grid = 2 * math.pi * np.arange(GRID) / GRID
    curves = {"primary": (grid, differential), "p1": (fit_phases["p1"], sensitivity["p1"]),
              "tail": (fit_phases["tail"], sensitivity["tail"])}
    gamma = {node: (gamma_rms(phases, values * charge), gamma_dc(phases, values * charge))
             for node, (phases, values) in curves.items()}
    pushing = gamma_dc(fit_phases["tail"], sensitivity["tail"]) / (2 * math.pi)
    result = DcoNoise(white=white, flicker=flicker, cpu_s=cpu, carrier=F_CARRIER,
                      frequency=frequency, amplitude=amplitude, q_max=charge, gamma=gamma,
                      pushing=pushing, pushing_direct=pushing_direct["tail"], shares=shares)
    report(result, fit, tank, temperature, environment)
    return result


def report(result, fit, tank, temperature, environment):
    qcoil = float(environment.get("SIGNOFF_QCOIL", QCOIL_DCO["ss"]))
    matched = tank_for_mode(Transformer(Coil.from_q(L1_DCO, QCOIL_DCO["tt"], F_DCO),
                                        Coil.from_q(L2_DCO, QCOIL_DCO["tt"], F_DCO), K_DCO),
                            XI_DCO, F_DCO, "lower")
    coils = Transformer(Coil.from_q(L1_DCO, qcoil, F_DCO), Coil.from_q(L2_DCO, qcoil, F_DCO), K_DCO)
    lower = equivalent(Tank(coils, matched.C1, matched.C2), "lower")
    omega = 2 * math.pi * result.frequency
    req = 4 * BOLTZMANN * temperature / tank
    q_simulated = omega * req / (omega ** 2 * lower.Leq)
    print("DCO phase noise, an estimate from simulated sensitivities (charge kicks) and device "
          ".noise at the bias points of one cycle (schematic)")
    print(f"  DCO at {result.frequency / 1e9:.4f} GHz, primary {result.amplitude:.3f} V peak, "
          f"q_max {result.q_max * 1e12:.3f} pC")
    print(f"  kicks: recovery time constant {fit.relaxation * 1e9:.2f} ns, "
          f"fit residual {fit.residual * 1e15:.2f} fs rms")
    for node, (rms, dc) in result.gamma.items():
        print(f"  Gamma {node:8s} rms {rms:.3f}  dc {dc:+.4f}")
    print(f"  tail pushing from the mean sensitivity {result.pushing / 1e9:+.2f} MHz/mA, "
          f"from {PUSH_CURRENT['tail'] * 1e6:.0f} uA of DC into the tail "
          f"{result.pushing_direct / 1e9:+.2f} MHz/mA")
    print(f"  tank loss {tank:.3e} A^2/Hz across the primary, Req {req:.0f} ohm, Q {q_simulated:.1f} "
          f"(resonator equation {lower.Req:.0f} ohm, Q {lower.Q:.1f} at qcoil {qcoil:g})")
    print(f"  {'source':9s} {'white':>11s} {'flicker':>11s}  L(1 MHz)")
    for name, (white, flicker) in result.shares.items():
        level = phase_noise_dbc(white, flicker, 1e6) if white + flicker > 0 else -math.inf
        print(f"  {name:9s} {white:11.3e} {flicker:11.3e}  {level:6.1f} dBc/Hz")
    resonator = [result.shares[name] for name in ("tank", "pair M1", "pair M2")]
    print(f"  tank and pair alone {phase_noise_dbc(*map(sum, zip(*resonator)), 1e6):.1f} dBc/Hz "
          f"at 1 MHz, the part that eq. 22 describes")
    print(f"  at {result.carrier / 1e9:.1f} GHz: S_phi = {result.white:.4e} / f^2 + "
          f"{result.flicker:.4e} / f^3 rad^2/Hz, 1/f^3 corner {result.flicker_corner / 1e3:.0f} kHz")
    print(f"  L(1 MHz) = {result.dbc(1e6):.1f} dBc/Hz (estimate)")
    checks = (("target swing, resonator Req and Q", TARGET_SWING, lower.Req, lower.Q),
              ("this swing, simulated Req and Q", result.amplitude, req, q_simulated))
    for label, amplitude, resistance, quality in checks:
        value = resonator_phase_noise(resistance, amplitude, 2 * math.pi * result.carrier, quality,
                                      temperature, 1e6, lower.Av21, GAMMA_CHANNEL)
        print(f"  eq. 22 ({label}, {amplitude:.2f} V): {value:.1f} dBc/Hz at 1 MHz")
    print(f"  cpu {result.cpu_s:.1f} CPU-s")


# ---------------------------------------------------------------- standalone

def run_folder_environment(run, folder):
    """The environment of a signoff run folder, deck or command bench alike."""
    run = Path(run)
    netlist = run / "cells.spice"
    if (run / "header.spice").exists():
        text = (run / "header.spice").read_text()
    elif (run / "run.sp").exists():
        deck = (run / "run.sp").read_text().splitlines()
        if ".include cells.spice" not in deck:
            raise MeasurementError(f"{run}/run.sp does not include cells.spice")
        text = "\n".join(deck[:deck.index(".include cells.spice")]) + "\n"
    else:
        raise MeasurementError(f"{run} holds neither header.spice nor run.sp")
    if not netlist.exists():
        raise MeasurementError(f"{run} holds no cells.spice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(text)
    (folder / "cells.spice").write_text(netlist.read_text())
    environment = {"SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] == ".temp":
            environment["SIGNOFF_TEMP"] = words[1]
        if len(words) == 3 and words[:2] == [".param", "qcoil"]:
            environment["SIGNOFF_QCOIL"] = words[2]
        if len(words) == 3 and words[:2] == [".param", "vdd"]:
            environment["SIGNOFF_VDD"] = words[2]
    if "SIGNOFF_TEMP" not in environment:
        raise MeasurementError(f"{run}: no .temp in the header")
    return environment


def plot(path, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = np.logspace(4, 8, 200)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogx(offsets, result.dbc(offsets), label="all sources")
    for name, (white, flicker) in result.shares.items():
        if white + flicker > 0:
            axis.semilogx(offsets, phase_noise_dbc(white, flicker, offsets), "--", linewidth=1, label=name)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"DCO phase noise at {result.carrier / 1e9:.1f} GHz, estimate (schematic)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(arguments):
    if "SIGNOFF_HEADER" in os.environ:
        environment = dict(os.environ)
        folder = Path(environment.get("SIGNOFF_DIR", ".")) / "dco_noise"
    elif len(arguments) == 1:
        folder = (Path("build/dco_noise") / Path(arguments[0]).resolve().name).resolve()
        environment = run_folder_environment(arguments[0], folder)
    else:
        print("usage: python3 -m benches.dco_noise RUN_FOLDER (a signoff run folder), "
              "or with SIGNOFF_HEADER and SIGNOFF_NETLIST set", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    tail, _ = calibrate_tail(environment, folder, BAND)
    print(f"setting: tail code {tail} in band {BAND} from the calibration deck")
    result = measure_dco_noise(environment, folder, BAND, FINE, tail)
    plot(folder / "phase_noise.png", result)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasurementError, subprocess.CalledProcessError, OSError, KeyError, ValueError) as error:
        print(f"dco_noise: {error}", file=sys.stderr)
        sys.exit(1)
