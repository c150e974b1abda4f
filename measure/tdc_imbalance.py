# ----------------------------------------------------------------------------
# tdc_imbalance.py -- record of the TDC under tap imbalance
# ----------------------------------------------------------------------------
import math
import re
import sys
import tomllib
from pathlib import Path

from measure.waveform import MeasurementError, spice_number

FIGURES  = ("step_ps", "inl_lsb", "offset_ps")
RUN_LINE = re.compile(r"\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C")
LIMITS   = Path(__file__).resolve().parents[1] / "signoff" / "foscholder.limits.toml"


# ---------------------------------------------------------------- run files

def deck_parameter(text, name):
    """Value of the last definition of a parameter in a deck, which ngspice uses."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasurementError(f"the deck does not set {name}")
    return spice_number(found[-1])


def run_conditions(text):
    """Corner, supply (V) and temperature (C) from the first line of a run's deck."""
    match = RUN_LINE.match(text)
    if match is None:
        raise MeasurementError("the deck does not begin with its corner line")
    return match[1], float(match[2]), float(match[3])


def run_figures(text):
    """Step, INL and zero that the tdc bench's script printed, each exactly once."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"the run gives {name} {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} = {found[0]} is not finite")
        figures[name] = value
    return figures


def tdc_netlist(text):
    """'schematic' when the tdc subcircuit is built of the schematic's cells, else 'extracted'."""
    match = re.search(r"^\.subckt\s+tdc\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise MeasurementError("the netlist holds no tdc subcircuit")
    for line in match[0].splitlines()[1:]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1].lower().startswith("tdc_"):
            return "schematic"
    return "extracted"


def read_run(folder):
    """Imbalance, sweep, conditions, netlist and figures of one signoff sim run of the tdc bench."""
    folder = Path(folder)
    decks = sorted(folder.glob("spec/tdc/*/run.sp"))
    if len(decks) != 1:
        raise MeasurementError(f"{folder} holds {len(decks)} tdc bench runs, not one")
    run = decks[0].parent
    try:
        deck = decks[0].read_text()
        printed = (run / "post.log").read_text(errors="replace")
        cells = (run / "cells.spice").read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{run}: {error}") from error
    try:
        return {"folder": str(folder),
                "imbalance": deck_parameter(deck, "imbalance"),
                "sweep": (deck_parameter(deck, "start"), deck_parameter(deck, "cycles")),
                "conditions": run_conditions(deck),
                "netlist": tdc_netlist(cells),
                **run_figures(printed)}
    except MeasurementError as error:
        raise MeasurementError(f"{run}: {error}") from None


def step_limit(path=LIMITS):
    """Largest TDC step (ps) that the locked row tdc_step allows."""
    try:
        specs = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return float(specs["tdc_step"]["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: no tdc_step limit ({error!r})") from error


# ---------------------------------------------------------------- record

def _label(imbalance):
    return f"{imbalance * 1e15:+g}" if imbalance else "0"


def _same(runs, key, words):
    if len({repr(run[key]) for run in runs}) != 1:
        raise MeasurementError(f"the runs differ in their {words}")
    return runs[0][key]


def _taps(imbalance):
    if imbalance > 0:
        return "ft0 to ft7"
    if imbalance < 0:
        return "rt0 to rt7"
    return "none"


def imbalance_record(runs, name, limit):
    """reStructuredText record of the runs, ordered from the most reference-tap load up."""
    runs = sorted(runs, key=lambda run: run["imbalance"])
    values = [run["imbalance"] for run in runs]
    if len(set(values)) != len(values):
        raise MeasurementError("two runs have the same imbalance")
    if values.count(0.0) != 1 or values[0] >= 0 or values[-1] <= 0:
        raise MeasurementError("the record needs a run without added load and one with each sign")
    corner, supply, temperature = _same(runs, "conditions", "corner")
    start, cycles = _same(runs, "sweep", "sweep")
    netlist = _same(runs, "netlist", "netlist")
    balanced = runs[values.index(0.0)]
    loaded = [run for run in runs if run is not balanced]

    title = f"TDC step and zero under tap imbalance at {corner}"
    design = ("the TDC's schematic (spice/tdc.sp with its estimated wire loads)" if netlist == "schematic"
              else "the TDC's extracted layout")
    added = " and ".join(f"{abs(run['imbalance']) * 1e15:g} fF on every "
                         f"{'feedback' if run['imbalance'] > 0 else 'reference'} tap ({_taps(run['imbalance'])})"
                         for run in loaded)
    step_moves = " and ".join(f"{run['step_ps'] - balanced['step_ps']:+.3f}" for run in loaded)
    zero_moves = " and ".join(f"{run['offset_ps'] - balanced['offset_ps']:+.2f}" for run in loaded)
    over = [f"{_label(run['imbalance'])} fF" for run in runs if run["step_ps"] > limit]
    verdict = (f"the runs at {' and '.join(over)} exceed it" if over else "every run meets it")
    folders = [run["folder"] for run in runs]
    lines = [
        ".. " + "-" * 76,
        f".. {name} -- TDC step and zero under tap imbalance",
        ".. " + "-" * 76,
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "This file is generated by ``make tdc-imbalance`` (measure/tdc_imbalance.py) and must not be edited. "
        f"The target runs the tdc bench at {corner} ({supply:g} V, {temperature:g} °C) on {design}, "
        f"once without added load and once each with {added}, set by the deck parameter imbalance. "
        f"Each run reads the {cycles:g} points of its 2 ps grid after {start * 1e12:g} ps of source error. "
        f"The figures come from {', '.join(folders[:-1])} and {folders[-1]}.",
        "",
        "The table gives each run's step, INL and zero (the threshold between codes 3 and 4).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Imbalance (fF)",
        "     - Taps loaded",
        "     - Step (ps)",
        "     - INL (LSB)",
        "     - Zero (ps)",
    ]
    for run in runs:
        lines += [f"   * - {_label(run['imbalance'])}",
                  f"     - {_taps(run['imbalance'])}",
                  f"     - {run['step_ps']:.3f}",
                  f"     - {run['inl_lsb']:.3f}",
                  f"     - {run['offset_ps']:.2f}"]
    lines += ["",
              f"Against the run without added load, the step moves {step_moves} ps and the zero "
              f"{zero_moves} ps, in the order of the table. The step limit at {corner} is {limit:g} ps, "
              f"and {verdict}.",
              ""]
    return "\n".join(lines)


def main(arguments):
    """Write the record: output file, then the signoff sim folder of every run."""
    if len(arguments) < 2:
        raise MeasurementError("usage: python3 -m measure.tdc_imbalance OUTPUT RUN_FOLDER...")
    output = Path(arguments[0])
    runs = [read_run(folder) for folder in arguments[1:]]
    record = imbalance_record(runs, output.name, step_limit())
    output.write_text(record)
    for run in sorted(runs, key=lambda run: run["imbalance"]):
        print(f"imbalance {_label(run['imbalance'])} fF: step {run['step_ps']:.3f} ps, "
              f"INL {run['inl_lsb']:.3f} LSB, zero {run['offset_ps']:.2f} ps")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print(f"tdc imbalance record: {error}", file=sys.stderr)
        sys.exit(1)
