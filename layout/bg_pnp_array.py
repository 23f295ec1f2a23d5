#!/usr/bin/env python3
"""Bandgap PNP array, 5 by 5 common centroid"""

import sys
import tempfile
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import (  # noqa: E402
    LI, LICON, MCON, MET1, MET2, MET3, PSDM, TAP, VIA1, VIA2,
    MET2_LABEL, MET3_LABEL, kit_gds,
)

TOP = "bg_pnp_array"
KIT_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# The kit's cell, in its own coordinates (read from the kit's GDS, checked at build time)
UNIT = 6.7                        # prBoundary and psdm outline, square
NWELL_IN = 0.765                  # n-well (base) from the cell's edge
TAP_OUT = (0.13, 0.635)           # collector p-tap ring, from the cell's edge
BASE_RING = (0.945, 1.305)        # base n-tap ring (and its li1), from the cell's edge
EMITTER_M1 = (1.825, 4.875)       # the cell's own met1 plate on the emitter
HALF = UNIT / 2

# Pitch from DRC (signoff's KLayout deck and Magic's full rules, both tried): the cell's
# n-well is 5.17 square, so n-well to n-well spacing of 1.27 (nwell.2a) needs
# PITCH - 5.17 >= 1.27; 6.43 fails nwell.2a. At 6.44 the collector p-tap rings of
# neighbours just touch (0.13 + 6.44 = 6.57) and merge into one tap. Any pitch up to 6.70
# leaves a tap and li1 gap under 0.27 (difftap.3, li.3; 6.50 fails both), and from 6.71
# the psdm outlines of neighbours stand 0.01 apart (psdm.1, 0.38) and would need filling.
PITCH = 6.44
N = 5
CENTRE = (2, 2)

# Net of the guard ring, which is a p-tap on the substrate and so on every collector: vsub.
GUARD_NET = "vsub"

# Guard ring: p-tap of GUARD_W, GUARD_GAP outside the array's outline
GUARD_GAP = 1.0
GUARD_W = 0.6

# Routing widths
STRAP_W = 2.0          # met1 base strap between neighbours
LOOP_W = 1.0           # met2 loop of eb
EXIT_W = 1.0           # met3 exits of ea and eb
BRIDGE_W = 0.6         # li1 bridge from the outer collector rings to the guard ring
PORT_OUT = 1.5         # how far exits run past the guard ring's outer edge


def role(col, row):
    """'ea', 'eb' or 'dummy' for the cell at (col, row)."""
    if (col, row) == CENTRE:
        return "ea"
    if max(abs(col - CENTRE[0]), abs(row - CENTRE[1])) == 1:
        return "eb"
    return "dummy"


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square_ring(cell, layer, x0, y0, x1, y1, width):
    """Four rectangles forming a ring whose outer edge is (x0, y0)-(x1, y1)."""
    rect(cell, layer, x0, y0, x1, y0 + width)
    rect(cell, layer, x0, y1 - width, x1, y1)
    rect(cell, layer, x0, y0 + width, x0 + width, y1 - width)
    rect(cell, layer, x1 - width, y0 + width, x1, y1 - width)


def cuts_along(cell, layer, size, x0, y0, x1, y1, pitch):
    """A row or column of square cuts centred in the box (x0, y0)-(x1, y1)."""
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - size) / pitch) + 1)
    span = (count - 1) * pitch
    for index in range(count):
        if horizontal:
            cx = (x0 + x1) / 2 - span / 2 + index * pitch
            cy = (y0 + y1) / 2
        else:
            cx = (x0 + x1) / 2
            cy = (y0 + y1) / 2 - span / 2 + index * pitch
        rect(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def cut_array(cell, layer, size, cx, cy, count, pitch):
    """count by count square cuts centred on (cx, cy)."""
    span = (count - 1) * pitch
    for i in range(count):
        for j in range(count):
            x = cx - span / 2 + i * pitch
            y = cy - span / 2 + j * pitch
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def load_kit_cell():
    """The kit's PNP cell as a raw cell, after checking the geometry this script relies on."""
    cells = gdstk.read_rawcells(str(kit_gds()))
    if KIT_CELL not in cells:
        raise RuntimeError(f"{KIT_CELL} is not in {kit_gds()}")
    raw = cells[KIT_CELL]
    if raw.dependencies(True):
        raise RuntimeError(f"{KIT_CELL} has subcells; this script expects a flat cell")
    # read a copy once to check the outline, wells and rings this script is drawn against
    probe = gdstk.Library()
    probe.add(raw)
    with tempfile.TemporaryDirectory() as folder:
        scratch = Path(folder) / "kit_pnp.gds"
        probe.write_gds(str(scratch))
        cell = gdstk.read_gds(str(scratch)).cells[0]

    def bbox(layer):
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
        (x0, y0), (x1, y1) = gdstk.Polygon(
            [pt for p in shapes for pt in p.points]).bounding_box()
        return round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)

    expect = {
        (236, 0): (0.13, 0.13, 6.57, 6.57),  # prBoundary
        (64, 20): (NWELL_IN, NWELL_IN, UNIT - NWELL_IN, UNIT - NWELL_IN),
        MET1: (EMITTER_M1[0], EMITTER_M1[0], EMITTER_M1[1], EMITTER_M1[1]),
        PSDM: (0.0, 0.0, UNIT, UNIT),
    }
    for layer, box in expect.items():
        got = bbox(layer)
        if any(abs(a - b) > 1e-3 for a, b in zip(got, box)):
            raise RuntimeError(f"{KIT_CELL}: layer {layer} spans {got}, expected {box}")
    rings = sorted(
        tuple(round(v, 3) for corner in p.bounding_box() for v in corner)
        for p in cell.polygons if (p.layer, p.datatype) == TAP)
    want = sorted([(TAP_OUT[0],) * 2 + (UNIT - TAP_OUT[0],) * 2,
                   (BASE_RING[0],) * 2 + (UNIT - BASE_RING[0],) * 2])
    if rings != want:
        raise RuntimeError(f"{KIT_CELL}: tap rings span {rings}, expected {want}")
    labels = {lab.text: tuple(round(v, 3) for v in lab.origin) for lab in cell.labels}
    for text, where in {"Emitter": (3.39, 3.39), "Base": (3.245, 5.61),
                        "Collector": (3.32, 6.38)}.items():
        if labels.get(text) != where:
            raise RuntimeError(f"{KIT_CELL}: label {text} at {labels.get(text)}, expected {where}")
    return raw


def draw_base(top, x, y, dummy):
    """Base ring of one unit up to met1; a dummy's emitter shorted to it by a met1 plate."""
    a, b = BASE_RING
    # mcons along the kit's li1 base ring, on its centre line, clear of the corners
    mid = (a + b) / 2
    lo, hi = b + 0.1, UNIT - b - 0.1
    for x0, y0, x1, y1 in (
        (lo, mid, hi, mid), (lo, UNIT - mid, hi, UNIT - mid),
        (mid, lo, mid, hi), (UNIT - mid, lo, UNIT - mid, hi),
    ):
        cuts_along(top, MCON, 0.17, x + x0, y + y0, x + x1, y + y1, 0.5)
    if dummy:
        rect(top, MET1, x + a, y + a, x + UNIT - a, y + UNIT - a)
    else:
        square_ring(top, MET1, x + a, y + a, x + UNIT - a, y + UNIT - a, b - a)


def draw_emitter_stack(top, x, y, up_to_met3):
    """The same via stack on every active unit: via1 array onto a met2 plate; via2 and met3 where a net leaves."""
    cx, cy = x + HALF, y + HALF
    cut_array(top, VIA1, 0.15, cx, cy, 4, 0.5)
    rect(top, MET2, cx - 1.15, cy - 1.15, cx + 1.15, cy + 1.15)
    if up_to_met3:
        cut_array(top, VIA2, 0.2, cx, cy, 3, 0.6)
        rect(top, MET3, cx - 1.15, cy - 1.15, cx + 1.15, cy + 1.15)


def draw_base_straps(top):
    """met1 straps between the base rings of neighbours, over the shared collector ring."""
    a, b = BASE_RING
    for col in range(N):
        for row in range(N):
            x, y = col * PITCH, row * PITCH
            mid = y + HALF
            if col + 1 < N:  # to the east neighbour
                rect(top, MET1, x + UNIT - b, mid - STRAP_W / 2,
                     x + PITCH + b, mid + STRAP_W / 2)
            mid = x + HALF
            if row + 1 < N:  # to the north neighbour
                rect(top, MET1, mid - STRAP_W / 2, y + UNIT - b,
                     mid + STRAP_W / 2, y + PITCH + b)


def array_outline():
    return 0.0, 0.0, (N - 1) * PITCH + UNIT, (N - 1) * PITCH + UNIT


def draw_guard_ring(top):
    """p-tap ring with li1 and met1 around the array, tied to the collector grid by li1 bridges."""
    x0, y0, x1, y1 = array_outline()
    gx0, gy0 = x0 - GUARD_GAP - GUARD_W, y0 - GUARD_GAP - GUARD_W
    gx1, gy1 = x1 + GUARD_GAP + GUARD_W, y1 + GUARD_GAP + GUARD_W
    square_ring(top, TAP, gx0, gy0, gx1, gy1, GUARD_W)
    square_ring(top, LI, gx0, gy0, gx1, gy1, GUARD_W)
    square_ring(top, MET1, gx0, gy0, gx1, gy1, GUARD_W)
    e = 0.125  # psdm enclosure of tap
    square_ring(top, PSDM, gx0 - e, gy0 - e, gx1 + e, gy1 + e, GUARD_W + 2 * e)
    w = GUARD_W
    inner = (gx0 + w + 0.2, gx1 - w - 0.2)
    sides = (
        (inner[0], gy0 + w / 2, inner[1], gy0 + w / 2),
        (inner[0], gy1 - w / 2, inner[1], gy1 - w / 2),
        (gx0 + w / 2, inner[0] - gx0 + gy0, gx0 + w / 2, gy1 - (inner[0] - gx0)),
        (gx1 - w / 2, inner[0] - gx0 + gy0, gx1 - w / 2, gy1 - (inner[0] - gx0)),
    )
    for sx0, sy0, sx1, sy1 in sides:
        cuts_along(top, LICON, 0.17, sx0, sy0, sx1, sy1, 0.5)
        cuts_along(top, MCON, 0.17, sx0, sy0, sx1, sy1, 0.5)
    # li1 bridges from each outer unit's collector ring to the guard ring
    t0, t1 = TAP_OUT
    for i in range(N):
        c = i * PITCH + HALF
        rect(top, LI, c - BRIDGE_W / 2, gy0 + w, c + BRIDGE_W / 2, y0 + t1)            # south
        rect(top, LI, c - BRIDGE_W / 2, y1 - t1, c + BRIDGE_W / 2, gy1 - w)            # north
        rect(top, LI, gx0 + w, c - BRIDGE_W / 2, x0 + t1, c + BRIDGE_W / 2)            # west
        rect(top, LI, x1 - t1, c - BRIDGE_W / 2, gx1 - w, c + BRIDGE_W / 2)            # east
    return gx0, gy0, gx1, gy1


def tie_guard_ring(top, ring, net, vss_exit_y):
    """Put the guard ring on its net by one via1 where that net's met2 exit crosses the ring.

    vss leaves west on met2 and vsub east on met2, both across the ring's met1, level with
    the centre row; the via1 sits under the exit of the ring's own net only.
    """
    gx0, gy0, gx1, gy1 = ring
    # vsub: a met2 stub from over the ring's east side out past it
    rect(top, MET2, gx1 - GUARD_W, vss_exit_y - 1.15, gx1 + PORT_OUT, vss_exit_y + 1.15)
    top.add(gdstk.Label("vsub", (gx1 + PORT_OUT - 0.5, vss_exit_y),
                        layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    crossings = {"vsub": gx1 - GUARD_W / 2, "vss": gx0 + GUARD_W / 2}
    if net not in crossings:
        raise ValueError(f"guard ring on unknown net {net}")
    x = crossings[net]
    for dy in (-0.75, -0.25, 0.25, 0.75):
        rect(top, VIA1, x - 0.075, vss_exit_y + dy - 0.075, x + 0.075, vss_exit_y + dy + 0.075)


def build():
    kit = load_kit_cell()
    lib = gdstk.Library(TOP)
    lib.add(kit)
    top = lib.new_cell(TOP)

    for col in range(N):
        for row in range(N):
            x, y = col * PITCH, row * PITCH
            top.add(gdstk.Reference(kit, (x, y)))
            kind = role(col, row)
            draw_base(top, x, y, dummy=(kind == "dummy"))
            if kind != "dummy":
                # ea leaves from the centre, eb from the unit below it
                exit_here = (col, row) in (CENTRE, (CENTRE[0], CENTRE[1] - 1))
                draw_emitter_stack(top, x, y, up_to_met3=exit_here)
    draw_base_straps(top)

    # eb: met2 loop through the centres of the eight units around the centre
    cx = CENTRE[0] * PITCH + HALF
    cy = CENTRE[1] * PITCH + HALF
    h = LOOP_W / 2
    square_ring(top, MET2, cx - PITCH - h, cy - PITCH - h, cx + PITCH + h, cy + PITCH + h, LOOP_W)

    ring = draw_guard_ring(top)
    gx0, gy0, gx1, gy1 = ring

    # ea north and eb south on met3, along the centre column
    e = EXIT_W / 2
    rect(top, MET3, cx - e, cy, cx + e, gy1 + PORT_OUT)
    rect(top, MET3, cx - e, gy0 - PORT_OUT, cx + e, cy - PITCH)
    top.add(gdstk.Label("ea", (cx, gy1 + PORT_OUT - 0.5),
                        layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
    top.add(gdstk.Label("eb", (cx, gy0 - PORT_OUT + 0.5),
                        layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    # vss west on met2, from the middle dummy of the west column
    vx = 0 * PITCH + HALF
    vy = CENTRE[1] * PITCH + HALF
    cut_array(top, VIA1, 0.15, vx, vy, 4, 0.5)
    rect(top, MET2, gx0 - PORT_OUT, vy - 1.15, vx + 1.15, vy + 1.15)
    top.add(gdstk.Label("vss", (gx0 - PORT_OUT + 0.5, vy),
                        layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    tie_guard_ring(top, ring, GUARD_NET, vy)
    return lib


def main():
    if len(sys.argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        sys.exit(2)
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(out))


if __name__ == "__main__":
    main()
