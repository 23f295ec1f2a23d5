"""Crossings configuration"""

# Type out runs/crossings.toml from the main configuration: the five crossings of the
# specification's ranges as corners, without the logic and flow benches, the faults and
# the rows pinned to one crossing.
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = (
    ("ff_hot_low", "ff", 1.6, 70, "low"),
    ("ss_hot_high", "ss", 1.95, 70, "high"),
    ("ff_cold_low", "ff", 1.6, 0, "low"),
    ("ss_cold_reslow", "ss", 1.6, 0, "low"),
    ("ff_hot_reshigh", "ff", 1.95, 70, "high"),
)


def main():
    main_config = (ROOT / "signoff" / "ilmtrimbandgap.toml").read_text()

    # Drop the logic benches and the planted faults
    main_config = main_config[:main_config.index("\n# Planted faults")] + "\n"
    main_config = re.sub(r"# Trim register\n(\[\[bench\]\]\n(?:[^\n]+\n)+\n?)+", "", main_config)

    # Drop the rows pinned to one crossing with at, which the crossings run as corners
    main_config = re.sub(r"\[\[spec\]\]\n(?:(?!\[\[)[^\n]+\n)*?at = [^\n]+\n(?:[^\n]+\n)*\n?", "", main_config)

    # Add the crossings after the simulator options
    corners = ["# Crossings of the specification's ranges, outside CI"]
    for name, process, vdd, temp, passives in CORNERS:
        corners.append(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                       f'res = "{passives}"\ncap = "{passives}"\n')
    head, tail = main_config.split("\n[library]", 1)
    text = ("# Typed out by runs/make_crossings.py from signoff/ilmtrimbandgap.toml, do not edit by hand\n"
            + head + "\n" + "\n".join(corners) + "\n[library]" + tail)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
