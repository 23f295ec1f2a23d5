"""Op-amp input pair and mirror layout"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layers as L  # noqa: E402

GRID = 0.005

# contact and wire sizes
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
VIA = 0.15
VIA_PITCH = 0.32
VIA2 = 0.2
STRIP = 0.54
WIRE = 0.29
TAP = 0.41

# devices, finger widths from the schematic's W=55 and W=7.5 halves
PMOS_L = 1.0
PMOS_W = 55 / 4
PMOS_FINGERS = 4
NMOS_L = 4.0
NMOS_W = 7.5 / 2
NMOS_FINGERS = 2

# spacings
TAP_GAP = 0.6
RING_GAP = 0.8
POLY_END = 0.2
PAD_GAP = 0.4
ROW_GAP = 1.2


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def squares(self, layer, size, pitch, x0, y0, x1, y1, margin):
        """Fill a box with a centred array of cuts, keeping margin inside every side."""
        nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = snap(sx + i * pitch)
                y = snap(sy + j * pitch)
                self.rect(layer, x, y, x + size, y + size)

    def contacted_strip(self, x0, y0, x1, y1):
        """A vertical strip of diffusion contacts from li up to met1."""
        cx = (x0 + x1) / 2
        self.squares(L.LICON, CONTACT, CONTACT_PITCH, cx - 0.085, y0, cx + 0.085, y1, 0.12)
        self.rect(L.LI, cx - WIRE / 2, y0 + 0.04, cx + WIRE / 2, y1 - 0.04)
        self.squares(L.MCON, CONTACT, MCON_PITCH, cx - 0.085, y0, cx + 0.085, y1, 0.13)
        self.rect(L.MET1, cx - WIRE / 2, y0 + 0.07, cx + WIRE / 2, y1 - 0.07)

    def via_column(self, cx, y0, y1):
        """Two via1 cuts on a strip where it meets its bus."""
        yc = snap((y0 + y1) / 2)
        for dy in (-VIA_PITCH / 2, VIA_PITCH / 2):
            self.rect(L.VIA1, cx - VIA / 2, yc + dy - VIA / 2, cx + VIA / 2, yc + dy + VIA / 2)

    def via2(self, cx, cy):
        self.rect(L.VIA2, cx - VIA2 / 2, cy - VIA2 / 2, cx + VIA2 / 2, cy + VIA2 / 2)


def strip_x(left, length, index):
    x0 = left + index * (STRIP + length)
    return x0, x0 + STRIP


def gate_x(left, length, index):
    x0 = left + STRIP + index * (STRIP + length)
    return x0, x0 + length


def contact_strips(block, left, length, bottom, top, gates, source, drains, buses):
    """Contact the diffusion strips of a row onto their buses.

    Each gate's drain net comes from drains, and the strips alternate between the
    source net and the drains, so that neighbouring fingers share their strips."""
    strips = [source]
    for gate in gates:
        drain = drains.get(gate, source)
        strips.append(drain if strips[-1] == source else source)
    for index, net in enumerate(strips):
        x0, x1 = strip_x(left, length, index)
        block.contacted_strip(x0, bottom, x1, top)
        block.via_column((x0 + x1) / 2, *buses[net])


def tap_ring(block, x0, y0, x1, y1, implant):
    """A contacted tap ring of width TAP whose outer edge is the box given."""
    sides = [
        (x0, y0, x1, y0 + TAP),
        (x0, y1 - TAP, x1, y1),
        (x0, y0, x0 + TAP, y1),
        (x1 - TAP, y0, x1, y1),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        block.rect(L.TAP, sx0, sy0, sx1, sy1)
        block.rect(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        block.rect(L.LI, sx0 + 0.06, sy0 + 0.06, sx1 - 0.06, sy1 - 0.06)
        block.rect(L.MET1, sx0 + 0.06, sy0 + 0.06, sx1 - 0.06, sy1 - 0.06)

    # Stop the side arrays short of the corners, because cuts that overlap
    # merge into one oversized cut.
    inner = TAP + 0.1
    block.squares(L.LICON, CONTACT, CONTACT_PITCH, x0, y0, x1, y0 + TAP, 0.12)
    block.squares(L.LICON, CONTACT, CONTACT_PITCH, x0, y1 - TAP, x1, y1, 0.12)
    block.squares(L.LICON, CONTACT, CONTACT_PITCH, x0, y0 + inner, x0 + TAP, y1 - inner, 0.12)
    block.squares(L.LICON, CONTACT, CONTACT_PITCH, x1 - TAP, y0 + inner, x1, y1 - inner, 0.12)
    block.squares(L.MCON, CONTACT, MCON_PITCH, x0, y0, x1, y0 + TAP, 0.12)
    block.squares(L.MCON, CONTACT, MCON_PITCH, x0, y1 - TAP, x1, y1, 0.12)
    block.squares(L.MCON, CONTACT, MCON_PITCH, x0, y0 + inner, x0 + TAP, y1 - inner, 0.12)
    block.squares(L.MCON, CONTACT, MCON_PITCH, x1 - TAP, y0 + inner, x1, y1 - inner, 0.12)


def poly_pad(block, gx0, gx1, cy):
    """Poly contacts and their li pad across a gate, centred at height cy."""
    block.squares(L.LICON, CONTACT, CONTACT_PITCH, gx0, cy - 0.085, gx1, cy + 0.085, 0.16)
    block.rect(L.LI, gx0 + 0.085, cy - 0.165, gx1 - 0.085, cy + 0.165)


def draw_pmos(block, left, bottom, nets):
    """The pair in one row with a dummy at each end; returns its met2 buses."""
    length, width = PMOS_L, PMOS_W
    count = len(nets)
    right = left + count * (STRIP + length) + STRIP
    top = bottom + width

    # draw diffusion and implant
    block.rect(L.DIFF, left, bottom, right, top)
    block.rect(L.PSDM, left - 0.3, bottom - 0.125, right + 0.3, top + 0.125)

    # place o1 and da either side of tail
    buses = {}
    for net, share in (("o1", 0.25), ("tail", 0.5), ("da", 0.75)):
        yc = snap(bottom + width * share)
        buses[net] = (yc - 0.5, yc + 0.5)

    # assign strips from the gate order and contact them
    contact_strips(block, left, length, bottom, top, nets, "tail", {"inp": "da", "inn": "o1"}, buses)

    # draw gates, inp contacted above and inn below
    pad_top = top + PAD_GAP + 0.085
    pad_bottom = bottom - PAD_GAP - 0.085
    for index, net in enumerate(nets):
        gx0, gx1 = gate_x(left, length, index)
        cy = pad_bottom if net == "inn" else pad_top
        y0 = min(bottom - POLY_END, cy - 0.185)
        y1 = max(top + POLY_END, cy + 0.185)
        block.rect(L.POLY, gx0, y0, gx1, y1)
        poly_pad(block, gx0, gx1, cy)
        gc = (gx0 + gx1) / 2
        if net == "tail":
            # tie each dummy gate to its outer strip on li
            sx0, sx1 = strip_x(left, length, 0 if index == 0 else count)
            block.rect(L.LI, min(sx0 + 0.125, gx0 + 0.085), cy - 0.165,
                       max(sx1 - 0.125, gx1 - 0.085), cy + 0.165)
            block.rect(L.LI, sx0 + 0.125, bottom + 0.04, sx1 - 0.125, cy + 0.165)
        else:
            block.rect(L.MCON, gc - 0.085, cy - 0.085, gc + 0.085, cy + 0.085)

    # join each input's gates on met1
    for net, cy in (("inp", pad_top), ("inn", pad_bottom)):
        xs = [gate_x(left, length, i) for i, n in enumerate(nets) if n == net]
        x0 = xs[0][0] + 0.2
        x1 = xs[-1][1] - 0.2
        block.rect(L.MET1, x0, cy - 0.145, x1, cy + 0.145)
        block.rect(L.NPC, gate_x(left, length, 0)[0] - 0.1, cy - 0.185,
                   gate_x(left, length, count - 1)[1] + 0.1, cy + 0.185)
        block.label(L.MET1_LABEL, net, (x0 + x1) / 2, cy)

    # run the buses the full row length so that da and o1 see the same strips
    for y0, y1 in buses.values():
        block.rect(L.MET2, left, y0, right, y1)
    return buses


def draw_nmos(block, left, bottom, rows):
    """The mirror in two rows under shared gates; returns the gate line height and buses."""
    length, width = NMOS_L, NMOS_W
    count = len(rows[0])
    right = left + count * (STRIP + length) + STRIP
    gap_c = bottom + width + ROW_GAP / 2
    row_bottoms = [bottom + width + ROW_GAP, bottom]
    top = bottom + 2 * width + ROW_GAP
    buses = {}

    # draw diffusion and implant of both rows
    for row_bottom in row_bottoms:
        block.rect(L.DIFF, left, row_bottom, right, row_bottom + width)
    block.rect(L.NSDM, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)

    # contact each row onto its buses, the lower row mirrored
    for row, row_bottom in zip(rows, row_bottoms):
        heights = (0.6, snap(width / 2), width - 0.6)
        if row_bottom == bottom:
            order = ("da", "vss", "o1")
        else:
            order = ("o1", "vss", "da")
        row_buses = {}
        for net, h in zip(order, heights):
            row_buses[net] = (row_bottom + h - 0.3, row_bottom + h + 0.3)
            block.rect(L.MET2, left, row_bottom + h - 0.3, right, row_bottom + h + 0.3)
        buses[row_bottom] = row_buses
        contact_strips(block, left, length, row_bottom, row_bottom + width, row, "vss",
                       {"m3": "da", "m4": "o1"}, row_buses)

    # join the outer vss strips across the gap
    for index in (0, count):
        x0, x1 = strip_x(left, length, index)
        cx = (x0 + x1) / 2
        block.rect(L.LI, cx - WIRE / 2, bottom + width - 0.1, cx + WIRE / 2, bottom + width + ROW_GAP + 0.1)
        block.rect(L.MET1, cx - WIRE / 2, bottom + width - 0.1, cx + WIRE / 2, bottom + width + ROW_GAP + 0.1)

    # draw gates through both rows, contacted in the gap
    for index, net in enumerate(rows[0]):
        gx0, gx1 = gate_x(left, length, index)
        block.rect(L.POLY, gx0, bottom - POLY_END, gx1, top + POLY_END)
        poly_pad(block, gx0, gx1, gap_c)
        if net == "dummy":
            # tie the dummy gate to its outer strip on li
            sx0, sx1 = strip_x(left, length, 0 if index == 0 else count)
            block.rect(L.LI, min(sx0 + 0.125, gx0 + 0.085), gap_c - 0.165,
                       max(sx1 - 0.125, gx1 - 0.085), gap_c + 0.165)
        else:
            block.squares(L.MCON, CONTACT, 0.6, gx0, gap_c - 0.085, gx1, gap_c + 0.085, 0.3)
    block.rect(L.NPC, gate_x(left, length, 0)[0] - 0.1, gap_c - 0.185,
               gate_x(left, length, count - 1)[1] + 0.1, gap_c + 0.185)

    # join the mirror gates on met1
    gx0 = gate_x(left, length, 1)[0] + 0.2
    gx1 = gate_x(left, length, count - 2)[1] - 0.2
    block.rect(L.MET1, gx0, gap_c - 0.145, gx1, gap_c + 0.145)
    return gap_c, buses


def build(path):
    block = Block("bg_inpair")

    # order the pair as dummy, xm1a, xm2a, xm2b, xm1b, dummy
    pmos_gates = (["tail"] + ["inp"] * PMOS_FINGERS + ["inn"] * (2 * PMOS_FINGERS)
                  + ["inp"] * PMOS_FINGERS + ["tail"])
    # cross the mirror, xm3a xm4a above and xm4b xm3b below
    upper = ["dummy"] + ["m3"] * NMOS_FINGERS + ["m4"] * NMOS_FINGERS + ["dummy"]
    lower = ["dummy"] + ["m4"] * NMOS_FINGERS + ["m3"] * NMOS_FINGERS + ["dummy"]

    # plan the rows bottom up
    ring_y0 = 0.0
    nmos_bottom = ring_y0 + TAP + 1.0
    nmos_top = nmos_bottom + 2 * NMOS_W + ROW_GAP
    bar_y0 = nmos_top + 1.0
    bar_y1 = bar_y0 + TAP
    well_y0 = bar_y1 + RING_GAP
    ntap_y0 = well_y0 + 0.4
    pmos_bottom = ntap_y0 + TAP + 1.09
    pmos_top = pmos_bottom + PMOS_W
    ntap_y1 = pmos_top + 1.09 + TAP
    well_y1 = ntap_y1 + 0.4
    ring_y1 = well_y1 + RING_GAP + TAP

    # plan the columns
    ring_x0 = 0.0
    well_x0 = ring_x0 + TAP + RING_GAP
    ntap_x0 = well_x0 + 0.4
    pmos_left = ntap_x0 + TAP + TAP_GAP
    pmos_width = len(pmos_gates) * (STRIP + PMOS_L) + STRIP
    pmos_right = pmos_left + pmos_width
    ntap_x1 = pmos_right + TAP_GAP + TAP
    well_x1 = ntap_x1 + 0.4
    ring_x1 = well_x1 + RING_GAP + TAP
    center = snap(pmos_left + pmos_width / 2)
    nmos_width = len(upper) * (STRIP + NMOS_L) + STRIP
    nmos_left = snap(center - nmos_width / 2)

    # draw the pair in its own well with a tail n-tap ring
    print(f"bg_inpair: pair of {len(pmos_gates)} gates, W={PMOS_W:.4g} L={PMOS_L:g}")
    pmos_buses = draw_pmos(block, pmos_left, pmos_bottom, pmos_gates)
    block.rect(L.NWELL, well_x0, well_y0, well_x1, well_y1)
    tap_ring(block, ntap_x0, ntap_y0, ntap_x1, ntap_y1, L.NSDM)

    # extend the tail bus onto the n-tap ring
    tail_y0, tail_y1 = pmos_buses["tail"]
    block.rect(L.MET2, ntap_x0, tail_y0, ntap_x1, tail_y1)
    for cx in (ntap_x0 + TAP / 2, ntap_x1 - TAP / 2):
        block.via_column(cx, tail_y0, tail_y1)
    block.label(L.MET2_LABEL, "tail", ntap_x0 + TAP / 2, (tail_y0 + tail_y1) / 2)

    # draw the mirror
    print(f"bg_inpair: mirror of 2 x {len(upper)} gates, W={NMOS_W:.4g} L={NMOS_L:g}")
    gap_c, nmos_buses = draw_nmos(block, nmos_left, nmos_bottom, [upper, lower])

    # ring the block in vsub p-tap and close the mirror's ring with a bar under the well
    tap_ring(block, ring_x0, ring_y0, ring_x1, ring_y1, L.PSDM)
    block.rect(L.TAP, ring_x0, bar_y0, ring_x1, bar_y1)
    block.rect(L.PSDM, ring_x0 - 0.125, bar_y0 - 0.125, ring_x1 + 0.125, bar_y1 + 0.125)
    block.rect(L.LI, ring_x0 + 0.06, bar_y0 + 0.06, ring_x1 - 0.06, bar_y1 - 0.06)
    block.rect(L.MET1, ring_x0 + 0.06, bar_y0 + 0.06, ring_x1 - 0.06, bar_y1 - 0.06)
    block.squares(L.LICON, CONTACT, CONTACT_PITCH, ring_x0 + TAP + 0.1, bar_y0, ring_x1 - TAP - 0.1, bar_y1, 0.12)
    block.squares(L.MCON, CONTACT, MCON_PITCH, ring_x0 + TAP + 0.1, bar_y0, ring_x1 - TAP - 0.1, bar_y1, 0.12)
    block.label(L.MET1_LABEL, "vsub", center, ring_y0 + TAP / 2)

    # drop da and o1 on met3, mirrored about the centre line
    pmos_bus = {net: sum(pmos_buses[net]) / 2 for net in ("da", "o1")}
    for net, cx in (("da", center - 1.0), ("o1", center + 1.0)):
        stops = [pmos_bus[net]] + [sum(row[net]) / 2 for row in nmos_buses.values()]
        block.rect(L.MET3, cx - 0.3, min(stops) - 0.3, cx + 0.3, max(stops) + 0.3)
        for cy in stops:
            block.via2(cx, cy)

    # tie the mirror gates to the da drop
    cx = center - 1.0
    block.rect(L.VIA1, cx - VIA / 2, gap_c - VIA / 2, cx + VIA / 2, gap_c + VIA / 2)
    block.rect(L.MET2, cx - 0.3, gap_c - 0.3, cx + 0.3, gap_c + 0.3)
    block.via2(cx, gap_c)

    # label ports and the da probe on the buses
    block.label(L.MET2_LABEL, "da", center - 4.0, pmos_bus["da"])
    block.label(L.MET2_LABEL, "o1", center + 4.0, pmos_bus["o1"])
    vss_row = max(nmos_buses)
    block.label(L.MET2_LABEL, "vss", center, sum(nmos_buses[vss_row]["vss"]) / 2)

    # write the library
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(block.cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    width = ring_x1 - ring_x0
    height = ring_y1 - ring_y0
    print(f"bg_inpair: {width:.2f} x {height:.2f} um written to {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bg_inpair.py OUTPUT.gds")
    build(sys.argv[1])
