#!/usr/bin/env python3
"""Bandgap core resistor array"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import (LI, LICON, MCON, MET1, MET1_LABEL, MET2, NPC, POLY, POLY_RES, PSDM, RPM, TAP,
                    VIA1)

CELL = "bg_res"

# unit and pitch, um
LENGTH = 97.0
HALF = LENGTH / 2
# The units sit at the 0.21 um of poly.2, which both DRC decks accept between res_high_po
# bodies under one rpm, rather than at the generator's 0.48 um.
PITCH = 0.56
UNITS_R2 = 68
UNITS_R1 = 6

# tracks, ring and port pads, um
BAR_GAP = 0.20
BAR_WIDTH = 0.25
RING_GAP = 1.0
RING_WIDTH = 0.41
PAD_REACH = 1.2
LOOP_WIDTH = 0.30
LOOP_GAP = 1.0


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))


def slot_roles():
    """Slot order: dummy, A B .. A B, six R1 units, B A .. B A, dummy."""
    half = ["a", "b"] * (UNITS_R2 // 2)
    return ["dummy"] + half + ["c"] * UNITS_R1 + half[::-1] + ["dummy"]


def slot_x(slot, count):
    return (slot - (count - 1) / 2) * PITCH


def head_y(end):
    """Inner and outer edge of the contact head at end +1 (top) or -1 (bottom)."""
    return end * (HALF - 0.08), end * (HALF + 2.08)


def draw_unit(cell, x, with_metal):
    # draw the body and its marker
    box(cell, POLY, x - 0.175, -(HALF + 2.08), x + 0.175, HALF + 2.08)
    box(cell, POLY_RES, x - 0.175, -HALF, x + 0.175, HALF)

    for end in (1, -1):
        # contact the head on li
        box(cell, LICON, x - 0.095, end * HALF, x + 0.095, end * (HALF + 2.0))
        inner, outer = head_y(end)
        box(cell, LI, x - 0.175, inner, x + 0.175, outer)
        if not with_metal:
            continue

        # Draw the mcon row and met1. The met1 is 0.29 wide, not the generator's 0.25, so that a via1 fits.
        for index in range(6):
            y = HALF + 0.015 + index * 0.36
            box(cell, MCON, x - 0.085, end * y, x + 0.085, end * (y + 0.17))
        box(cell, MET1, x - 0.145, end * (HALF - 0.055), x + 0.145, end * (HALF + 2.05))


def via_stack(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def head_via_y(end):
    return end * (HALF + 1.0)


def chain_links(slots, first_end):
    """(slot, next slot, end) for every series link of a serpentine chain."""
    links = []
    end = first_end
    for here, there in zip(slots, slots[1:]):
        end = -end
        links.append((here, there, end))
    return links


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bg_res.py OUTPUT.gds")
    output = Path(sys.argv[1])

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)

    roles = slot_roles()
    count = len(roles)
    xs = [slot_x(slot, count) for slot in range(count)]
    print(f"bg_res: {count} slots at {PITCH} um pitch")

    # draw the units, the dummies without metal
    for slot, role in enumerate(roles):
        draw_unit(cell, xs[slot], role != "dummy")

    # share the implants over the whole array
    left, right = xs[0], xs[-1]
    box(cell, RPM, left - 0.635, -(HALF + 2.28), right + 0.635, HALF + 2.28)
    box(cell, PSDM, left - 0.285, -(HALF + 2.19), right + 0.285, HALF + 2.19)
    box(cell, NPC, left - 0.27, -(HALF + 2.175), right + 0.27, HALF + 2.175)

    # order the chains in series
    # R1 runs right to left, so that it starts next to the rb loop's drop.
    slots_a = [slot for slot, role in enumerate(roles) if role == "a"]
    slots_b = [slot for slot, role in enumerate(roles) if role == "b"]
    slots_c = [slot for slot, role in enumerate(roles) if role == "c"][::-1]

    # link R2a on met1 bars just outside the heads
    bar_inner = HALF + 2.05 + BAR_GAP
    bar_outer = bar_inner + BAR_WIDTH
    for here, there, end in chain_links(slots_a, -1):
        box(cell, MET1, xs[here] - 0.145, end * (HALF + 2.0), xs[here] + 0.145, end * bar_outer)
        box(cell, MET1, xs[there] - 0.145, end * (HALF + 2.0), xs[there] + 0.145, end * bar_outer)
        box(cell, MET1, xs[here] - 0.145, end * bar_inner, xs[there] + 0.145, end * bar_outer)

    # link R2b on met2 across the R2a heads
    for here, there, end in chain_links(slots_b, -1):
        y = head_via_y(end)
        via_stack(cell, xs[here], y)
        via_stack(cell, xs[there], y)
        box(cell, MET2, xs[here] - 0.16, y - 0.16, xs[there] + 0.16, y + 0.16)

    # link R1 on met1 between neighbouring heads
    for here, there, end in chain_links(slots_c, 1):
        box(cell, MET1, xs[here], end * (HALF - 0.055), xs[there], end * (HALF + 2.05))

    # ring the array with a p-tap on vsub
    ring_x = right + 0.635 + RING_GAP
    ring_y = HALF + 2.28 + RING_GAP
    outer_x = ring_x + RING_WIDTH
    outer_y = ring_y + RING_WIDTH
    for sign in (1, -1):
        box(cell, TAP, -outer_x, sign * ring_y, outer_x, sign * outer_y)
        box(cell, TAP, sign * ring_x, -outer_y, sign * outer_x, outer_y)
        box(cell, LI, -outer_x, sign * ring_y, outer_x, sign * outer_y)
        box(cell, LI, sign * ring_x, -outer_y, sign * outer_x, outer_y)
        box(cell, MET1, sign * ring_x, -outer_y, sign * outer_x, outer_y)
        box(cell, PSDM, -outer_x - 0.125, sign * (ring_y - 0.125), outer_x + 0.125, sign * (outer_y + 0.125))
        box(cell, PSDM, sign * (ring_x - 0.125), -outer_y - 0.125, sign * (outer_x + 0.125), outer_y + 0.125)

    # contact the ring every 0.5 um, the corners once
    middle_x = ring_x + RING_WIDTH / 2
    middle_y = ring_y + RING_WIDTH / 2
    steps_x = int(2 * middle_x / 0.5)
    steps_y = int(2 * middle_y / 0.5)
    for sign in (1, -1):
        for step in range(steps_x + 1):
            x = round((-steps_x / 2 + step) * 0.5 / 0.005) * 0.005
            box(cell, LICON, x - 0.085, sign * middle_y - 0.085, x + 0.085, sign * middle_y + 0.085)
        for step in range(1, steps_y):
            y = round((-steps_y / 2 + step) * 0.5 / 0.005) * 0.005
            box(cell, LICON, sign * middle_x - 0.085, y - 0.085, sign * middle_x + 0.085, y + 0.085)
            box(cell, MCON, sign * middle_x - 0.085, y - 0.085, sign * middle_x + 0.085, y + 0.085)
    label(cell, "vsub", -middle_x, 0)

    # tie both dummy heads to the ring on li
    for slot, sign in ((0, -1), (count - 1, 1)):
        for end in (1, -1):
            inner, outer = head_y(end)
            box(cell, LI, xs[slot], inner, sign * outer_x, outer)

    # join top and bring the ports out over the ring
    pad_y = outer_y + PAD_REACH
    top_a, top_b = slots_a[0], slots_b[0]
    box(cell, MET1, xs[top_a] - 0.145, -(HALF - 0.055), xs[top_b] + 0.145, -(HALF + 2.05))
    stubs = {"top": (top_a, -1), "ra": (slots_a[-1], -1), "rb": (slots_b[-1], -1),
             "rc": (slots_c[-1], 1)}
    loop_y = pad_y + LOOP_GAP
    for name, (slot, end) in stubs.items():
        reach = loop_y + 0.16 if name == "rb" else pad_y
        box(cell, MET1, xs[slot] - 0.145, end * (HALF + 2.0), xs[slot] + 0.145, end * reach)
        label(cell, name, xs[slot], end * (pad_y - 0.2))

    # carry rb around the right side to the first R1 unit on met2
    loop_x = outer_x + LOOP_GAP
    rb_x = xs[slots_b[-1]]
    r1_x = xs[slots_c[0]]
    half_width = LOOP_WIDTH / 2
    via_stack(cell, rb_x, -loop_y)
    box(cell, MET2, rb_x, -loop_y - half_width, loop_x + half_width, -loop_y + half_width)
    box(cell, MET2, loop_x - half_width, -loop_y - half_width, loop_x + half_width, loop_y + half_width)
    box(cell, MET2, r1_x, loop_y - half_width, loop_x + half_width, loop_y + half_width)
    box(cell, MET2, r1_x - half_width, head_via_y(1), r1_x + half_width, loop_y + half_width)
    via_stack(cell, r1_x, head_via_y(1))

    # report the size and write
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"bg_res: {x1 - x0:.2f} x {y1 - y0:.2f} um")

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"bg_res: wrote {output}")


if __name__ == "__main__":
    main()
