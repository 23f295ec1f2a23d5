#!/usr/bin/env python3
"""Type out bg_trim.sp, the trim ladder and its 64:1 switch tree."""

BOTTOM_UNITS = 57
TOP_UNITS = 61
TAPS = 64
LEVELS = 6
SWITCH_W = 0.5
SWITCH_L = 0.5


def junctions(width):
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def nfet(name, drain, gate, source, width, length):
    return (f"{name} {drain} {gate} {source} vsub sky130_fd_pr__nfet_01v8 "
            f"w={width} l={length} {junctions(width)}")


def pfet(name, drain, gate, source, width, length):
    return (f"{name} {drain} {gate} {source} vdd sky130_fd_pr__pfet_01v8 "
            f"w={width} l={length} {junctions(width)}")


def resistor(name, top, bottom, length):
    return f"{name} {top} {bottom} vsub sky130_fd_pr__res_high_po w=0.35 l={length}"


def tree_node(level, index):
    if level == 0:
        return f"tap{index}"
    if level == LEVELS:
        return "vtap"
    return f"sel{level}_{index}"


def netlist():
    ports = " ".join(["vbg"] + [f"t{bit}" for bit in range(LEVELS)] + ["vtap", "vdd", "vss", "vsub"])
    lines = ["* Bandgap trim ladder", "* Typed out by spice/make_bg_trim.py; edit the generator, not this file.", "",
             f".subckt bg_trim {ports}", ""]

    # bottom string
    lines.append(f"* {BOTTOM_UNITS} core units of 97.5 kOhm up to tap0, so code 32 gives VBG times 0.4851")
    nodes = ["vss"] + [f"bot{index}" for index in range(1, BOTTOM_UNITS)] + ["tap0"]
    for index in range(BOTTOM_UNITS):
        lines.append(resistor(f"xrb{index + 1}", nodes[index + 1], nodes[index], 97))
    lines.append("")

    # step string
    lines.append("* step units of 16.2 kOhm, one sixth of a core unit, 1.60 mV a code at VBG 1.237 V")
    for index in range(TAPS - 1):
        lines.append(resistor(f"xrs{index + 1}", f"tap{index + 1}", f"tap{index}", 15.31))
    lines.append("")

    # top string
    lines.append(f"* {TOP_UNITS} core units from tap63 to VBG, ladder total 12.5 MOhm, 99 nA at tt")
    nodes = ["tap63"] + [f"top{index}" for index in range(1, TOP_UNITS)] + ["vbg"]
    for index in range(TOP_UNITS):
        lines.append(resistor(f"xrt{index + 1}", nodes[index + 1], nodes[index], 97))
    lines.append("")

    # select inverters
    lines.append("* select inverters, narrow to keep leakage and gate load low")
    for bit in range(LEVELS):
        lines.append(pfet(f"xmp{bit}", f"tb{bit}", f"t{bit}", "vdd", 0.42, 0.5))
        lines.append(nfet(f"xmn{bit}", f"tb{bit}", f"t{bit}", "vss", 0.42, 0.5))
    lines.append("")

    # switch tree
    for level in range(LEVELS):
        lines.append(
            f"* tree level {level + 1}, bit t{level}, L=0.5 for low leakage at ff_hot, six in series are 190 kOhm "
            "at ss_cold, harmless because vtap drives only a gate"
            if level == 0 else f"* tree level {level + 1}, bit t{level}")
        for index in range(TAPS >> (level + 1)):
            out = tree_node(level + 1, index)
            low = tree_node(level, 2 * index)
            high = tree_node(level, 2 * index + 1)
            lines.append(nfet(f"xm{level + 1}_{2 * index}", out, f"tb{level}", low, SWITCH_W, SWITCH_L))
            lines.append(nfet(f"xm{level + 1}_{2 * index + 1}", out, f"t{level}", high, SWITCH_W, SWITCH_L))
        lines.append("")

    lines.append(".ends bg_trim")
    return "\n".join(lines) + "\n"


def main():
    print(netlist(), end="")


if __name__ == "__main__":
    main()
