"""Trimmed yield over mismatch draws on the error model."""

import argparse
import csv
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from bandgap import model
from bandgap.trim import TrimError, trim

TARGET = 0.600
LIMIT_MV = 6.0
TRIM_POINT = (27, 1.8)
TEMPERATURES = tuple(range(0, 71, 10))
SUPPLIES = (1.6, 1.8, 1.95)
SEEDS = {"tt": 11, "ss_cold": 12, "ff_hot": 13}

# Kit matching constants (sky130 models_global.spice, per instance, in V um or per unit)
AVT_PFET = 5.856e-3
AVT_NFET = 3.356e-3
RES_HIGH_PO = 2.060e-2
PNP_IS = 0.13 * 1.662e-2
PNP_XTI = 5.0
PNP_TREF = 30.0

# Device sizes in um, as in the netlists
PAIR = {"width": 55, "length": 1, "per_side": 2}
MIRROR = {"width": 7.5, "length": 4, "per_side": 2}
BUFFER_PAIR = {"width": 48, "length": 1, "per_side": 1}
BUFFER_MIRROR = {"width": 2, "length": 20, "per_side": 1}
UNIT = {"width": 0.35, "length": 97}
STEP = {"width": 0.35, "length": 15.31}
R2_UNITS = 68
R1_UNITS = 6
LADDER_BOTTOM = 57
LADDER_TOP = 61
ARRAY = 8


class YieldError(Exception):
    pass


def pair_sigma(avt, device):
    """Offset sigma of a matched pair from the VT of each instance."""
    per_instance = avt / math.sqrt(device["width"] * device["length"])
    return math.sqrt(2.0 / device["per_side"]) * per_instance


def unit_sigma(resistor):
    return RES_HIGH_PO / math.sqrt(resistor["width"] * resistor["length"])


# Sigmas of the drawn devices. The pair and mirror run at about the same gm/ID in
# weak inversion, so the mirror's VT reaches the input at a gain of one.
SIGMA = {
    "opamp_offset": math.hypot(pair_sigma(AVT_PFET, PAIR), pair_sigma(AVT_NFET, MIRROR)),
    "buffer_offset": math.hypot(pair_sigma(AVT_PFET, BUFFER_PAIR), pair_sigma(AVT_NFET, BUFFER_MIRROR)),
    "unit": unit_sigma(UNIT),
    "step": unit_sigma(STEP),
    "pnp_is": PNP_IS,
}


@dataclasses.dataclass
class Draws:
    opamp_offset: np.ndarray
    buffer_offset: np.ndarray
    pnp_unit: np.ndarray
    pnp_array: np.ndarray
    r2a: np.ndarray
    r2b: np.ndarray
    r1: np.ndarray
    ladder: np.ndarray


def draw(samples, seed):
    rng = np.random.default_rng(seed)
    units = lambda count: rng.normal(0.0, SIGMA["unit"], (samples, count))
    steps = rng.normal(0.0, SIGMA["step"], (samples, model.CODES - 1))
    return Draws(
        opamp_offset=rng.normal(0.0, SIGMA["opamp_offset"], samples),
        buffer_offset=rng.normal(0.0, SIGMA["buffer_offset"], samples),
        pnp_unit=rng.normal(0.0, SIGMA["pnp_is"], samples),
        pnp_array=rng.normal(0.0, SIGMA["pnp_is"], (samples, ARRAY)).mean(axis=1),
        r2a=units(R2_UNITS).mean(axis=1),
        r2b=units(R2_UNITS).mean(axis=1),
        r1=units(R1_UNITS).mean(axis=1),
        ladder=ladder_errors(units(LADDER_BOTTOM), steps, units(LADDER_TOP)))


def ladder_errors(bottom, steps, top):
    """Relative error of the tap ratio at each code from unit errors."""
    ratio = STEP["length"] / UNIT["length"]
    bottom_sum = (1 + bottom).sum(axis=1, keepdims=True)
    cumulative = np.concatenate([np.zeros((steps.shape[0], 1)), np.cumsum(ratio * (1 + steps), axis=1)], axis=1)
    total = bottom_sum + cumulative[:, -1:] + (1 + top).sum(axis=1, keepdims=True)
    nominal = (LADDER_BOTTOM + ratio * np.arange(model.CODES)) / (LADDER_BOTTOM + ratio * (model.CODES - 1) + LADDER_TOP)
    return (bottom_sum + cumulative) / total / nominal - 1.0


def pnp_shift(draws, celsius, ideality):
    """VBE change of IS mismatch, whose XTI also scales with it."""
    vt = model.thermal_voltage(celsius)
    log_ratio = math.log((celsius + model.KELVIN) / (PNP_TREF + model.KELVIN))
    return -ideality * vt * np.log1p(draws) - PNP_XTI * draws * vt * log_ratio


def sample_vbg(fitted, draws, celsius, supply):
    point = fitted.point(celsius, supply)
    point = dataclasses.replace(point, r2a=point.r2a * (1 + draws.r2a), r2b=point.r2b * (1 + draws.r2b),
                                r1=point.r1 * (1 + draws.r1))
    core = model.solve_core(point, offset=draws.opamp_offset,
                            pnp_unit=pnp_shift(draws.pnp_unit, celsius, point.n_unit),
                            pnp_array=pnp_shift(draws.pnp_array, celsius, point.n_array))
    return point, core.vbg


def sample_vref(fitted, draws, celsius, supply, codes):
    point, vbg = sample_vbg(fitted, draws, celsius, supply)
    codes = np.asarray(codes)
    rows = np.arange(codes.size)
    ratio_error = draws.ladder[rows, codes]
    return model.output(point, vbg, codes, ratio_error=ratio_error, buffer_offset=draws.buffer_offset)


def study(fitted, samples, seed, report=print):
    draws = draw(samples, seed)

    # Untrimmed output at mid code
    mid = np.full(samples, model.MID_CODE)
    untrimmed = sample_vref(fitted, draws, *TRIM_POINT, mid)
    report(f"yield: {fitted.corner}, untrimmed mean {untrimmed.mean():.5f} V, sigma {untrimmed.std() * 1e3:.3f} mV")

    # Trim each sample against the model
    point, vbg = sample_vbg(fitted, draws, *TRIM_POINT)
    ratios = np.asarray(point.ratios)[None, :] * (1 + draws.ladder)
    at_codes = point.buffer_gain * ratios * vbg[:, None] + point.buffer_offset + draws.buffer_offset[:, None]
    codes = np.full(samples, model.MID_CODE)
    refused = np.zeros(samples, dtype=bool)
    for index in range(samples):
        try:
            codes[index] = trim(lambda code: float(at_codes[index, code]), target=TARGET).code
        except TrimError:
            refused[index] = True
    report(f"yield: {fitted.corner}, {np.count_nonzero(refused)} of {samples} samples outside the trim range")

    # Error over the temperature and supply grid
    worst = np.zeros(samples)
    for celsius in TEMPERATURES:
        for supply in SUPPLIES:
            error = np.abs(sample_vref(fitted, draws, celsius, supply, codes) - TARGET) * 1e3
            worst = np.maximum(worst, error)
    # A part that cannot be trimmed is a loss
    worst[refused] = np.inf
    return {"untrimmed": untrimmed, "codes": codes, "trimmed_mv": worst, "refused": int(np.count_nonzero(refused))}


def transistor_spread(path):
    """Untrimmed VREF of the transistor mismatch set from a sign-off values.csv (row, where, value)."""
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path} not found")
    values = []
    with path.open() as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == "untrimmed" and "sample" in row.get("where", ""):
                values.append(float(row["value"]))
    if len(values) < 2:
        raise YieldError(f"{path} holds no samples of the untrimmed row")
    return np.array(values)


def histogram(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    bins = np.linspace(0, LIMIT_MV * 1.2, 61)
    for corner, result in results.items():
        axes.hist(np.clip(result["trimmed_mv"], 0, bins[-1]), bins=bins, histtype="step", label=corner)
    axes.axvline(LIMIT_MV, color="black", linestyle="--", linewidth=1, label="limit, 6 mV")
    axes.set_xlabel("worst trimmed error, 0 to 70 C and 1.6 to 1.95 V (mV)")
    axes.set_ylabel("samples")
    samples = len(next(iter(results.values()))["trimmed_mv"])
    axes.set_title(f"Trimmed error, error model (make yield)\n{samples} mismatch draws a corner", fontsize=10)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", action="append", required=True, metavar="CORNER=PATH",
                        help="parameter file of the model bench at one corner")
    parser.add_argument("--samples", type=int, default=10000)
    parser.add_argument("--transistors", help="values.csv of an untrimmed run with mismatch samples")
    parser.add_argument("--report", required=True)
    parser.add_argument("--plot", required=True)
    args = parser.parse_args(argv)
    lines = ["Trimmed yield on the error model, written by make yield",
             "",
             f"Command: python3 -m bandgap.yield_study {' '.join(argv or sys.argv[1:])}",
             "",
             "The model's parameters come from the model testbench at each corner (block testbenches on the",
             "extracted core, schematic op-amp second stage, ladder and buffer). Mismatch is drawn on the model",
             "only. Each draw is trimmed with bandgap.trim.trim at 27 C and 1.8 V against the model, without the",
             "tester load, then read every 10 C from 0 to 70 C at 1.6, 1.8 and 1.95 V.",
             ""]

    def report(text):
        print(text, flush=True)

    try:
        results = {}
        for entry in args.params:
            corner, _, path = entry.partition("=")
            if corner not in SEEDS or not path:
                raise YieldError(f"--params wants CORNER=PATH with a corner of {', '.join(SEEDS)}, not {entry}")
            fitted = model.load(path)
            results[corner] = study(fitted, args.samples, SEEDS[corner], report)
        spread = transistor_spread(args.transistors) if args.transistors else None
    except (model.ModelError, YieldError, ValueError) as error:
        print(f"yield: failed, {error}", file=sys.stderr)
        return 1

    # Tabulate
    lines.append("| Corner | Samples | Seed | Untrimmed mean (V) | Untrimmed sigma (mV) | Trimmed error median (mV) "
                 "| 99.9th percentile (mV) | Worst (mV) | Yield at 6 mV |")
    lines.append("|---|---|---|---|---|---|---|---|---|")
    for corner, result in results.items():
        error = result["trimmed_mv"]
        passed = np.count_nonzero(error <= LIMIT_MV)
        lines.append(f"| {corner} | {error.size} | {SEEDS[corner]} | {result['untrimmed'].mean():.5f} "
                     f"| {result['untrimmed'].std() * 1e3:.3f} | {np.median(error):.3f} "
                     f"| {np.percentile(error, 99.9):.3f} | {error.max():.3f} "
                     f"| {passed / error.size * 100:.2f}% ({passed} of {error.size}) |")
    lines.append("")
    lines.append("Sigmas from the kit's matching constants: "
                 + ", ".join(f"{name} {value * (1e3 if 'offset' in name else 100):.4g} "
                             f"{'mV' if 'offset' in name else '%'}" for name, value in SIGMA.items()) + ".")
    if spread is not None:
        sigma = spread.std(ddof=1)
        error = sigma / math.sqrt(2 * (spread.size - 1))
        lines.append(f"Transistor mismatch set ({spread.size} samples, {args.transistors}): untrimmed mean "
                     f"{spread.mean():.5f} V, sigma {sigma * 1e3:.3f} mV (standard error {error * 1e3:.2f} mV), "
                     f"from {spread.min():.5f} to {spread.max():.5f} V.")
        if "tt" in results:
            model_sigma = results["tt"]["untrimmed"].std()
            lines.append(f"At tt the model's untrimmed sigma is {model_sigma * 1e3:.3f} mV, "
                         f"{(model_sigma / sigma - 1) * 100:+.0f}% from the transistor set, "
                         f"{abs(model_sigma - sigma) / error:.1f} standard errors.")
    text = "\n".join(lines) + "\n"
    Path(args.report).write_text(text)
    histogram(results, args.plot)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
