"""Write the results table of the README from a sign-off run."""

import argparse
import json
import sys
from pathlib import Path

BEGIN = "<!-- results begin: written by python3 -m bandgap.results, do not edit by hand -->"
END = "<!-- results end -->"


class ResultsError(Exception):
    pass


def section(report, table, run):
    data = json.loads(Path(report).read_text())
    verdict = data.get("verdict")
    if not verdict:
        raise ResultsError(f"{report} has no verdict")
    rows = Path(table).read_text().strip()
    if not rows.startswith("| Row |"):
        raise ResultsError(f"{table} is not a sign-off results table")
    return "\n".join([
        BEGIN,
        f"Figures from {run}, with verdict {verdict}. Every bench simulates the drawn core "
        "(bg_pnp_array, bg_res and bg_inpair) as extracted from its layout with its capacitance, "
        "and the rest of the macro (the op-amp's stage bg_opstage, ladder, buffer, start-up and "
        "power-on reset) from its transistor-level schematic. The status column says "
        "'on the schematic' wherever part of the macro is still schematic.",
        "",
        rows,
        END,
    ])


def replace_between(path, text, begin, end):
    """Put text in place of the block from begin to end in a page."""
    page = Path(path).read_text()
    if begin not in page or end not in page:
        raise ResultsError(f"{path} has no markers {begin} and {end}")
    head, rest = page.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(path).write_text(head + text + tail)


def replace(readme, text):
    replace_between(readme, text, BEGIN, END)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default="build/signoff/ilmtrimbandgap/report.json")
    parser.add_argument("--table", default="build/signoff/ilmtrimbandgap/spec/table.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", default="the last `signoff run signoff/ilmtrimbandgap.toml`")
    args = parser.parse_args(argv)
    try:
        replace(args.readme, section(args.report, args.table, args.run))
    except (OSError, ValueError, ResultsError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"results: wrote the table into {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
