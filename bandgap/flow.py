"""Trim register flow bench: the stock OpenROAD flow on the register with its OTP read path, then timing of the routed design."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "time_routed.tcl"
DEFAULT_FOLDER = ROOT / "build" / "logic" / "flow"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
SETTINGS = ("RESULTS_DIR", "REPORTS_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
TIMING_COUNTS = ("max_slew_violations", "max_capacitance_violations", "antenna_violations")
FINISH_COUNTS = ("max slew", "max fanout", "max cap", "setup", "hold")


class FlowError(Exception):
    pass


def read_settings(text, names=SETTINGS):
    """Values that make's print-NAME targets wrote as 'NAME: value'."""
    settings = {}
    for name in names:
        values = re.findall(rf"^{name}: (.*\S)\s*$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"the flow gave {name} {len(values)} times, expected once")
        settings[name] = values[0]
    return settings


def read_timing(text):
    """Slacks and counts that time_routed.tcl printed, each exactly once."""
    figures = {}
    for name in SLACKS + TIMING_COUNTS:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"the timing printed {name} {len(values)} times, expected once")
        try:
            figures[name] = float(values[0]) if name in SLACKS else int(values[0])
        except ValueError:
            raise FlowError(f"the timing printed {name} = {values[0]}, not a number") from None
    return figures


def count_drc(text):
    """Violations in a detailed router's DRC report."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def read_finish_counts(text):
    """Violation counts in the flow's final report."""
    counts = {}
    for name in FINISH_COUNTS:
        values = re.findall(rf"^{name} violation count (\d+)\s*$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"the final report gives the {name} violation count {len(values)} times, expected once")
        counts[name] = int(values[0])
    return counts


def run(command, folder, log, env=None):
    print(f"flow: {' '.join(str(part) for part in command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    except OSError as error:
        raise FlowError(f"{command[0]} did not run: {error}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        sys.stdout.write(output[-4000:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return output


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def bench(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"]

    # Start from an empty work folder
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # Run the flow to the routed and filled design
    run([*make, "finish"], folder, folder / "make.log")

    # Time it at both corners with the flow's own settings
    settings = read_settings(run([*make, *(f"print-{name}" for name in SETTINGS)],
                                 folder, folder / "settings.log"))
    env = dict(os.environ, RESULTS_DIR=settings["RESULTS_DIR"], TRIM_REG_SDC=settings["SDC_FILE"],
               SLOW_LIB_FILES=settings["SLOW_LIB_FILES"], FAST_LIB_FILES=settings["FAST_LIB_FILES"])
    output = run(["openroad", "-no_init", "-threads", "1", "-exit", TIMING_SCRIPT],
                 folder, folder / "time_routed.log", env)
    timing = read_timing(output)

    # Add up every violation
    reports = Path(settings["REPORTS_DIR"])
    if not reports.is_absolute():
        reports = folder / reports
    drc = count_drc(read_report(reports / "5_route_drc.rpt"))
    finish = read_finish_counts(read_report(reports / "6_finish.rpt"))
    print(f"flow: route DRC {drc}, antenna {timing['antenna_violations']}, "
          f"slew {timing['max_slew_violations']}, capacitance {timing['max_capacitance_violations']}, "
          + ", ".join(f"flow's {name} {count}" for name, count in finish.items()))
    violations = (drc + sum(timing[name] for name in TIMING_COUNTS) + sum(finish.values()))
    return {"setup_slack_ns": timing["setup_slack_ns"], "hold_slack_ns": timing["hold_slack_ns"],
            "violations": violations}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help=f"work folder, default $SIGNOFF_DIR or {DEFAULT_FOLDER.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER
    try:
        figures = bench(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
