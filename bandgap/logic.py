"""Trim register logic bench: the self-checking Icarus bench around the macro and OTP models."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("tb/trim_reg_tb.sv", "tb/bandgap_model.sv", "tb/otp_model.sv", "tb/trim_reg_supply.sv",
           "rtl/trim_top.sv", "rtl/otp_read.sv", "rtl/trim_reg.sv")
FIGURES = ("failures", "reset_unknowns")


class LogicError(Exception):
    pass


def read_figures(text, names=FIGURES):
    """Integer figures printed as 'name = N', each exactly once."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise LogicError(f"the bench printed {name} {len(values)} times, expected once")
        try:
            figures[name] = int(values[0])
        except ValueError:
            raise LogicError(f"the bench printed {name} = {values[0]}, not a count") from None
        if figures[name] < 0:
            raise LogicError(f"the bench printed {name} = {values[0]}, a negative count")
    return figures


def run(command, log):
    print(f"logic: {' '.join(str(part) for part in command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]} did not run: {error}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        sys.stdout.write(output)
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return output


def bench(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "trim_reg_tb.vvp"
    image.unlink(missing_ok=True)

    # Compile the bench, the models, the supply wrapper and the register with its OTP read path
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, *SOURCES], folder / "compile.log")

    # Run it and read its counts
    output = run(["vvp", "-n", image], folder / "trim_reg_tb.log")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"logic: {line}")
    return read_figures(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder, default $SIGNOFF_DIR or a temporary one")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            figures = bench(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="trim_reg_") as scratch:
                figures = bench(scratch)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
