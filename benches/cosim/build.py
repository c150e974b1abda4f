# ----------------------------------------------------------------------------
# build.py -- compile the controller for d_cosim
# ----------------------------------------------------------------------------
import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOP = "foscholder_ctrl_cosim"
OUTPUT = ROOT / "build" / "cosim" / f"{TOP}.vvp"

DEFAULTS = {
    "PRESET_BAND": 16,
    "PRESET_FINE": 32,
    "PRESET_TAIL": 14,
    "LOCK_COUNT":  64,
    "DITHER_EN":   0,
    "DIV_RESET":   4,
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
    parser = argparse.ArgumentParser(description="compile the controller for d_cosim")
    parser.add_argument("--output", default=str(OUTPUT))
    for name, value in DEFAULTS.items():
        parser.add_argument(f"--{name.lower().replace('_', '-')}", type=int, default=value)
    arguments = parser.parse_args(argv)
    parameters = {name: getattr(arguments, name.lower()) for name in DEFAULTS}
    print(" ".join(command(arguments.output, **parameters)))
    build(arguments.output, **parameters)
    return 0


if __name__ == "__main__":
    sys.exit(main())
