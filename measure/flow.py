# ----------------------------------------------------------------------------
# flow.py -- violations, derate and slack from the flow's reports
# ----------------------------------------------------------------------------
import math
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from measure.waveform import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Slack in a path report and in the worst-slack line are rounded alike.
SLACK_TOLERANCE = 1e-3


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not finite")
    return value


def last_count(text, pattern, where):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise MeasurementError(f"{where}: no line matches {pattern!r}")
    return int(found[-1])


# ---------------------------------------------------------------- detailed routing

def route_drc_count(report, log):
    """Violations left by detailed routing, from its DRC report and its log."""
    listed = 0
    for line in report.splitlines():
        words = line.strip()
        if not words:
            continue
        if words.startswith("violation type:"):
            listed += 1
        elif not re.match(r"(srcs:|bbox\s*=|comment:|layer\b|type:)", words):
            raise MeasurementError(f"route DRC report: unparsed line {line!r}")

    # The log's last count is the end of the last iteration. It and the report
    # must agree, so a truncated report can't pass as a clean one.
    logged = last_count(log, r"Number of violations = (\d+)", "route log")
    if logged != listed:
        raise MeasurementError(f"route DRC report lists {listed} violations, the log {logged}")
    return listed


# ---------------------------------------------------------------- antennas

def antenna_count(report, log):
    """Nets that break the antenna rule after routing, from check_antennas."""
    logged = last_count(log, r"Found (\d+) net violations", "route log")
    listed = len(re.findall(r"^\s*Net:?\s+\S+", report, re.M))
    if listed != logged:
        raise MeasurementError(f"antenna report lists {listed} nets, the log {logged}")
    return logged


# ---------------------------------------------------------------- layout DRC

def layout_drc_count(lyrdb):
    """Markers in the report database of the flow's KLayout DRC."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise MeasurementError(f"layout DRC report: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise MeasurementError("layout DRC report: not a report database with categories and items")
    count = 0
    for item in items:
        if item.tag != "item" or item.find("category") is None:
            raise MeasurementError(f"layout DRC report: unparsed entry <{item.tag}>")
        multiplicity = item.findtext("multiplicity", "1")
        if not multiplicity.strip().isdigit():
            raise MeasurementError(f"layout DRC report: multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count


# ---------------------------------------------------------------- derate

def derate_pct(sdc):
    """The smaller of the early and the late derate, in per cent of the delay.

    A set_timing_derate line without a type covers cell and net delays. Both
    kinds must be derated both ways, or the figure is missing."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            raise MeasurementError(f"SDC: unparsed derate {line.strip()!r}")
        value = number(values[0], "SDC derate")
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if "-cell_check" in flags and not kinds:
            continue
        for side in sides:
            for kind in kinds or ["cell_delay", "net_delay"]:
                factors[side, kind] = value

    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell_delay", "net_delay")
               if (side, kind) not in factors]
    if missing:
        raise MeasurementError("SDC: no derate for " + ", ".join(missing))
    margins = []
    for (side, _), value in factors.items():
        margins.append(100 * (1 - value) if side == "early" else 100 * (value - 1))
    return min(margins)


# ---------------------------------------------------------------- one corner

@dataclass
class TimingPath:
    start: str
    end: str
    group: str
    kind: str
    slack: float


@dataclass
class Corner:
    name: str
    setup_ns: float
    hold_ns: float
    tns_ns: float
    electrical: dict
    unannotated: int
    paths: list = field(default_factory=list)

    def worst(self, kind):
        chosen = [path for path in self.paths if path.kind == kind]
        if not chosen:
            raise MeasurementError(f"{self.name}: no {kind} path reported")
        return min(chosen, key=lambda path: path.slack)


ELECTRICAL = ("max slew", "max cap")


def read_paths(text, where):
    paths = []
    for block in re.split(r"^Startpoint: ", text, flags=re.M)[1:]:
        start = block.split()[0]
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        group = re.search(r"^Path Group: (.+)$", block, re.M)
        kind = re.search(r"^Path Type: (max|min)$", block, re.M)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", block, re.M)
        if not (end and group and kind and slack):
            raise MeasurementError(f"{where}: unparsed path from {start}")
        paths.append(TimingPath(start, end.group(1), group.group(1).strip(),
                                "setup" if kind.group(1) == "max" else "hold",
                                number(slack.group(1), where)))
    return paths


def corner_timing(text, corner):
    """Worst setup and hold slack, electrical violations and worst paths of one corner."""
    where = f"timing at {corner}"
    if re.search(r"^\[ERROR", text, re.M):
        raise MeasurementError(f"{where}: the session reported an error")
    named = re.findall(r"^corner (\S+)$", text, re.M)
    if named != [corner]:
        raise MeasurementError(f"{where}: the log names corners {named}")

    def single(pattern):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise MeasurementError(f"{where}: {len(found)} lines match {pattern!r}")
        return found[0]

    setup = number(single(rf"^worst slack max ({NUMBER})$"), where)
    hold = number(single(rf"^worst slack min ({NUMBER})$"), where)
    tns = number(single(rf"^tns max ({NUMBER})$"), where)
    electrical = {name: int(single(rf"^{name} violation count (\d+)$")) for name in ELECTRICAL}
    unannotated = int(single(r"^Found (\d+) unannotated drivers\.$"))

    result = Corner(corner, setup, hold, tns, electrical, unannotated, read_paths(text, where))

    # The worst path of each kind must carry the worst slack, which catches a
    # report with setup and hold swapped or a path list cut short.
    for kind, worst in (("setup", setup), ("hold", hold)):
        if abs(result.worst(kind).slack - worst) > SLACK_TOLERANCE:
            raise MeasurementError(f"{where}: worst {kind} path {result.worst(kind).slack} "
                                   f"against worst slack {worst}")
    return result


def distinct_paths(paths, count):
    """The worst paths, one for each group of start registers."""
    seen, chosen = set(), []
    for path in sorted(paths, key=lambda path: path.slack):
        key = register_group(path.start)
        if key in seen:
            continue
        seen.add(key)
        chosen.append(path)
        if len(chosen) == count:
            break
    return chosen


def register_group(name):
    """A register's name without its bit index and synthesis suffix."""
    name = re.sub(r"\$_[A-Z0-9_]+_$", "", name.split("/")[0])
    return re.sub(r"\\?\[\d+\\?\]", "", name)
