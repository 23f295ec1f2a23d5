"""Datasheet curves from a sign-off run."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter
import numpy as np

from bandgap.settle import SettleError, read_settle
from bandgap.trimmed import TARGET

CORNERS = ("tt", "ss_cold", "ff_hot")
CORE = ("bg_pnp_array", "bg_res", "bg_inpair")
SOURCE = "simulated macro, extracted core"
SIZE_IN = (6.4, 4.0)
DPI = 100
CODES = 64

FOLDER = re.compile(r"(?P<corner>[a-z0-9_]+?)(?:_sample_(?P<sample>\d+))?")
RUN_LINE = re.compile(r"\* run at \w+, (?P<vdd>[\d.]+) V, (?P<temp>-?[\d.]+) C", re.I)
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
GRID_LINE = re.compile(rf"trimmed: (?P<temp>{NUMBER}) C (?P<vdd>{NUMBER}) V error (?P<error>{NUMBER}) mV")
VOIDED = ("core check failed", "trimmed: failed")

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
SUPPLY_COLOURS = ("tab:orange", "tab:blue", "tab:red", "tab:green", "tab:purple")


class CurveError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """One corner, or one mismatch sample of it, of a bench in a run folder."""

    run: Path
    folder: Path
    corner: str
    sample: int | None
    label: str


@dataclass
class Sources:
    """The files that one figure was drawn from, by run folder."""

    files: dict = field(default_factory=dict)

    def add(self, point, *paths):
        for path in paths:
            self.files.setdefault(point.run, []).append(path.relative_to(point.run))


# Locate the data

def corner_label(corner, folder):
    for name in ("run.sp", "header.spice"):
        path = folder / name
        if not path.is_file():
            continue
        with path.open() as deck:
            match = RUN_LINE.match(deck.readline().strip())
        if match:
            return f"{corner}, {match['vdd']} V, {match['temp']} C"
    return corner


def find_points(runs, bench, corners=CORNERS):
    """Every corner and sample of a bench, each from the first run folder that holds it."""
    chosen = {}
    for run in runs:
        bench_folder = Path(run) / "spec" / bench
        if not bench_folder.is_dir():
            continue
        for folder in sorted(bench_folder.iterdir()):
            match = FOLDER.fullmatch(folder.name)
            if not folder.is_dir() or not match:
                continue
            sample = int(match["sample"]) if match["sample"] else None
            key = (match["corner"], sample)
            if key not in chosen:
                chosen[key] = Point(Path(run), folder, match["corner"], sample,
                                    corner_label(match["corner"], folder))
    missing = [corner for corner in corners if not any(key[0] == corner for key in chosen)]
    if missing:
        places = ", ".join(str(run) for run in runs)
        raise CurveError(f"no {bench} data at {', '.join(missing)} in {places}")
    points = [point for point in chosen.values() if point.corner in corners]
    return sorted(points, key=lambda point: (corners.index(point.corner), point.sample or 0))


def check_core(point):
    """Refuse a run that simulated any part of the drawn core from its schematic."""
    path = point.folder / "cells.spice"
    if not path.is_file():
        raise CurveError(f"{path} not found")
    text = path.read_text()
    schematic = [cell for cell in CORE if f"* {cell}, extracted" not in text]
    if schematic:
        raise CurveError(f"{path} holds {', '.join(schematic)} from the schematic, not extracted")
    return path


def check_log(path):
    if not path.is_file():
        raise CurveError(f"{path} not found")
    text = path.read_text()
    for words in VOIDED:
        if words in text:
            raise CurveError(f"{path} says '{words}', so its curve is void")
    return text


# Read the files

def read_table(path, columns, least_rows=2):
    """Columns of a wrdata file with vector names, checked against the expected names."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path} is empty")
    names = tuple(name.lower() for name in lines[0].split())
    if names != tuple(columns):
        raise CurveError(f"{path} has columns {' '.join(names)}, expected {' '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise CurveError(f"{path} line {number} has {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise CurveError(f"{path} line {number} is not numeric: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path} line {number} is not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < least_rows:
        raise CurveError(f"{path} holds {len(rows)} rows, expected at least {least_rows}")
    return tuple(np.array(column) for column in zip(*rows))


def increasing(path, scale, what):
    if not (np.diff(scale) > 0).all():
        raise CurveError(f"{path}: {what} does not increase at every row")


def read_trim_dac(folder):
    """Codes and VREF in volts of one trim_dac run."""
    path = Path(folder) / "trim_dac.dat"
    code, vref = read_table(path, ("v-sweep", "vout"), least_rows=CODES)
    if len(code) != CODES or not np.array_equal(np.round(code), np.arange(CODES)):
        raise CurveError(f"{path} does not step through codes 0 to {CODES - 1} once each")
    return np.arange(CODES), vref


def read_psrr(folder):
    """Frequency in Hz and supply rejection in dB of one psrr run."""
    path = Path(folder) / "psrr.dat"
    frequency, gain_db = read_table(path, ("frequency", "vdb(vref)"))
    increasing(path, frequency, "frequency")
    return frequency, -gain_db


def read_noise(folder):
    """Frequency in Hz and output noise density in V/sqrt(Hz) of one noise run."""
    path = Path(folder) / "noise.dat"
    frequency, density = read_table(path, ("frequency", "noise1.onoise_spectrum"))
    increasing(path, frequency, "frequency")
    if not (density > 0).all():
        raise CurveError(f"{path} holds a density that is not positive")
    return frequency, density


def read_transient(folder):
    """Time in seconds, VDD and VREF in volts of one settle.dat, and the register's code or None."""
    path = Path(folder) / "settle.dat"
    try:
        waves = read_settle(path)
    except SettleError as error:
        raise CurveError(str(error)) from None
    time, vdd, vref = waves["time"], waves["vdd"], waves["vref"]
    code = waves.get("code")
    if not all(np.isfinite(wave).all() for wave in (time, vdd, vref)):
        raise CurveError(f"{path} holds values that are not finite")
    increasing(path, time, "time")
    return time, vdd, vref, code


def read_enable(folder):
    """Time in seconds, EN and VREF in volts of the enable bench's settle.dat."""
    path = Path(folder) / "settle.dat"
    try:
        waves = read_settle(path)
    except SettleError as error:
        raise CurveError(str(error)) from None
    if "en" not in waves:
        raise CurveError(f"{path} has no en column")
    time, enable, vref = waves["time"], waves["en"], waves["vref"]
    if not all(np.isfinite(wave).all() for wave in (time, enable, vref)):
        raise CurveError(f"{path} holds values that are not finite")
    increasing(path, time, "time")
    return time, enable, vref


def read_trimmed(folder):
    """Temperatures in C and the error in mV at each supply of one trimmed run."""
    path = Path(folder) / "command.log"
    text = check_log(path)
    grid = {}
    for line in text.splitlines():
        match = GRID_LINE.fullmatch(line.strip())
        if not match:
            continue
        key = (float(match["vdd"]), float(match["temp"]))
        if key in grid:
            raise CurveError(f"{path} reads {key[1]:g} C {key[0]:g} V twice")
        grid[key] = float(match["error"])
    if not grid:
        raise CurveError(f"{path} holds no 'trimmed: T C V V error E mV' lines")

    supplies = sorted({vdd for vdd, _ in grid})
    temperatures = sorted({temp for _, temp in grid})
    if len(temperatures) < 2:
        raise CurveError(f"{path} reads a single temperature")
    holes = [f"{temp:g} C {vdd:g} V" for vdd in supplies for temp in temperatures if (vdd, temp) not in grid]
    if holes:
        raise CurveError(f"{path} lacks {', '.join(holes)}")
    errors = {vdd: np.array([grid[vdd, temp] for temp in temperatures]) for vdd in supplies}
    return np.array(temperatures), errors


# Draw the figures

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)
    return figure, axes


def finish(figure, title, path):
    figure.suptitle(f"{title}\n{SOURCE}", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_trimmed(runs, out):
    sources = Sources()
    points = find_points(runs, "trimmed")
    data = []
    for point in points:
        temperatures, errors = read_trimmed(point.folder)
        sources.add(point, point.folder / "command.log", check_core(point))
        data.append((point, temperatures, errors))

    figure, axes = new_figure(1, len(CORNERS), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        mine = [(point, temperatures, errors) for point, temperatures, errors in data if point.corner == corner]
        samples = sum(1 for point, _, _ in mine if point.sample is not None)
        supplies = sorted({vdd for _, _, errors in mine for vdd in errors})
        alpha = 0.35 if len(mine) > 1 else 1.0
        for index, vdd in enumerate(supplies):
            colour = SUPPLY_COLOURS[index % len(SUPPLY_COLOURS)]
            for number, (_, temperatures, errors) in enumerate(mine):
                if vdd in errors:
                    axis.plot(temperatures, errors[vdd], color=colour, alpha=alpha, linewidth=0.8,
                              label=f"{vdd:g} V" if number == 0 else None)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_title(f"{corner}, {samples} samples" if samples else corner, fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(f"VREF - {TARGET:.3f} V (mV)")
    axes[0].legend(fontsize=8, title="supply", title_fontsize=8)
    path = out / "trimmed_error.png"
    finish(figure, "VREF error after the 27 C trim (bench trimmed)", path)
    return path, sources


def draw_trim_dac(runs, out):
    sources = Sources()
    curves = []
    for point in find_points(runs, "trim_dac"):
        check_log(point.folder / "run.log")
        codes, vref = read_trim_dac(point.folder)
        sources.add(point, point.folder / "trim_dac.dat", point.folder / "run.log", check_core(point))
        curves.append((point, codes, vref))

    transfer, axis = new_figure()
    for point, codes, vref in curves:
        axis.plot(codes, vref, marker=".", markersize=3, color=COLOURS.get(point.corner), label=point.label)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VREF (V)")
    axis.set_xlim(0, CODES - 1)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    transfer_path = out / "trim_transfer.png"
    finish(transfer, "Trim transfer, VREF against code (bench trim_dac)", transfer_path)

    steps, axis = new_figure()
    for point, codes, vref in curves:
        axis.plot(codes[1:], np.diff(vref) * 1e3, marker=".", markersize=3,
                  color=COLOURS.get(point.corner), label=point.label)
    axis.set_xlabel("trim code (step from the code below)")
    axis.set_ylabel("step (mV)")
    axis.set_xlim(0, CODES - 1)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    steps_path = out / "trim_step.png"
    finish(steps, "Trim step size against code (bench trim_dac)", steps_path)
    return [(transfer_path, sources), (steps_path, sources)]


def draw_transient(runs, out, bench, title, fixed_supply=False):
    sources = Sources()
    curves = []
    for point in find_points(runs, bench):
        curves.append((point, *read_transient(point.folder)))
        sources.add(point, point.folder / "settle.dat", check_core(point))

    # Add a panel for the register's code where the run has it
    with_code = all(code is not None for *_, code in curves)
    figure, axes = new_figure(3 if with_code else 2, 1, sharex=True)
    top, bottom = axes[0], axes[1]
    for point, time, vdd, vref, code in curves:
        colour = COLOURS.get(point.corner)
        label = point.label
        if fixed_supply:
            label = ", ".join(part for part in label.split(", ") if not part.endswith(" V"))
        top.plot(time * 1e3, vdd, color=colour, linewidth=1, label=label)
        bottom.plot(time * 1e3, vref, color=colour, linewidth=1, label=label)
        if with_code:
            axes[2].step(time * 1e3, code, where="post", color=colour, linewidth=1, label=label)
    top.set_ylabel("VDD (V)")
    bottom.set_ylabel("VREF (V)")
    if with_code:
        axes[2].set_ylabel("TRIM code")
        axes[2].set_ylim(-2, 66)
    axes[-1].set_xlabel("time (ms)")
    axes[-1].set_xlim(0, max(float(time[-1]) for _, time, *_ in curves) * 1e3)
    for axis in axes:
        axis.grid(alpha=0.3)
    bottom.legend(fontsize=8, loc="lower right")
    path = out / f"{bench}.png"
    finish(figure, f"{title} (bench {bench})", path)
    return path, sources


def draw_enable(runs, out):
    sources = Sources()
    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    stop = 0.0
    for point in find_points(runs, "enable"):
        time, enable, vref = read_enable(point.folder)
        sources.add(point, point.folder / "settle.dat", check_core(point))
        colour = COLOURS.get(point.corner)
        top.plot(time * 1e3, enable, color=colour, linewidth=1, label=point.label)
        bottom.plot(time * 1e3, vref, color=colour, linewidth=1, label=point.label)
        stop = max(stop, float(time[-1]) * 1e3)
    top.set_ylabel("EN (V)")
    bottom.set_ylabel("VREF (V)")
    bottom.set_xlabel("time (ms)")
    bottom.set_xlim(0, stop)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    bottom.legend(fontsize=8, loc="lower right")
    path = out / "enable.png"
    finish(figure, "Wake on EN, 1 ms low and a 10 us pulse (bench enable)", path)
    return path, sources


def plain_tick(value, _):
    return f"{value:g}"


def sparse_tick(value, _):
    # Label only 2, 3 and 5 in each decade, because every minor label collides on a short axis.
    mantissa = value / 10 ** math.floor(math.log10(value))
    return f"{value:g}" if round(mantissa) in (2, 3, 5) else ""


def draw_spectrum(runs, out, bench, reader, ylabel, title, scale=1.0, log=False):
    sources = Sources()
    curves = []
    for point in find_points(runs, bench):
        check_log(point.folder / "run.log")
        curves.append((point, *reader(point.folder)))
        sources.add(point, point.folder / f"{bench}.dat", point.folder / "run.log", check_core(point))

    figure, axis = new_figure()
    for point, frequency, values in curves:
        axis.plot(frequency, values * scale, color=COLOURS.get(point.corner), label=point.label)
    axis.set_xscale("log")
    axis.set_xlim(min(float(frequency[0]) for _, frequency, _ in curves),
                  max(float(frequency[-1]) for _, frequency, _ in curves))
    if log:
        axis.set_yscale("log")
        for ticks in (axis.xaxis, axis.yaxis):
            ticks.set_major_formatter(FuncFormatter(plain_tick))
            ticks.set_minor_formatter(FuncFormatter(sparse_tick))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    path = out / f"{bench}.png"
    finish(figure, f"{title} (bench {bench})", path)
    return path, sources


CURVES = {
    "trimmed": lambda runs, out: [draw_trimmed(runs, out)],
    "trim_dac": draw_trim_dac,
    "powerup_fast": lambda runs, out: [draw_transient(runs, out, "powerup_fast", "Power-up, 10 us supply ramp")],
    "powerup_slow": lambda runs, out: [draw_transient(runs, out, "powerup_slow", "Power-up, 1 ms supply ramp")],
    "supply_dip": lambda runs, out: [draw_transient(runs, out, "supply_dip", "Supply dip from 1.8 V to 0.3 V and back",
                                                    fixed_supply=True)],
    "enable": lambda runs, out: [draw_enable(runs, out)],
    "psrr": lambda runs, out: [draw_spectrum(runs, out, "psrr", read_psrr, "PSRR (dB)",
                                             "Supply rejection at mid code")],
    "noise": lambda runs, out: [draw_spectrum(runs, out, "noise", read_noise, "output noise (uV/sqrt(Hz))",
                                              "Output noise density at mid code", scale=1e6, log=True)],
}


def report(path, sources):
    print(f"curves: wrote {path}", flush=True)
    for run, files in sources.files.items():
        print(f"  from {run}")
        for name in files:
            print(f"    {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", type=Path,
                        help="run folder holding spec/, repeatable; the first that holds a corner is used")
    parser.add_argument("--out", type=Path, default=Path("doc/figures"))
    parser.add_argument("--only", action="append", choices=sorted(CURVES), help="draw these benches' curves only")
    args = parser.parse_args(argv)
    runs = args.run or [Path("build/signoff/ilmtrimbandgap")]

    # Check the run folders
    for run in runs:
        if not (run / "spec").is_dir():
            print(f"curves: {run} holds no spec folder", file=sys.stderr)
            return 1

    # Draw each curve, failing none for another's missing data
    failed = 0
    for name in args.only or CURVES:
        print(f"curves: reading {name}", flush=True)
        try:
            drawn = CURVES[name](runs, args.out)
        except (CurveError, OSError) as error:
            print(f"curves: {name} not drawn, {error}", file=sys.stderr)
            failed += 1
            continue
        for path, sources in drawn:
            report(path, sources)
    if failed:
        print(f"curves: {failed} of {len(args.only or CURVES)} curves not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
