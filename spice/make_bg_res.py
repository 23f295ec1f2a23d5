#!/usr/bin/env python3
"""Type out bg_res.sp, the core resistors as repeated res_high_po units."""

UNIT = "sky130_fd_pr__res_high_po w=0.35 l=97"


def chain(prefix, start, end, units, node):
    lines = []
    for index in range(1, units + 1):
        left = start if index == 1 else f"{node}{index - 1}"
        right = end if index == units else f"{node}{index}"
        lines.append(f"x{prefix}_{index} {left} {right} vsub {UNIT}")
    return lines


def main():
    lines = [
        "* Bandgap core resistors",
        "* Typed out by spice/make_bg_res.py; edit the generator, not this file.",
        "",
        ".subckt bg_res top ra rb rc vsub",
        "",
        "* R2a, 68 units of 97.5 kOhm with the head, 68/6 puts the zero-slope point at 27 C",
        *chain("r2a", "top", "ra", 68, "na"),
        "",
        "* R2b, same 68 units",
        *chain("r2b", "top", "rb", 68, "nb"),
        "",
        "* R1, 6 units of 585 kOhm in all, VT ln 8 of 54 mV gives 93 nA a branch at tt",
        *chain("r1", "rb", "rc", 6, "nc"),
        "",
        ".ends bg_res",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
