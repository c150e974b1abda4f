# ----------------------------------------------------------------------------
# build.py -- compile the controller for d_cosim
# ----------------------------------------------------------------------------
import argparse
import pathlib
import subprocess
import sys

from benches.cosim.deck import controller_subckt, start_levels, start_parameters

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOP = "foscholder_ctrl_cosim"
OUTPUT = ROOT / "build" / "cosim" / f"{TOP}.vvp"

DEFAULTS = {
    "PRESET_BAND":     16,
    "PRESET_FINE":     32,
    "PRESET_FRACTION": 0,
    "PRESET_TAIL":     14,
    "LOCK_COUNT":      64,
    "DITHER_EN":       1,
    "DIV_RESET":       4,
    "START_COARSE":    0,
    "START_FINE":      0,
    "START_TAIL":      0,
}


def command(output=OUTPUT, **parameters):
    settings = dict(DEFAULTS)
    for name, value in parameters.items():
        if name not in settings:
            raise ValueError(f"unknown parameter {name}")
        settings[name] = int(value)
    sources = [ROOT / "benches" / "cosim" / f"{TOP}.sv"]
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    arguments = ["iverilog", "-g2012", "-s", TOP, "-o", str(output)]
    for name, value in settings.items():
        arguments += ["-P", f"{TOP}.{name}={value}"]
    return arguments + [str(path) for path in sources]


def build(output=OUTPUT, **parameters):
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(command(output, **parameters), check=True)
    return output


def main(argv=None):
    """Compile with the given presets, and write the matching subcircuit beside the model."""
    parser = argparse.ArgumentParser(description="compile the controller for d_cosim")
    parser.add_argument("--output", default=str(OUTPUT))
    settings = [name for name in DEFAULTS if not name.startswith("START_")]
    for name in settings:
        parser.add_argument(f"--{name.lower().replace('_', '-')}", type=int, default=DEFAULTS[name])
    arguments = parser.parse_args(argv)
    parameters = {name: getattr(arguments, name.lower()) for name in settings}
    presets = [parameters[name] for name in ("PRESET_BAND", "PRESET_FINE", "PRESET_TAIL")]
    parameters.update(start_parameters(*presets))
    print(" ".join(command(arguments.output, **parameters)))
    output = build(arguments.output, **parameters)
    output.with_suffix(".sp").write_text(controller_subckt(start_levels(*presets)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
