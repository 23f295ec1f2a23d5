"""Write the datasheet's characteristics table from a sign-off run's values.csv."""

import argparse
import csv
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from bandgap.results import ResultsError, replace_between

BEGIN = "<!-- characteristics begin: written by python3 -m bandgap.datasheet, do not edit by hand -->"
END = "<!-- characteristics end -->"
MACRO = "macro, extracted core"


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    parameter: str
    conditions: str
    low: str            # rows, separated by spaces, whose least value is the minimum, or ""
    high: str           # rows, separated by spaces, whose greatest value is the maximum, or ""
    unit: str
    source: str = MACRO
    typical: str = ""   # row whose tt value (median over tt samples) is typical, default the first of low or high


ENTRIES = (
    Entry("Output voltage, mid code, untrimmed", "each corner's supply and temperature",
          "function_corners", "function_corners", "V"),
    Entry("Output voltage, mid code, untrimmed, mismatch", "tt, 1.8 V, 27 C, 30 mismatch samples",
          "untrimmed", "untrimmed", "V"),
    Entry("Error after the 27 C trim", "0 to 70 C, 1.6 to 1.95 V, every corner, 30 samples each",
          "", "trimmed", "mV"),
    Entry("Trim step", "every code, each corner", "trim_step_min", "trim_step_max", "mV"),
    Entry("Trim range below mid code", "code 32 to 0", "trim_range_down", "", "mV"),
    Entry("Trim range above mid code", "code 32 to 63", "trim_range_up", "", "mV"),
    Entry("Line regulation", "1.6 to 1.95 V", "", "line_regulation", "mV"),
    Entry("Supply current", "tt, 1.8 V, 27 C", "", "supply_current", "nA"),
    Entry("Settling to 1% after a 10 us supply ramp", "mid code", "", "startup_10us", "ms"),
    Entry("Settling to 1% after a 1 ms supply ramp", "mid code", "", "startup_1ms", "ms"),
    Entry("Settling to 1% after a 10 us supply ramp, register in the loop", "code 13 reloaded",
          "", "startup_10us_reg", "ms"),
    Entry("Settling to 1% after a 1 ms supply ramp, register in the loop", "code 13 reloaded",
          "", "startup_1ms_reg", "ms"),
    Entry("Settling to 1% after a dip to 0.3 V", "1.8 V, 50 us at 0.3 V, code 13 reloaded",
          "", "startup_dip", "ms"),
    Entry("Highest VREF during power-up, a dip or a wake", "every ramp, dip and enable testbench, with 5 pF and both gates on VREF", "",
          "vref_peak_fast vref_peak_slow vref_peak_dip vref_peak_fast_reg vref_peak_slow_reg vref_peak_enable", "V",
          typical="vref_peak_dip"),
    Entry("VREF above its target after a supply edge or a wake",
          "10 us and 1 ms ramps, dips to 0.3 and 1.2 V, 1.6 to 1.95 V step, EN rise, with 5 pF and both gates on VREF; dips also 30 samples at ff_hot",
          "", "vref_over_fast vref_over_slow vref_over_offset vref_over_fast_reg vref_over_slow_reg vref_over_supply_dip "
          "vref_over_shallow_dip vref_over_line_step vref_over_enable vref_over_dip_mismatch vref_over_shallow_dip_mismatch",
          "%", typical="vref_over_line_step"),
    Entry("Fall of VREF once past half its target", "the same testbenches, with 5 pF and both gates on VREF",
          "", "vref_droop_fast vref_droop_slow vref_droop_offset vref_droop_fast_reg vref_droop_slow_reg "
          "vref_droop_supply_dip vref_droop_shallow_dip vref_droop_line_step vref_droop_enable "
          "vref_droop_dip_mismatch vref_droop_shallow_dip_mismatch", "%", typical="vref_droop_line_step"),
    Entry("Settling to 1% after a dip to 1.2 V", "each corner's supply, 50 us at 1.2 V, code 13 reloaded",
          "", "startup_shallow_dip", "ms"),
    Entry("Highest VBG while the start-up fires", "ramps and EN rise, and a 10 us ramp at ss, 1.95 V, 70 C",
          "", "vbg_firing_fast vbg_firing_slow vbg_firing_offset vbg_firing_enable "
          "vbg_firing_fast_hot_high vbg_firing_fast_reg_hot_high", "V"),
    Entry("Lowest VBG after the start-up's first release", "the same testbenches",
          "vbg_after_release_fast vbg_after_release_slow vbg_after_release_offset "
          "vbg_after_release_enable vbg_after_release_fast_hot_high vbg_after_release_fast_reg_hot_high", "", "V"),
    Entry("Supply current, EN low", "tt, 1.8 V, 27 C", "", "enable_off_current", "nA"),
    Entry("Settling to 1% after EN rises", "full supply, after 1 ms low and after a 10 us pulse",
          "", "enable_wake", "ms"),
    Entry("Start-up injection over the branch current", "zero state, 1.6 and 1.95 V, 30 samples each corner",
          "startup_ratio_low", "startup_ratio_high", ""),
    Entry("Start-up current once the core is up", "each corner", "", "startup_idle", "nA"),
    Entry("Power-on reset release, rising VDD", "slow ramp", "por_release", "por_release", "V",
          source="bg_por schematic"),
    Entry("Power-on reset release after a dip to 0.3 V", "1 ms and 10 ms edges; also 30 samples at ff_hot",
          "por_release_dip_1ms por_release_dip_10ms por_release_dip_1ms_mismatch por_release_dip_10ms_mismatch",
          "por_release_dip_1ms por_release_dip_10ms por_release_dip_1ms_mismatch por_release_dip_10ms_mismatch", "V",
          source="bg_por schematic", typical="por_release_dip_10ms"),
    Entry("Power-on reset trip, falling VDD", "slow ramp", "por_trip", "por_trip", "V", source="bg_por schematic"),
    Entry("Supply rejection", "1 kHz", "psrr_1k", "", "dB"),
    Entry("Output noise, 0.1 to 10 Hz, peak to peak", "estimated from .noise", "", "noise", "uV"),
    Entry("Phase margin, core loop", "each corner", "core_phase_margin", "", "deg"),
    Entry("Phase margin, buffer loop", "5 pF and the LDO input pair", "buffer_phase_margin", "", "deg"),
    Entry("Shift from the tester's 0.1 nA load", "27 C, 1.8 V, 30 samples", "", "tester_load_shift", "mV"),
    Entry("Model against transistors, untrimmed", "mid code, 0 to 70 C", "", "model_agreement", "mV",
          source="model and macro"),
)


def read_values(path):
    """Values of each row as (where, value) pairs."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    rows = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} is {line['value']!r}") from None
            rows.setdefault(line["row"], []).append((line["where"], value))
    return rows


def figure(value):
    return f"{value:.4g}"


def line(entry, rows):
    def values(names):
        found = []
        for name in names.split():
            if name not in rows:
                raise DatasheetError(f"the run has no values of {name}")
            found += rows[name]
        return found

    low = figure(min(value for _, value in values(entry.low))) if entry.low else ""
    high = figure(max(value for _, value in values(entry.high))) if entry.high else ""
    typical_row = entry.typical or (entry.low or entry.high).split()[0]
    at_tt = [value for where, value in values(typical_row) if where.split()[0] == "tt"]
    typical = figure(statistics.median(at_tt)) if at_tt else ""
    return f"| {entry.parameter} | {entry.conditions} | {low} | {typical} | {high} | {entry.unit} | {entry.source} |"


def table(rows, run):
    lines = [BEGIN,
             f"Figures from {run}. Minimum and maximum are the least and greatest over the corners "
             "(and mismatch samples where the conditions say so), typical is the tt value.",
             "",
             "| Parameter | Conditions | Min | Typ | Max | Unit | From |",
             "|---|---|---|---|---|---|---|"]
    lines += [line(entry, rows) for entry in ENTRIES]
    lines.append(END)
    return "\n".join(lines)


def replace(page_path, text):
    try:
        replace_between(page_path, text, BEGIN, END)
    except ResultsError as error:
        raise DatasheetError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/ilmtrimbandgap/spec/values.csv")
    parser.add_argument("--doc", default="doc/datasheet.md")
    parser.add_argument("--run", required=True, help="the run named beside the table")
    args = parser.parse_args(argv)
    try:
        replace(args.doc, table(read_values(args.values), args.run))
    except (OSError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote the characteristics into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
