# ----------------------------------------------------------------------------
# flow.py -- flow bench: controller through OpenROAD on sky130hd
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from measure.flow import (antenna_count, corner_timing, derate_pct, distinct_paths,
                          layout_drc_count, read_text, route_drc_count)
from measure.waveform import MeasurementError, emit, process_cpu_seconds

ROOT        = Path(__file__).resolve().parents[1]
CONFIG      = ROOT / "flow" / "config.mk"
TIMING      = ROOT / "flow" / "timing.tcl"
CORNERS     = ("slow", "fast")
PATHS_SHOWN = 6


def run(command, log, environment=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT).returncode
    if status:
        raise MeasurementError(f"{' '.join(map(str, command[:3]))} ... exited with {status}, see {log}")


# ---------------------------------------------------------------- flow

def flow_make(flow_home, work):
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def flow_variables(make, names):
    """Values of the flow's own variables, as its Makefile resolves them."""
    output = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names],
                            capture_output=True, text=True, cwd=ROOT)
    if output.returncode:
        raise MeasurementError(f"the flow's Makefile can't print {names}: {output.stderr.strip()}")
    values = {}
    for line in output.stdout.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            values[name.strip()] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise MeasurementError(f"the flow's Makefile gives no {', '.join(missing)}")
    return values


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("flow: FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    started = time.monotonic()

    try:
        # Flow from RTL to the routed, extracted layout
        make = flow_make(flow_home, work)
        print(f"flow: {' '.join(make)}", flush=True)
        run(make, folder / "flow.log")
        run(make + ["drc"], folder / "drc.log")
        flow_cpu = process_cpu_seconds()

        names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
        names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = flow_variables(make, names)
        if variables["CORNERS"].split() != list(CORNERS):
            raise MeasurementError(f"the flow's corners are {variables['CORNERS']!r}, "
                                   f"not {' '.join(CORNERS)}")
        results = Path(variables["RESULTS_DIR"])
        reports = Path(variables["REPORTS_DIR"])
        route_log = read_text(Path(variables["LOG_DIR"]) / "5_2_route.log")

        # Violations
        route_drc = route_drc_count(read_text(reports / "5_route_drc.rpt"), route_log)
        antennas = antenna_count(read_text(reports / "drt_antennas.log"), route_log)
        layout_drc = layout_drc_count(read_text(reports / "6_drc.lyrdb"))
        derate = derate_pct(read_text(results / "6_final.sdc"))

        # Timing, one Liberty corner a session
        timing = {}
        for corner in CORNERS:
            environment = dict(os.environ, TIMING_RESULTS=str(results), TIMING_CORNER=corner,
                               TIMING_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"])
            log = folder / f"timing_{corner}.log"
            run(["openroad", "-no_init", "-threads", "2", "-exit", TIMING], log, environment)
            timing[corner] = corner_timing(read_text(log), corner)
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Record
    electrical = sum(sum(result.electrical.values()) for result in timing.values())
    print(f"flow: route DRC {route_drc}, layout DRC {layout_drc}, antenna nets {antennas}, "
          f"electrical {electrical}")
    for corner, result in timing.items():
        counts = ", ".join(f"{name} {count}" for name, count in result.electrical.items())
        print(f"flow: {corner} setup {result.setup_ns:.3f} ns (tns {result.tns_ns:.1f} ns), "
              f"hold {result.hold_ns:.3f} ns; {counts}; "
              f"{result.unannotated} drivers without parasitics")
        for kind in ("setup", "hold"):
            chosen = [path for path in result.paths if path.kind == kind]
            for path in distinct_paths(chosen, PATHS_SHOWN if kind == "setup" else 1):
                print(f"flow: {corner} {kind} {path.slack:9.3f} ns  {path.start} -> {path.end}"
                      f"  ({path.group})")
    print(f"flow: flow {flow_cpu:.0f} CPU-s, bench {time.monotonic() - started:.0f} s wall")

    emit("violations", route_drc + layout_drc + antennas + electrical)
    emit("derate_pct", derate)
    for corner, result in timing.items():
        emit(f"{corner}_setup_ns", result.setup_ns)
        emit(f"{corner}_hold_ns", result.hold_ns)
    emit("cpu_s", process_cpu_seconds())
    emit("wall_s", time.monotonic() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
