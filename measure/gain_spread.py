# ----------------------------------------------------------------------------
# gain_spread.py -- record of the loaded gains' spread over seeds
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from measure.waveform import MeasurementError

CORNERS     = ("tt", "ss", "ff")
TARGET_PCT  = 5.0              # Kp spread at ff that the measurement's count is chosen for
TITLE       = "Spread of the loaded loop gains over seeds"
NUMBER      = r"(-?\d+(?:\.\d+)?)"
# Each line that the record reads: the start that finds it, and its whole form.
LINES = {
    "setting":  ("setting: gain measurement ",
                 rf"setting: gain measurement over (\d+) cycles, {NUMBER} us, Kp target (\d+), "
                 rf"spread over (\d+) seeds"),
    "kp":       ("gain spread: Kp ",
                 rf"gain spread: Kp (\d+)/64, {NUMBER}/64, (\d+)/64 \(min, median, max\) over (\d+) seeds, "
                 rf"{NUMBER} % rms of the mean; (Ki 2\^-\d+ in \d+(?:, Ki 2\^-\d+ in \d+)*)"),
    "register": ("gain spread: gain register",
                 rf"gain spread: gain register (\d+), {NUMBER}, (\d+) \(min, median, max\), "
                 rf"{NUMBER} % rms of the mean"),
    "seeds":    ("gain spread: Kp/64",
                 r"gain spread: Kp/64 and Ki shift by seed((?: \d+/\d+)+)"),
    "lowest":   ("gain spread: lowest",
                 rf"gain spread: lowest Kp (\d+)/64, Ki 2\^-(\d+): bandwidth {NUMBER} MHz, "
                 rf"peaking {NUMBER} dB \(not a figure\)"),
    "highest":  ("gain spread: highest",
                 rf"gain spread: highest Kp (\d+)/64, Ki 2\^-(\d+): bandwidth {NUMBER} MHz, "
                 rf"peaking {NUMBER} dB \(not a figure\)"),
}
FIGURES = ("bandwidth_mhz", "peaking_db")


# ---------------------------------------------------------------- one log

def only_match(text, name):
    """The one line of text that LINES[name] matches whole."""
    start, pattern = LINES[name]
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(start)]
    matches = [re.fullmatch(pattern, line) for line in lines]
    if any(match is None for match in matches):
        bad = next(line for line, match in zip(lines, matches) if match is None)
        raise MeasurementError(f"unparsed line: {bad!r}")
    if len(matches) != 1:
        raise MeasurementError(f"the log gives the {name} line {len(matches)} times, not once")
    return matches[0]


def own_figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the log gives {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} = {found[0]} is not a number") from None


def read_log(text):
    """Count, target and spread of the loaded gains that one model bench log prints."""
    setting = only_match(text, "setting")
    kp = only_match(text, "kp")
    register = only_match(text, "register")
    by_seed = [tuple(int(part) for part in pair.split("/")) for pair in only_match(text, "seeds")[1].split()]
    seeds = int(setting[4])
    if int(kp[4]) != seeds or len(by_seed) != seeds:
        raise MeasurementError(f"{seeds} seeds set, {kp[4]} in the Kp line and {len(by_seed)} listed")
    kps = sorted(value for value, _ in by_seed)
    if (kps[0], kps[-1]) != (int(kp[1]), int(kp[3])):
        raise MeasurementError(f"the seeds' Kp run {kps[0]} to {kps[-1]}, the Kp line {kp[1]} to {kp[3]}")
    result = {
        "cycles": int(setting[1]), "length_us": float(setting[2]), "kp_target": int(setting[3]),
        "seeds": seeds,
        "kp": (int(kp[1]), float(kp[2]), int(kp[3])), "kp_rms_pct": float(kp[5]), "ki": kp[6],
        "gain": (int(register[1]), float(register[2]), int(register[3])),
        "gain_rms_pct": float(register[4]),
    }
    for name in ("lowest", "highest"):
        match = only_match(text, name)
        result[name] = (int(match[1]), int(match[2]), float(match[3]), float(match[4]))
    for name in FIGURES:
        result[name] = own_figure(text, name)
    return result


# ---------------------------------------------------------------- record

def worst_corner(results, key):
    """Corner with the largest value of key, and that value."""
    if not results:
        raise MeasurementError("no corner to take the worst of")
    corner = max(results, key=lambda name: results[name][key])
    return corner, results[corner][key]


def spread_record(results, sources, seeds):
    """reStructuredText of the spread at each corner, from read_log results by corner."""
    missing = [corner for corner in CORNERS if corner not in results]
    if missing:
        raise MeasurementError(f"no log for the corners {', '.join(missing)}")
    for corner in CORNERS:
        if results[corner]["seeds"] != seeds:
            raise MeasurementError(f"{corner} ran {results[corner]['seeds']} seeds, not {seeds}")
    settings = {(result["cycles"], result["kp_target"]) for result in results.values()}
    if len(settings) != 1:
        raise MeasurementError(f"the corners ran different counts or Kp targets: {sorted(settings)}")
    cycles, target = settings.pop()
    length = results[CORNERS[0]]["length_us"]
    worst, worst_pct = worst_corner(results, "kp_rms_pct")
    at_ff = results["ff"]["kp_rms_pct"]
    verdict = "meets" if at_ff <= TARGET_PCT else "misses"
    lines = [
        ".. " + "-" * 76,
        ".. gain_spread.rst -- loaded loop gains over seeds at tt, ss and ff",
        ".. " + "-" * 76,
        "",
        "=" * len(TITLE),
        TITLE,
        "=" * len(TITLE),
        "",
        "This file is generated by ``make model-gain-spread`` (measure/gain_spread.py) and must not be edited. "
        f"The target runs the model bench at tt, ss and ff with {seeds} seeds. At each corner the controller's "
        "twin starts cold from eight start phases, and each seed continues one of the locked runs on DCO phase "
        "noise of its own, measures the loop gain and loads Kp and Ki. The first seed is the run that the "
        "bench's rows use. The blocks are those that the model bench measures at the corner, with the TDC "
        f"extracted and every other block on its schematic. The figures come from {sources}.",
        "",
        f"The measurement ran over {cycles} cycles ({length:.1f} us) with a Kp target of {target}. The "
        "following table gives the gain register (K in 2^-9 codes a cycle per fine LSB) and the loaded Kp as "
        "least, median and greatest, with their rms deviation over the seeds in percent of the mean.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Gain register",
        "     - Gain rms (%)",
        "     - Loaded Kp (/64)",
        "     - Kp rms (%)",
        "     - Ki",
    ]
    for corner in CORNERS:
        result = results[corner]
        least, median, greatest = result["gain"]
        low_kp, median_kp, high_kp = result["kp"]
        lines += [f"   * - {corner}",
                  f"     - {least} to {greatest}, median {median:g}",
                  f"     - {result['gain_rms_pct']:.1f}",
                  f"     - {low_kp} to {high_kp}, median {median_kp:g}",
                  f"     - {result['kp_rms_pct']:.1f}",
                  f"     - {result['ki']}"]
    lines += [
        "",
        "The next table gives the bandwidth and peaking of the loop model in the lowest and the highest Kp "
        "loaded, beside those of the bench's rows. They are readings of the spread, not figures of a row.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Rows' gains (MHz, dB)",
        "     - Lowest Kp (MHz, dB)",
        "     - Highest Kp (MHz, dB)",
    ]
    for corner in CORNERS:
        result = results[corner]
        cells = [f"{result['bandwidth_mhz']:.3f}, {result['peaking_db']:.2f}"]
        for name in ("lowest", "highest"):
            kp, ki, bandwidth, peaking = result[name]
            cells.append(f"{bandwidth:.3f}, {peaking:.2f} (Kp {kp}/64, Ki 2^-{ki})")
        lines += [f"   * - {corner}"] + [f"     - {cell}" for cell in cells]
    lines += [
        "",
        f"The count is chosen for a Kp spread of at most {TARGET_PCT:g} % rms at ff, which this run "
        f"{verdict} with {at_ff:.1f} %. The widest Kp spread is {worst_pct:.1f} % at {worst}.",
        "",
    ]
    return "\n".join(lines)


def main(arguments):
    """Write the record: output file, seed count, then CORNER=LOG for tt, ss and ff."""
    if len(arguments) < 3:
        raise MeasurementError("usage: python3 -m measure.gain_spread OUTPUT SEEDS CORNER=LOG ...")
    output = Path(arguments[0])
    if not arguments[1].isdigit():
        raise MeasurementError(f"seed count {arguments[1]!r} is not a number")
    seeds = int(arguments[1])
    results, paths = {}, []
    for argument in arguments[2:]:
        corner, _, path = argument.partition("=")
        if corner not in CORNERS or not path or corner in results:
            raise MeasurementError(f"{argument!r} is not CORNER=LOG for a new corner of {', '.join(CORNERS)}")
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error}") from error
        try:
            results[corner] = read_log(text)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
        paths.append(path)
    output.write_text(spread_record(results, ", ".join(paths), seeds))
    for corner in CORNERS:
        result = results[corner]
        print(f"{corner}: gain {result['gain'][0]} to {result['gain'][2]}, {result['gain_rms_pct']:.1f} % rms; "
              f"Kp {result['kp'][0]}/64 to {result['kp'][2]}/64, {result['kp_rms_pct']:.1f} % rms")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print(f"gain spread record: {error}", file=sys.stderr)
        sys.exit(1)
