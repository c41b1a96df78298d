from pathlib import Path

import gdstk

HIGH_PO_W = 5.73  # a kit width, so Magic extracts the fixed-width device
HIGH_PO_PITCH = HIGH_PO_W + 1.0

OUT = Path("build/gds")

# LAYERS
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44),
}
PIN = {"m1": 68, "m2": 69, "m3": 70, "m4": 71}

# cut size, cut space, enclosure by the metal below and above
CUT = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.2, 0.2, 0.085, 0.065),
    "via3": (0.2, 0.2, 0.09, 0.065),
}
METALS = ["li", "m1", "m2", "m3", "m4"]
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Centre an array of square cuts in a box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def stack(self, x0, y0, x1, y1, low, high):
        """Metals low to high over one box, with cuts between them."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.box(metal, x0, y0, x1, y1)
        for lower, upper in zip(levels, levels[1:]):
            cut = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}[lower]
            size, space, enc_low, enc_high = CUT[cut]
            inset = max(enc_low, enc_high)
            self.cuts(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)

    def pin(self, metal, name, x0, y0, x1, y1):
        self.box(metal, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=PIN[metal], datatype=16))
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=PIN[metal], texttype=5))

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(OUT / f"{self.cell.name}.gds")


# TAP RINGS
def tap_ring(d, x0, y0, x1, y1, kind, width=0.41):
    """Tap ring whose inner edge is the box; li over it, no metal 1."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        d.box("tap", sx0, sy0, sx1, sy1)
        d.box("li", sx0, sy0, sx1, sy1)
        d.cuts("licon", sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12, 0.17, 0.34)
    d.box(implant, x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y0 + 0.125)
    d.box(implant, x0 - width - 0.125, y1 - 0.125, x1 + width + 0.125, y1 + width + 0.125)
    d.box(implant, x0 - width - 0.125, y0, x0 + 0.125, y1)
    d.box(implant, x1 - 0.125, y0, x1 + width + 0.125, y1)


def strap_ring_side(d, x0, y0, x1, y1):
    """Metal 1 over one stretch of a ring's li."""
    d.box("m1", x0, y0, x1, y1)
    d.cuts("mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.17, 0.19)


# TRANSISTOR ROWS
def mos_island(d, x0, y0, length, finger, gates, regions, up, bus, ring_y, body=None, widths=None):
    """One diffusion of fingers; regions go up or down to their met2 buses.

    gates: net of each poly finger, None for a dummy.
    regions: net of each diffusion between and beside the fingers.
    """
    pitch = length + 0.3
    x1 = x0 + len(gates) * pitch + 0.3
    half = {net: (widths or {}).get(net, 0.5) / 2 for net in bus}
    d.box("diff", x0, y0, x1, y0 + finger)
    bar = (y0 - 0.6, y0 - 0.27)

    # FINGERS
    for k, net in enumerate(gates):
        gx = x0 + 0.3 + k * pitch
        d.box("poly", gx, bar[1], gx + length, y0 + finger + 0.13)
        if net is None:
            cx = gx + length / 2
            d.box("poly", cx - 0.165, bar[0], cx + 0.165, bar[1])
            d.box("licon", cx - 0.085, bar[0] + 0.08, cx + 0.085, bar[1] - 0.08)

            # the gate joins the diffusion on both sides, so the dummy has one net on all three ends
            inner = k + 1 if k == 0 else k
            rx = x0 + 0.15 + inner * pitch
            d.box("li", min(rx, cx) - 0.085, bar[0], max(rx, cx) + 0.085, bar[1])
            d.box("li", rx - 0.085, bar[0], rx + 0.085, y0 + 0.2)

    # GATE BARS
    k = 0
    while k < len(gates):
        net = gates[k]
        if net is None:
            k += 1
            continue
        last = k
        while last + 1 < len(gates) and gates[last + 1] == net:
            last += 1
        gx0 = x0 + 0.3 + k * pitch
        gx1 = x0 + 0.3 + last * pitch + length
        d.box("poly", gx0, bar[0], gx1, bar[1])
        inner = [x0 + 0.15 + r * pitch for r in range(k + 1, last + 1) if regions[r] in up]
        d.box("li", inner[0] - 0.085, bar[0], inner[-1] + 0.085, bar[1])
        for cx in inner:
            d.box("licon", cx - 0.085, bar[0] + 0.08, cx + 0.085, bar[1] - 0.08)
            d.box("mcon", cx - 0.085, bar[0] + 0.08, cx + 0.085, bar[1] - 0.08)
            top = bar[1] - 0.02
            d.box("m1", cx - 0.13, bus[net] - 0.25, cx + 0.13, top)
            d.box("via1", cx - 0.075, bus[net] - 0.075, cx + 0.075, bus[net] + 0.075)
        k = last + 1
    d.box("npc", x0, bar[0] - 0.02, x1, bar[1] + 0.02)

    # SOURCE AND DRAIN
    rows = int((finger - 0.2 - 0.17) / 0.34) + 1
    span = (rows - 1) * 0.34 + 0.17
    ly0 = y0 + (finger - span) / 2
    for r, net in enumerate(regions):
        cx = x0 + 0.15 + r * pitch
        for j in range(rows):
            d.box("licon", cx - 0.085, ly0 + j * 0.34, cx + 0.085, ly0 + j * 0.34 + 0.17)
        d.box("li", cx - 0.085, ly0 - 0.08, cx + 0.085, ly0 + span + 0.08)
        d.cuts("mcon", cx - 0.085, ly0, cx + 0.085, ly0 + span, 0.17, 0.19)
        if net in up:
            d.box("m1", cx - 0.13, y0 + 0.04, cx + 0.13, bus[net] + half[net])
        else:
            d.box("m1", cx - 0.13, bus[net] - half[net], cx + 0.13, y0 + finger - 0.04)
            if net == body:
                d.box("mcon", cx - 0.085, ring_y[0] + 0.12, cx + 0.085, ring_y[0] + 0.29)
        d.cuts("via1", cx - 0.075, bus[net] - half[net] + 0.085, cx + 0.075, bus[net] + half[net] - 0.085, 0.15, 0.17)
    d.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + finger + 0.125)
    return x1


def finger_row(d, x0, y0, length, finger, gates, regions, down, widths=None):
    """One diffusion of fingers with a gate bar below and above it.

    gates: net of each poly finger, None for a dummy. regions: net of each diffusion between and
    beside the fingers; nets in down leave the row downwards, the others upwards. The bottom bar is
    contacted over the regions that leave upwards and the top bar over those that leave downwards,
    so every finger is fed from both ends. Returns the centre of each region and the bar contacts
    as (x, y) points, bottom bar first. Each region is strapped in metal 1 over the diffusion only.
    """
    widths = widths or {}
    centres, x = [], x0
    for r, net in enumerate(regions):
        width = widths.get(net, 0.3)
        centres.append(x + width / 2)
        x += width + (length if r < len(gates) else 0.0)
    x1 = x
    bottom = (y0 - 0.6, y0 - 0.27)
    top = (y0 + finger + 0.27, y0 + finger + 0.6)
    d.box("diff", x0, y0, x1, y0 + finger)

    # FINGERS
    for k, net in enumerate(gates):
        gx = centres[k] + widths.get(regions[k], 0.3) / 2
        if net is None:
            d.box("poly", gx, bottom[1], gx + length, y0 + finger + 0.13)
            cx = gx + length / 2
            d.box("poly", cx - 0.165, bottom[0], cx + 0.165, bottom[1])
            d.box("licon", cx - 0.085, bottom[0] + 0.08, cx + 0.085, bottom[1] - 0.08)

            # the gate joins the diffusion on both sides, so the dummy has one net on all three ends
            rx = centres[k + 1] if k == 0 else centres[k]
            d.box("li", min(rx, cx) - 0.085, bottom[0], max(rx, cx) + 0.085, bottom[1])
            d.box("li", rx - 0.085, bottom[0], rx + 0.085, y0 + 0.2)
        else:
            d.box("poly", gx, bottom[1], gx + length, top[0])

    # GATE BARS
    contacts = ([], [])
    k = 0
    while k < len(gates):
        if gates[k] is None:
            k += 1
            continue
        last = k
        while last + 1 < len(gates) and gates[last + 1] == gates[k]:
            last += 1
        gx0 = centres[k] + widths.get(regions[k], 0.3) / 2
        gx1 = centres[last + 1] - widths.get(regions[last + 1], 0.3) / 2
        for side, (b0, b1) in enumerate((bottom, top)):
            d.box("poly", gx0, b0, gx1, b1)
            d.box("npc", gx0 - 0.1, b0 - 0.1, gx1 + 0.1, b1 + 0.1)
            for r in range(k + 1, last + 1):
                if (regions[r] in down) != (side == 1):
                    continue
                cx = centres[r]
                d.box("licon", cx - 0.085, b0 + 0.08, cx + 0.085, b1 - 0.08)
                d.box("li", cx - 0.085, b0, cx + 0.085, b1)
                d.box("mcon", cx - 0.085, b0 + 0.08, cx + 0.085, b1 - 0.08)
                contacts[side].append((cx, (b0 + b1) / 2))
        k = last + 1
    d.box("npc", x0, bottom[0] - 0.1, x1, bottom[1] + 0.1)

    # SOURCE AND DRAIN
    rows = int((finger - 0.2 - 0.17) / 0.34) + 1
    span = (rows - 1) * 0.34 + 0.17
    ly0 = y0 + (finger - span) / 2
    for cx, net in zip(centres, regions):
        width = widths.get(net, 0.3)
        columns = max(1, int((width - 0.13 - 0.17) / 0.34 + 1e-6) + 1)
        first = cx - (columns - 1) * 0.34 / 2
        for i in range(columns):
            for j in range(rows):
                d.box("licon", first + i * 0.34 - 0.085, ly0 + j * 0.34, first + i * 0.34 + 0.085, ly0 + j * 0.34 + 0.17)
        half = (columns - 1) * 0.17 + 0.085
        d.box("li", cx - half, ly0 - 0.08, cx + half, ly0 + span + 0.08)
        d.cuts("mcon", cx - half, ly0, cx + half, ly0 + span, 0.17, 0.19)
    d.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + finger + 0.125)
    return centres, contacts, x1


# RESISTORS
def high_po(d, cx, y0, length, width=HIGH_PO_W):
    """Vertical res_high_po stripe from y0; returns the two met1 pads."""
    hw = width / 2
    body = (y0 + 2.08, y0 + 2.08 + length)
    d.box("poly", cx - hw, y0, cx + hw, body[1] + 2.08)
    d.box("polyres", cx - hw, body[0], cx + hw, body[1])
    pads = []
    for lo, hi in ((body[0] - 2.0, body[0]), (body[1], body[1] + 2.0)):
        slots = int((width - 0.5) / 0.71) + 1
        first = cx - (slots - 1) * 0.71 / 2
        for i in range(slots):
            d.box("licon", first + i * 0.71 - 0.095, lo, first + i * 0.71 + 0.095, hi)
        d.box("li", cx - hw, lo - 0.08, cx + hw, hi + 0.08)
        d.cuts("mcon", cx - hw + 0.1, lo + 0.01, cx + hw - 0.1, hi - 0.01, 0.17, 0.19)
        d.box("m1", cx - hw + 0.02, lo - 0.025, cx + hw - 0.02, hi + 0.02)
        pads.append((cx - hw + 0.02, lo - 0.025, cx + hw - 0.02, hi + 0.02))
    return pads


def high_po_across(d, x0, cy, length):
    """Horizontal res_high_po stripe from x0, centred on cy; returns the left and right met1 pads."""
    hw = HIGH_PO_W / 2
    body = (x0 + 2.08, x0 + 2.08 + length)
    d.box("poly", x0, cy - hw, body[1] + 2.08, cy + hw)
    d.box("polyres", body[0], cy - hw, body[1], cy + hw)
    pads = []
    for lo, hi in ((body[0] - 2.0, body[0]), (body[1], body[1] + 2.0)):
        slots = int((HIGH_PO_W - 0.5) / 0.71) + 1
        first = cy - (slots - 1) * 0.71 / 2
        for i in range(slots):
            d.box("licon", lo, first + i * 0.71 - 0.095, hi, first + i * 0.71 + 0.095)
        d.box("li", lo - 0.08, cy - hw, hi + 0.08, cy + hw)
        d.cuts("mcon", lo + 0.01, cy - hw + 0.1, hi - 0.01, cy + hw - 0.1, 0.17, 0.19)
        d.box("m1", lo - 0.025, cy - hw + 0.02, hi + 0.02, cy + hw - 0.02)
        pads.append((lo - 0.025, cy - hw + 0.02, hi + 0.02, cy + hw - 0.02))
    high_po_marks(d, x0, cy - hw, body[1] + 2.08, cy + hw)
    return pads


def high_po_marks(d, x0, y0, x1, y1):
    """Implant, NPC and RPM over a block of high_po stripes given by its poly box."""
    d.box("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    d.box("psdm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    d.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def high_po_row(d, cx, y0, length, nets):
    """Stripes side by side, centred on cx; nets gives each stripe's role."""
    count = len(nets)
    first = cx - (count - 1) * HIGH_PO_PITCH / 2
    pads = [high_po(d, first + i * HIGH_PO_PITCH, y0, length) for i in range(count)]
    hw = HIGH_PO_W / 2
    high_po_marks(d, first - hw, y0, first + (count - 1) * HIGH_PO_PITCH + hw, y0 + length + 4.16)
    return pads


def po_stripe(d, cx, width, bodies, rows):
    """Vertical res_generic_po bodies in one poly stripe, contacted at both ends only.

    bodies: (bottom, top) of each marker, from the bottom up; plain poly joins them.
    Returns the bottom and top met1 pads. The kit's model leaves out the heads, and a poly
    contact is about 145 ohm, so a low value needs wide heads with several rows of contacts.
    """
    hw = width / 2
    span = 0.17 + (rows - 1) * 0.34
    d.box("poly", cx - hw, bodies[0][0] - 0.68 - span, cx + hw, bodies[-1][1] + 0.68 + span)
    for body in bodies:
        d.box("polyres", cx - hw, body[0], cx + hw, body[1])
    pads = []
    for c0 in (bodies[0][0] - 0.56 - span, bodies[-1][1] + 0.56):
        c1 = c0 + span
        d.cuts("licon", cx - hw + 0.1, c0, cx + hw - 0.1, c1, 0.17, 0.17)
        d.box("npc", cx - hw, c0 - 0.1, cx + hw, c1 + 0.1)
        d.box("li", cx - hw + 0.05, c0 - 0.08, cx + hw - 0.05, c1 + 0.08)
        d.cuts("mcon", cx - hw + 0.1, c0, cx + hw - 0.1, c1, 0.17, 0.19)
        d.box("m1", cx - hw + 0.05, c0 - 0.06, cx + hw - 0.05, c1 + 0.06)
        pads.append((cx - hw + 0.05, c0 - 0.06, cx + hw - 0.05, c1 + 0.06))
    return pads


def generic_po(d, cx, cy, width, length, rows=1):
    return po_stripe(d, cx, width, [(cy - length / 2, cy + length / 2)], rows)


def tapped_po(d, cx, top, width, length, gap, rows):
    """Two halves under one stripe, the plain poly between them as the tap, so they share no head."""
    lower = top - 2 * length - gap
    return po_stripe(d, cx, width, [(lower, lower + length), (top - length, top)], rows)


# CAPACITORS
def mim_pair(d, x0, y0, side, gap=1.0):
    """Two equal MIM capacitors side by side from (x0, y0) on one met3 plate, one met4 top plate."""
    for i in range(2):
        cx0 = x0 + i * (side + gap)
        d.box("capm", cx0, y0, cx0 + side, y0 + side)
        d.cuts("via3", cx0 + 0.3, y0 + 0.3, cx0 + side - 0.3, y0 + side - 0.3, 0.2, 0.8)
    x1 = x0 + 2 * side + gap
    d.box("m3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + side + 0.2)
    d.box("m4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y0 + side - 0.1)
    return x1


def mim(d, x0, y0, width, length):
    """One MIM capacitor from (x0, y0) with its top plate on metal 4; the caller draws the metal 3 plate."""
    d.box("capm", x0, y0, x0 + width, y0 + length)
    d.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + width - 0.3, y0 + length - 0.3, 0.2, 0.8)
    d.box("m4", x0 + 0.1, y0 + 0.1, x0 + width - 0.1, y0 + length - 0.1)

